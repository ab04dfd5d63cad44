# Tests for siret::fowler and the siret.tcl figure7 subcommand

package require tcltest 2.5

namespace eval ::fowlerTest {
    namespace import ::tcltest::*

    variable tests [file dirname [file normalize [info script]]]
    variable root [file dirname $tests]
    variable siret [file join $root siret]
    variable fixture [file join $tests fixtures figure7.txt]
    variable tclsh [info nameofexecutable]

    set ::auto_path [linsert $::auto_path 0 $siret]
    package require siret::fowler 0.1

    variable decimalPattern {^[+-]?([0-9]+(\.[0-9]*)?|\.[0-9]+)([eE][+-]?[0-9]+)?$}

    # Helpers
    proc charge {time args} {
        ::siret::fowler::charge $time $args
    }

    proc near {value expected tolerance} {
        expr {abs($value - $expected) <= $tolerance * abs($expected)}
    }

    # Error code and message of a charge call
    proc failure {time args} {
        if {[catch {::siret::fowler::charge $time $args} message options]} {
            return [list [dict get $options -errorcode] $message]
        }
        list ok $message
    }

    # Equation 8a as printed
    proc printed8a {time start} {
        set m [expr {2.57e8 * 250e-8}]
        set n [expr {1.25e-6 * 1e-8 / (1e-12 * 250e-8)}]
        expr {-$start + $m / log(exp($m / $start) + 2.57e8 * $n * $time)}
    }

    # Error code and message of any siret::fowler command
    proc fails {command args} {
        if {[catch {::siret::fowler::$command {*}$args} message options]} {
            return [list [dict get $options -errorcode] $message]
        }
        list ok $message
    }

    # Points {V_FG(0) step ...} that charge gives after time at each start
    proc charged {time starts args} {
        set points {}
        foreach start $starts {
            lappend points $start [::siret::fowler::charge $time [list v_fg0 $start {*}$args]]
        }
        return $points
    }

    # Fixture rows as {control step ...}
    # The first line must be a comment, and every other line two decimals.
    proc published {file} {
        variable decimalPattern
        set channel [open $file r]
        try {
            fconfigure $channel -encoding utf-8
            set lines [split [string trimright [::read $channel] \n] \n]
        } finally {
            close $channel
        }
        if {![string match "#*" [lindex $lines 0]]} {
            error "$file: first line is not a comment naming the source"
        }
        set rows {}
        foreach line [lrange $lines 1 end] {
            set words [regexp -all -inline {\S+} $line]
            if {[llength $words] != 2} {
                error "$file: \"$line\" is not a control voltage and a step"
            }
            foreach word $words {
                if {![regexp $decimalPattern $word]} {
                    error "$file: $word is not a decimal number"
                }
            }
            lappend rows {*}$words
        }
        if {[llength $rows] != 6} {
            error "$file: [expr {[llength $rows] / 2}] rows, expected 3"
        }
        return $rows
    }

    # Fixture reader on a scratch file
    proc publishedText {content} {
        set channel [file tempfile path siret.figure7]
        try {
            puts -nonewline $channel $content
            close $channel
            if {[catch {published $path} message]} {
                return [list error [string map [list $path TEXT] $message]]
            }
            list ok $message
        } finally {
            file delete $path
        }
    }

    # Exit status, stdout and stderr of siret.tcl
    proc siret {args} {
        variable siret
        variable tclsh
        set out [file tempfile outPath]
        set err [file tempfile errPath]
        try {
            set status 0
            try {
                exec $tclsh [file join $siret siret.tcl] {*}$args >@ $out 2>@ $err
            } trap CHILDSTATUS {message options} {
                set status [lindex [dict get $options -errorcode] 2]
            }
            set result [list $status]
            foreach channel [list $out $err] {
                seek $channel 0
                lappend result [::read $channel]
            }
        } finally {
            close $out
            close $err
            file delete $outPath $errPath
        }
        return $result
    }

