# Fowler-Nordheim charging of a floating gate, after the superposition
# model of "The Floating Gate MOS Device as an Analog Element for Analog
# Trimming", section V

package require Tcl 8.6
package provide siret::fowler 0.1

namespace eval ::siret::fowler {
    namespace export charge figure7 rate fit spread implied reproduced analysis

    # Units as the paper gives them
    # The tunnel current is J = alpha E^2 exp(-beta/E) with E in V/cm and
    # J in A/cm^2, so alpha is in A/V^2. Thickness and area are converted
    # to cm and cm^2 before use, which makes M = beta X_tun in V and
    # N = alpha A_tun / (C_FG X_tun) in cm/(V s), and beta N P t plain.
    variable units {
        alpha            A/V^2
        beta             V/cm
        kappa            {}
        x_tun_angstrom   angstrom
        a_tun_um2        um^2
        c_fg             F
        c_inj            F
        c_fi             F
        v_fg0            V
        v_inj            V
    }
    variable positive {alpha beta kappa x_tun_angstrom a_tun_um2 c_fg c_inj c_fi}

    # Figure 7 parameters
    # Figure 7 lists beta as 2.57e8 V/cm, not the 2.67e8 V/cm extracted
    # for forward tunnelling in section II; the listed value is kept.
    # V_FE = 12 V is listed too but enters none of equations 3 to 9b, so
    # it has no key here.
    variable defaults {
        alpha            1.25e-6
        beta             2.57e8
        kappa            2
        x_tun_angstrom   250
        a_tun_um2        1
        c_fg             1e-12
        c_inj            5e-15
        v_inj            0
    }
    variable couplingRatio 0.8
    variable published {15 -0.054 16.5 -0.361 17 -0.834}
    variable chargingTime 1e-6
    variable tolerance 0.1

    # Spelled out with [0-9] because Tcl's \d also matches non-ASCII
    # digits, and checked here because [string is double] takes hex,
    # octal, nan and inf.
    variable decimalPattern {^[+-]?([0-9]+(\.[0-9]*)?|\.[0-9]+)([eE][+-]?[0-9]+)?$}
}

proc ::siret::fowler::Fail {kind message} {
    return -code error -errorcode [list SIRET FOWLER $kind] $message
}

proc ::siret::fowler::Number {name value} {
    variable decimalPattern
    if {![regexp $decimalPattern $value]} {
        Fail NUMBER "$name $value is not a decimal number"
    }
    set number [scan $value %f]
    if {$number in {Inf -Inf}} {
        Fail NUMBER "$name $value is not a finite number"
    }
    return $number
}

proc ::siret::fowler::Positive {name value unit} {
    set number [Number $name $value]
    if {!($number > 0)} {
        Fail RANGE [string trim "$name $value is not above 0 $unit"]
    }
    return $number
}

# ln(1 + y) without losing y when it is far below the double epsilon
proc ::siret::fowler::Log1p {y} {
    set w [expr {1.0 + $y}]
    if {$w == 1.0} {
        return $y
    }
    expr {log($w) * $y / ($w - 1.0)}
}

# exp(x) - 1 without losing x when it is far below the double epsilon
proc ::siret::fowler::Expm1 {x} {
    set u [expr {exp($x)}]
    if {$u == 1.0} {
        return $x
    }
    if {$u - 1.0 == -1.0} {
        return -1.0
    }
    expr {($u - 1.0) * $x / log($u)}
}

