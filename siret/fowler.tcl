# Fowler-Nordheim charging of a floating gate, after the superposition
# model of "The Floating Gate MOS Device as an Analog Element for Analog
# Trimming", section V

package require Tcl 8.6
package provide siret::fowler 0.1

namespace eval ::siret::fowler {
    namespace export charge figure7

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

    # Step
    # Written as -V ln(1 + y) / (u0 + ln(1 + y)), with u0 = M / (kappa V)
    # and y = beta N P t exp(-u0), which is equation 9a rearranged.
    # Evaluated as printed, it would form exp(u0), about 4e11 at the
    # Figure 7 points, and take a microvolt step as the difference of two
    # voltages near 12 V.
    # Kappa divides M only, as printed; integrating with E = kappa V / X
    # would scale the time term by kappa as well.
    set initial [expr {$m / ($kappa * $tunnel)}]
    set logY [expr {log($beta * $n * $p) + log($time) - $initial}]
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