    # Equation values
    test fowler-1.1 {equation 8a in closed form at 30 V and 1 ms} -body {
        # M = 2.57e8 V/cm * 2.5e-6 cm = 642.5 V
        # beta N t = 2.57e8 V/cm * 5000 cm/(V s) * 1e-3 s = 1.285e9
        set hand [expr {-30 + 642.5 / log(exp(642.5 / 30) + 1.285e9)}]
        list [near [charge 1e-3 kappa 1 v_fg0 30] $hand 1e-6] [format %.6f $hand]
    } -result {1 -0.679220}

    test fowler-1.2 {kappa 1 in equation 9a is equation 8a} -body {
        set result {}
        foreach start {25 30 40} {
            foreach time {1e-3 1e-1 1} {
                lappend result [near [charge $time kappa 1 v_fg0 $start] [printed8a $time $start] 1e-9]
            }
        }
        return $result
    } -result {1 1 1 1 1 1 1 1 1}

    test fowler-1.3 {C_FI below C_INJ speeds charging by P} -body {
        set p [expr {(1e-12 + 5e-15) / (1e-12 + 2.5e-15)}]
        near [charge 1e-6 c_fi 2.5e-15 v_fg0 13.6] [charge [expr {$p * 1e-6}] v_fg0 13.6] 1e-12
    } -result 1

    test fowler-1.4 {injector voltage enters only as V_FG(0) - V_INJ} -body {
        near [charge 1e-6 v_fg0 15.6 v_inj 2] [charge 1e-6 v_fg0 13.6] 1e-12
    } -result 1

    # Time and voltage
    test fowler-2.1 {step goes to zero with time, at the initial rate} -body {
        set rates {}
        foreach time {1e-20 1e-30 1e-300} {
            lappend rates [expr {[charge $time v_fg0 13.6] / $time}]
        }
        list [expr {abs([charge 1e-300 v_fg0 13.6]) < 1e-290}] \
            [near [lindex $rates 1] [lindex $rates 0] 1e-9] \
            [near [lindex $rates 2] [lindex $rates 0] 1e-9] \
            [expr {[lindex $rates 0] < 0}]
    } -result {1 1 1 1}

    test fowler-2.2 {step grows with charging time} -body {
        set previous 0
        set result {}
        foreach time {1e-9 1e-8 1e-7 1e-6 1e-5 1e-4 1e-3 1e-2 1e-1 1} {
            set step [charge $time v_fg0 13.6]
            lappend result [expr {$step < $previous}]
            set previous $step
        }
        return $result
    } -result {1 1 1 1 1 1 1 1 1 1}

    test fowler-2.3 {step grows with control voltage} -body {
        set previous 0
        set result {}
        foreach control {14 14.5 15 15.5 16 16.5 17 17.5 18} {
            set step [charge 1e-6 v_fg0 [expr {0.8 * $control}]]
            lappend result [expr {$step < $previous}]
            set previous $step
        }
        return $result
    } -result {1 1 1 1 1 1 1 1 1}

    test fowler-2.4 {step never passes the whole tunnel voltage} -body {
        set step [charge 1e300 v_fg0 13.6]
        expr {$step < -13 && $step > -13.6}
    } -result 1

    # Bad inputs
    test fowler-3.1 {non-positive time} -body {
        list [failure 0 v_fg0 12] [failure -1e-6 v_fg0 12]
    } -result {{{SIRET FOWLER RANGE} {time 0 is not above 0 s}} {{SIRET FOWLER RANGE} {time -1e-6 is not above 0 s}}}

    test fowler-3.2 {non-positive capacitances} -body {
        list [failure 1e-6 v_fg0 12 c_fg 0] [failure 1e-6 v_fg0 12 c_inj -5e-15] \
            [failure 1e-6 v_fg0 12 c_fi 0.0]
    } -result {{{SIRET FOWLER RANGE} {c_fg 0 is not above 0 F}} {{SIRET FOWLER RANGE} {c_inj -5e-15 is not above 0 F}} {{SIRET FOWLER RANGE} {c_fi 0.0 is not above 0 F}}}