# Equation 9a, and 8a when kappa is 1 and C_FI equals C_INJ
proc ::siret::fowler::charge {time parameters} {
    variable units
    variable positive
    variable defaults

    # Parameters over the Figure 7 set
    if {[catch {dict size $parameters}]} {
        Fail SYNTAX "parameters $parameters are not a key and value list"
    }
    dict for {key value} $parameters {
        if {![dict exists $units $key]} {
            Fail UNKNOWN "unknown parameter $key, expected one of [join [dict keys $units] {, }]"
        }
    }
    set values [dict merge $defaults $parameters]
    if {![dict exists $values v_fg0]} {
        Fail MISSING "missing parameter v_fg0, the floating-gate voltage before charging"
    }

    # The paper gives no C_FI for Figure 7 and does not define C_INJ.
    # Figure 6 names C_FI the overlap from the floating gate to the
    # injection electrode; C_INJ is taken as that same overlap, so C_FI
    # defaults to C_INJ and P to 1.
    if {![dict exists $values c_fi]} {
        dict set values c_fi [dict get $values c_inj]
    }

    # Checks
    set time [Positive time $time s]
    dict for {key value} $values {
        set unit [dict get $units $key]
        if {$key in $positive} {
            set $key [Positive $key $value $unit]
        } else {
            set $key [Number $key $value]
        }
    }
    set tunnel [expr {$v_fg0 - $v_inj}]
    if {!($tunnel > 0)} {
        Fail RANGE "v_fg0 [dict get $values v_fg0] is not above v_inj [dict get $values v_inj] V, so equation 9a does not charge"
    }

    # Model constants
    set thickness [expr {$x_tun_angstrom * 1e-8}]
    set area [expr {$a_tun_um2 * 1e-8}]
    set m [expr {$beta * $thickness}]
    set n [expr {$alpha * $area / ($c_fg * $thickness)}]
    set p [expr {($c_fg + $c_inj) / ($c_fg + $c_fi)}]

    # Kappa divides M only, as printed; integrating with E = kappa V / X
    # would scale the time term by kappa as well.
    Step $tunnel [expr {$m / $kappa}] [expr {log($beta * $n * $p)}] $time
}

# Equation 9a in its two lumped constants, a = M / kappa in V and
# b = beta N P in 1/s, given as ln b
proc ::siret::fowler::Step {tunnel a logRate time} {
    # Written as -V ln(1 + y) / (u0 + ln(1 + y)), with u0 = a / V and
    # y = b t exp(-u0), which is equation 9a rearranged. Evaluated as
    # printed, it would form exp(u0), about 4e11 at the Figure 7 points,
    # and take a microvolt step as the difference of two voltages near 12 V.
    set initial [expr {$a / $tunnel}]
    set logY [expr {$logRate + log($time) - $initial}]
    if {$logY > 0} {
        set growth [expr {$logY + [Log1p [expr {exp(-$logY)}]]}]
    } else {
        set growth [Log1p [expr {exp($logY)}]]
    }
    expr {-$tunnel * $growth / ($initial + $growth)}
}

# Rows of control voltage, computed step and published step, in V
# The floating gate starts at P_CG V_CG: equation 6 with source, drain,
# substrate and injector at 0 V and no charge stored.
proc ::siret::fowler::figure7 {} {
    variable couplingRatio
    variable published
    variable chargingTime

    set rows {}
    dict for {control step} $published {
        set start [expr {$couplingRatio * $control}]
        lappend rows [list $control [charge $chargingTime [list v_fg0 $start]] $step]
    }
    return $rows
}

# Tunnel current of equation 1 at the start of charging, against the
# rate that the published step needs
# E = kappa V / X_tun as in equation 2b, with the listed parameters.
proc ::siret::fowler::rate {tunnel step time} {
    variable defaults

    set tunnel [Positive tunnel $tunnel V]
    set time [Positive time $time s]
    set change [Number step $step]
    if {!($change < 0)} {
        Fail RANGE "step $step is not below 0 V, so it is no charging step"
    }
    foreach key {alpha beta kappa x_tun_angstrom a_tun_um2 c_fg} {
        set $key [dict get $defaults $key]
    }

    set field [expr {$kappa * $tunnel / ($x_tun_angstrom * 1e-8)}]
    set density [expr {$alpha * $field ** 2 * exp(-$beta / $field)}]
    set current [expr {$density * $a_tun_um2 * 1e-8}]
    set slope [expr {$current / $c_fg}]
    set needed [expr {-$change / $time}]
    dict create field $field density $density current $current slope $slope \
        direct [expr {-$slope * $time}] needed $needed shortfall [expr {$needed / $slope}]
}