    test fowler-3.3 {non-positive oxide thickness, area and kappa} -body {
        list [failure 1e-6 v_fg0 12 x_tun_angstrom 0] [failure 1e-6 v_fg0 12 a_tun_um2 -1] \
            [failure 1e-6 v_fg0 12 kappa 0]
    } -result {{{SIRET FOWLER RANGE} {x_tun_angstrom 0 is not above 0 angstrom}} {{SIRET FOWLER RANGE} {a_tun_um2 -1 is not above 0 um^2}} {{SIRET FOWLER RANGE} {kappa 0 is not above 0}}}

    test fowler-3.4 {garbled numbers} -body {
        list [failure 1e-6 v_fg0 12 c_fg 1pF] [failure 1us v_fg0 12] \
            [failure 1e-6 v_fg0 0x10] [failure 1e-6 v_fg0 12 beta nan] \
            [failure 1e-6 v_fg0 12 x_tun_angstrom 1e999]
    } -result {{{SIRET FOWLER NUMBER} {c_fg 1pF is not a decimal number}} {{SIRET FOWLER NUMBER} {time 1us is not a decimal number}} {{SIRET FOWLER NUMBER} {v_fg0 0x10 is not a decimal number}} {{SIRET FOWLER NUMBER} {beta nan is not a decimal number}} {{SIRET FOWLER NUMBER} {x_tun_angstrom 1e999 is not a finite number}}}

    test fowler-3.5 {unknown, missing and odd parameters} -body {
        list [lindex [failure 1e-6 v_fg0 12 v_fe 12] 0] [failure 1e-6] \
            [failure 1e-6 v_fg0]
    } -result {{SIRET FOWLER UNKNOWN} {{SIRET FOWLER MISSING} {missing parameter v_fg0, the floating-gate voltage before charging}} {{SIRET FOWLER SYNTAX} {parameters v_fg0 are not a key and value list}}}

    test fowler-3.6 {floating gate not above the injector} -body {
        failure 1e-6 v_fg0 2 v_inj 2
    } -result {{SIRET FOWLER RANGE} {v_fg0 2 is not above v_inj 2 V, so equation 9a does not charge}}

    # Figure 7
    test fowler-4.1 {figure7 rows follow the fixture} -body {
        set result {}
        foreach row [::siret::fowler::figure7] {
            lassign $row control computed step
            lappend result $control $step [expr {$computed < 0}]
        }
        set expected {}
        foreach {control step} [published $fixture] {
            lappend expected $control $step 1
        }
        expr {$result eq $expected ? "same" : "$result differs from $expected"}
    } -result same

    test fowler-4.2 {figure7 subcommand prints the rows, the direct rate and the fit} -body {
        lassign [siret figure7] status out err
        set lines [split [string trimright $out \n] \n]
        set printed {}
        foreach line [lrange $lines 1 3] {
            lappend printed [lindex $line 0] [lindex $line 2]
        }
        set expected {
            {direct rate from section II, equations 1 and 2b, at V_FG(0) = 12 V: E 9.6e+06 V/cm, J 0.0002723 A/cm2, I 2.723e-12 A on 1 um2, dV/dt 2.723 V/s on 1 pF, so -2.723e-06 V in 1 us}
            {a step of -0.054 V in 1 us needs 5.4e+04 V/s, 1.983e+04 times the direct rate}
            {section V, equation 9a puts kappa on M only, while integrating equation 1 with E = kappa V / X_tun also multiplies its time term by kappa, so the direct step is 2.000 times the 9a step at 15 V}
            {minimax fit of section V, equation 9a, dV = -V0 + a / ln(exp(a / V0) + b t) with a = M / kappa and b = beta N P: a 327.2 V, b 7.591e+16 /s (ln b 38.8684), worst |ln(fitted / published)| 0.1735}
            {control_V  fitted_V       published_V  deviation}
            {15         -0.0454        -0.054       -15.9%}
            {16.5       -0.4294        -0.361       +18.9%}
            {17         -0.7011        -0.834       -15.9%}
            {with kappa, beta and alpha as listed, a stands for X_tun 254.6 angstrom (listed 250), and b then for A_tun 6.017e+04 um2 on 1 pF (listed 1 um2), or for C_FG 0.01662 fF on 1 um2}
            {two constants do not reproduce the three published steps within 10% (worst 18.9%), so no choice of M / kappa and beta N P in equation 9a gives Figure 7. The comparison gates nothing.}
        }
        set differing {}
        foreach line [lrange $lines 5 end] want $expected {
            if {$line ne $want} {
                lappend differing $line
            }
        }
        list $status $err [llength $lines] [lindex $lines 0 0] \
            [expr {$printed eq [published $fixture]}] \
            [string match "comparison, not a gate, with Figure 7 of \"The Floating Gate MOS Device as an Analog Element for Analog Trimming\"*" [lindex $lines 4]] \
            $differing
    } -result {0 {} 15 control_V 1 1 {}}

    test fowler-4.3 {figure7 takes no arguments} -body {
        lindex [siret figure7 extra] 0
    } -result 2

    # Direct rate of equation 1
    test fowler-6.1 {direct rate at 12 V against the listed parameters} -body {
        # E = 2 * 12 V / 2.5e-6 cm = 9.6e6 V/cm, beta / E = 26.7708
        # J = 1.25e-6 A/V^2 * (9.6e6 V/cm)^2 * exp(-26.7708)
        #   = 1.152e8 * 2.3636e-12 = 2.723e-4 A/cm^2
        # I = J * 1e-8 cm^2 = 2.723e-12 A, dV/dt = I / 1 pF = 2.723 V/s
        # so -2.723e-6 V in 1 us, against 0.054 V / 1 us = 5.4e4 V/s,
        # which is 5.4e4 / 2.723 = 1.983e4 times faster
        set rate [::siret::fowler::rate 12 -0.054 1e-6]
        set hand [expr {1.25e-6 * 9.6e6 ** 2 * exp(-2.57e8 / 9.6e6)}]
        list [near [dict get $rate density] $hand 1e-12] \
            [lmap key {field density current slope direct needed shortfall} {
                format %.4g [dict get $rate $key]
            }]
    } -result {1 {9.6e+06 0.0002723 2.723e-12 2.723 -2.723e-06 5.4e+04 1.983e+04}}

    test fowler-6.2 {direct step is kappa times the small step of equation 9a} -body {
        set direct [dict get [::siret::fowler::rate 12 -0.054 1e-6] direct]
        format %.4f [expr {$direct / [charge 1e-6 v_fg0 12]}]
    } -result 2.0000

    test fowler-6.3 {direct rate refuses a rising step and garbled input} -body {
        list [fails rate 12 0 1e-6] [fails rate 12 0.054 1e-6] [fails rate 0 -0.054 1e-6] \
            [fails rate 12V -0.054 1e-6] [fails rate 12 -0.054 1us] [fails rate 12 {} 1e-6]
    } -result {{{SIRET FOWLER RANGE} {step 0 is not below 0 V, so it is no charging step}} {{SIRET FOWLER RANGE} {step 0.054 is not below 0 V, so it is no charging step}} {{SIRET FOWLER RANGE} {tunnel 0 is not above 0 V}} {{SIRET FOWLER NUMBER} {tunnel 12V is not a decimal number}} {{SIRET FOWLER NUMBER} {time 1us is not a decimal number}} {{SIRET FOWLER NUMBER} {step  is not a decimal number}}}

    # Fit of equation 9a
    test fowler-7.1 {fit recovers the listed constants from charge steps} -body {
        # a = M / kappa = 2.57e8 V/cm * 2.5e-6 cm / 2 = 321.25 V
        # b = beta N P = 2.57e8 V/cm * 5000 cm/(V s) * 1 = 1.285e12 /s
        set fit [::siret::fowler::fit [charged 1e-6 {12 13.2 13.6}] 1e-6]
        list [near [dict get $fit a] 321.25 1e-3] [near [dict get $fit rate] 1.285e12 1e-3] \
            [expr {[dict get $fit worst] < 1e-6}]
    } -result {1 1 1}