# Points as {V_FG(0) step ...} in V, with V_INJ = 0
proc ::siret::fowler::Points {points} {
    if {[catch {llength $points} count] || $count % 2} {
        Fail SYNTAX "points $points are not pairs of a floating-gate voltage and a step"
    }
    if {$count < 4} {
        Fail MISSING "[expr {$count / 2}] points, at least 2 are needed to fit two constants"
    }
    set checked {}
    foreach {tunnelText stepText} $points {
        set tunnel [Positive v_fg0 $tunnelText V]
        set step [Number step $stepText]
        if {!($step < 0)} {
            Fail RANGE "step $stepText at v_fg0 $tunnelText V is not below 0 V, so it is no charging step"
        }
        if {!($step > -$tunnel)} {
            Fail RANGE "step $stepText at v_fg0 $tunnelText V reaches the whole tunnel voltage, which equation 9a never does"
        }
        lappend checked $tunnel $step
    }
    return $checked
}

# ln(computed / published) for one point
# A step that underflows to 0, far from the fit, is taken as -Inf rather
# than stopping the scan with a domain error.
proc ::siret::fowler::LogRatio {tunnel step a logRate time} {
    set computed [Step $tunnel $a $logRate $time]
    if {$computed == 0} {
        return -Inf
    }
    expr {log($computed / $step)}
}

# Largest |ln(computed / published)| over the points
proc ::siret::fowler::Spread {a logRate points time} {
    set spread 0.0
    foreach {tunnel step} $points {
        set spread [expr {max($spread, abs([LogRatio $tunnel $step $a $logRate $time]))}]
    }
    return $spread
}

proc ::siret::fowler::spread {a logRate points time} {
    set a [Positive a $a V]
    set logRate [Number logRate $logRate]
    set time [Positive time $time s]
    Spread $a $logRate [Points $points] $time
}

# Best ln b for a given a, as {ln_b spread}
# Every computed step grows with b, so the best ln b lies between the
# values that fit single points, where the largest and least
# ln(computed / published) cancel.
proc ::siret::fowler::BestRate {a points time} {
    set exact {}
    foreach {tunnel step} $points {
        set after [expr {$tunnel + $step}]
        set gap [expr {-$a * $step / ($tunnel * $after)}]
        lappend exact [expr {$a / $after + log(-[Expm1 [expr {-$gap}]]) - log($time)}]
    }
    set low [tcl::mathfunc::min {*}$exact]
    set high [tcl::mathfunc::max {*}$exact]

    for {set i 0} {$i < 200 && $high - $low > 1e-13 * max(1.0, abs($high))} {incr i} {
        set middle [expr {($low + $high) / 2}]
        set ratios {}
        foreach {tunnel step} $points {
            lappend ratios [LogRatio $tunnel $step $a $middle $time]
        }
        if {[tcl::mathfunc::max {*}$ratios] + [tcl::mathfunc::min {*}$ratios] > 0} {
            set high $middle
        } else {
            set low $middle
        }
    }
    set logRate [expr {($low + $high) / 2}]
    list $logRate [Spread $a $logRate $points $time]
}