    test fowler-7.2 {fit recovers other constants from two points} -body {
        # a = 642.5 V / 1.95 = 329.487 V, b = 1.285e12 /s * 7e4 = 8.995e16 /s
        set points [charged 1e-6 {12 13.6} kappa 1.95 a_tun_um2 7e4]
        set fit [::siret::fowler::fit $points 1e-6]
        list [near [dict get $fit a] 329.487 1e-3] [near [dict get $fit rate] 8.995e16 1e-3] \
            [expr {[dict get $fit worst] < 1e-6}]
    } -result {1 1 1}

    test fowler-7.3 {fit of the published steps misses by more than 10%} -body {
        set fit [::siret::fowler::fit {12 -0.054 13.2 -0.361 13.6 -0.834} 1e-6]
        list [format %.4g [dict get $fit a]] [format %.3f [dict get $fit logRate]] \
            [lmap deviation [dict get $fit deviations] {format %+.3f $deviation}] \
            [format %.4f [dict get $fit worst]] \
            [::siret::fowler::reproduced [dict get $fit worst]]
    } -result {327.2 38.868 {-0.159 +0.189 -0.159} 0.1895 0}

    test fowler-7.4 {no neighbour of the published fit has a smaller largest deviation} -body {
        set points {12 -0.054 13.2 -0.361 13.6 -0.834}
        set fit [::siret::fowler::fit $points 1e-6]
        set a [dict get $fit a]
        set logRate [dict get $fit logRate]
        set optimum [::siret::fowler::spread $a $logRate $points 1e-6]
        set result [list [near $optimum [dict get $fit spread] 1e-12]]
        foreach scaleA {0.99 1 1.01} {
            foreach scaleB {0.99 1 1.01} {
                if {$scaleA == 1 && $scaleB == 1} {
                    continue
                }
                set spread [::siret::fowler::spread [expr {$a * $scaleA}] \
                    [expr {$logRate + log($scaleB)}] $points 1e-6]
                lappend result [expr {$spread >= $optimum}]
            }
        }
        return $result
    } -result {1 1 1 1 1 1 1 1 1}

    test fowler-7.5 {spread takes the larger deviation in either order} -body {
        set points [charged 1e-6 {12 13.6}]
        lassign $points low lowStep high highStep
        set a 321.25
        set logRate [expr {log(1.285e12)}]
        list [format %.6f [::siret::fowler::spread $a $logRate \
                [list $low [expr {1.5 * $lowStep}] $high [expr {1.2 * $highStep}]] 1e-6]] \
            [format %.6f [::siret::fowler::spread $a $logRate \
                [list $high [expr {1.2 * $highStep}] $low [expr {1.5 * $lowStep}]] 1e-6]] \
            [format %.6f [::siret::fowler::spread $a $logRate \
                [list $low [expr {1.2 * $lowStep}] $high [expr {1.5 * $highStep}]] 1e-6]] \
            [format %.6f [expr {log(1.5)}]]
    } -result {0.405465 0.405465 0.405465 0.405465}

    test fowler-7.6 {fit does not depend on the order of the points} -body {
        set forward [::siret::fowler::fit {12 -0.054 13.2 -0.361 13.6 -0.834} 1e-6]
        set backward [::siret::fowler::fit {13.6 -0.834 13.2 -0.361 12 -0.054} 1e-6]
        list [near [dict get $forward a] [dict get $backward a] 1e-9] \
            [near [dict get $forward worst] [dict get $backward worst] 1e-9]
    } -result {1 1}

    test fowler-7.7 {fit refuses too few, rising and garbled points} -body {
        list [fails fit {12 -0.054} 1e-6] [fails fit {} 1e-6] \
            [fails fit {12 -0.054 13.2} 1e-6] [lindex [fails fit "12 -0.054 \{13.2 -0.361" 1e-6] 0] \
            [fails fit {12 -0.054 13.2 0.361} 1e-6] [fails fit {12 0 13.2 -0.361} 1e-6] \
            [fails fit {12 -12 13.2 -0.361} 1e-6] [fails fit {0 -0.054 13.2 -0.361} 1e-6] \
            [fails fit {12 -0.054 13.2 -O.361} 1e-6] [fails fit {12 -0.054 13.2 -0.361} 1us] \
            [fails spread 321.25 nan {12 -0.054 13.2 -0.361} 1e-6]
    } -result {{{SIRET FOWLER MISSING} {1 points, at least 2 are needed to fit two constants}} {{SIRET FOWLER MISSING} {0 points, at least 2 are needed to fit two constants}} {{SIRET FOWLER SYNTAX} {points 12 -0.054 13.2 are not pairs of a floating-gate voltage and a step}} {SIRET FOWLER SYNTAX} {{SIRET FOWLER RANGE} {step 0.361 at v_fg0 13.2 V is not below 0 V, so it is no charging step}} {{SIRET FOWLER RANGE} {step 0 at v_fg0 12 V is not below 0 V, so it is no charging step}} {{SIRET FOWLER RANGE} {step -12 at v_fg0 12 V reaches the whole tunnel voltage, which equation 9a never does}} {{SIRET FOWLER RANGE} {v_fg0 0 is not above 0 V}} {{SIRET FOWLER NUMBER} {step -O.361 is not a decimal number}} {{SIRET FOWLER NUMBER} {time 1us is not a decimal number}} {{SIRET FOWLER NUMBER} {logRate nan is not a decimal number}}}

    test fowler-7.8 {listed constants stand for the listed oxide, area and capacitance} -body {
        # X_tun = 2 * 321.25 V / 2.57e8 V/cm = 2.5e-6 cm = 250 angstrom
        # A_tun = 1.285e12 * 1e-12 F * 2.5e-6 cm / (1.25e-6 * 2.57e8) = 1e-8 cm^2
        set implied [::siret::fowler::implied 321.25 [expr {log(1.285e12)}]]
        list [format %.6g [dict get $implied x_tun_angstrom]] \
            [format %.6g [dict get $implied a_tun_um2]] [format %.6g [dict get $implied c_fg]] \
            [fails implied 0 27.88] [fails implied 321.25 27.88e]
    } -result {250 1 1e-12 {{SIRET FOWLER RANGE} {a 0 is not above 0 V}} {{SIRET FOWLER NUMBER} {logRate 27.88e is not a decimal number}}}

    test fowler-7.9 {10% tolerance on the worst deviation} -body {
        list [::siret::fowler::reproduced 0.0999] [::siret::fowler::reproduced 0.1] \
            [::siret::fowler::reproduced 0.1001] [::siret::fowler::reproduced 0] \
            [fails reproduced -0.01] [fails reproduced 10%]
    } -result {1 1 0 1 {{SIRET FOWLER RANGE} {worst -0.01 is below 0, so it is no deviation}} {{SIRET FOWLER NUMBER} {worst 10% is not a decimal number}}}

    # Fixture reader
    test fowler-5.1 {missing fixture} -body {
        set file [file join $tests fixtures figure7_absent.txt]
        list [file exists $file] [catch {published $file}]
    } -result {0 1}

    test fowler-5.2 {garbled fixtures} -body {
        list [publishedText "# source\n15 -0.054\n16.5 -0.361\n17 -0.834\n"] \
            [publishedText "15 -0.054\n16.5 -0.361\n17 -0.834\n"] \
            [publishedText "# source\n15 -0.054\n16.5 -O.361\n17 -0.834\n"] \
            [publishedText "# source\n15 -0.054\n16.5\n17 -0.834\n"] \
            [publishedText "# source\n15 -0.054\n17 -0.834\n"] \
            [publishedText ""]
    } -result {{ok {15 -0.054 16.5 -0.361 17 -0.834}} {error {TEXT: first line is not a comment naming the source}} {error {TEXT: -O.361 is not a decimal number}} {error {TEXT: "16.5" is not a control voltage and a step}} {error {TEXT: 2 rows, expected 3}} {error {TEXT: first line is not a comment naming the source}}}

    cleanupTests
}
namespace delete ::fowlerTest