# Minimax fit of a = M / kappa and b = beta N P in equation 9a
# The largest |ln(computed / published)| is minimised rather than a sum
# of squares, because the question is whether every point falls within
# a tolerance.
proc ::siret::fowler::fit {points time} {
    set time [Positive time $time s]
    set points [Points $points]

    # Coarse scan of ln a
    set highest 0.0
    foreach {tunnel step} $points {
        set highest [expr {max($highest, $tunnel)}]
    }
    set first [expr {log(1e-2 * $highest)}]
    set last [expr {log(1e3 * $highest)}]
    set count 240
    set width [expr {($last - $first) / $count}]
    set best 0
    set bestSpread Inf
    for {set i 0} {$i <= $count} {incr i} {
        set spread [lindex [BestRate [expr {exp($first + $i * $width)}] $points $time] 1]
        if {$spread < $bestSpread} {
            set best $i
            set bestSpread $spread
        }
    }

    # Golden-section refinement between the neighbours
    set low [expr {$first + max($best - 1, 0) * $width}]
    set high [expr {$first + min($best + 1, $count) * $width}]
    set golden [expr {(sqrt(5.0) - 1) / 2}]
    set left [expr {$high - $golden * ($high - $low)}]
    set right [expr {$low + $golden * ($high - $low)}]
    set leftSpread [lindex [BestRate [expr {exp($left)}] $points $time] 1]
    set rightSpread [lindex [BestRate [expr {exp($right)}] $points $time] 1]
    while {$high - $low > 1e-12} {
        if {$leftSpread <= $rightSpread} {
            set high $right
            set right $left
            set rightSpread $leftSpread
            set left [expr {$high - $golden * ($high - $low)}]
            set leftSpread [lindex [BestRate [expr {exp($left)}] $points $time] 1]
        } else {
            set low $left
            set left $right
            set leftSpread $rightSpread
            set right [expr {$low + $golden * ($high - $low)}]
            set rightSpread [lindex [BestRate [expr {exp($right)}] $points $time] 1]
        }
    }
    set a [expr {exp(($low + $high) / 2)}]
    lassign [BestRate $a $points $time] logRate spread

    # Fitted steps
    set steps {}
    set deviations {}
    foreach {tunnel step} $points {
        set fitted [Step $tunnel $a $logRate $time]
        lappend steps $fitted
        lappend deviations [expr {$fitted / $step - 1}]
    }
    set worst [tcl::mathfunc::max {*}[lmap deviation $deviations {expr {abs($deviation)}}]]
    dict create a $a logRate $logRate rate [expr {exp($logRate)}] steps $steps \
        deviations $deviations spread $spread worst $worst
}

# Tunnel oxide and area that a and b stand for, the other listed
# parameters held
# X_tun = kappa a / beta. Then A_tun = b C_FG X_tun / (alpha beta P),
# or with A_tun held, C_FG = alpha beta P A_tun / (b X_tun).
proc ::siret::fowler::implied {a logRate} {
    variable defaults

    set a [Positive a $a V]
    set logRate [Number logRate $logRate]
    foreach key {alpha beta kappa a_tun_um2 c_fg} {
        set $key [dict get $defaults $key]
    }

    # C_FI is taken as C_INJ, as in charge, so P is 1 for any C_FG
    set thickness [expr {$kappa * $a / $beta}]
    set rate [expr {exp($logRate)}]
    set area [expr {$rate * $c_fg * $thickness / ($alpha * $beta)}]
    set capacitance [expr {$alpha * $beta * $a_tun_um2 * 1e-8 / ($rate * $thickness)}]
    dict create x_tun_angstrom [expr {$thickness * 1e8}] a_tun_um2 [expr {$area * 1e8}] c_fg $capacitance
}

# Whether a fit's worst |fitted / published - 1| is within the tolerance
proc ::siret::fowler::reproduced {worst} {
    variable tolerance
    set worst [Number worst $worst]
    if {$worst < 0} {
        Fail RANGE "worst $worst is below 0, so it is no deviation"
    }
    expr {$worst <= $tolerance}
}

# Direct rate at the lowest control voltage, and the fit of the three
# published steps with what it implies
proc ::siret::fowler::analysis {} {
    variable defaults
    variable couplingRatio
    variable published
    variable chargingTime
    variable tolerance

    set points {}
    dict for {control step} $published {
        lappend points [expr {$couplingRatio * $control}] $step
    }
    set fit [fit $points $chargingTime]
    dict create time $chargingTime points $points listed $defaults \
        rate [rate {*}[lrange $points 0 1] $chargingTime] fit $fit \
        implied [implied [dict get $fit a] [dict get $fit logRate]] \
        tolerance $tolerance reproduced [reproduced [dict get $fit worst]]
}
