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

    test fowler-4.2 {figure7 subcommand prints three rows beside the fixture} -body {
        lassign [siret figure7] status out err
        set lines [split [string trimright $out \n] \n]
        set printed {}
        foreach line [lrange $lines 1 3] {
            lappend printed [lindex $line 0] [lindex $line 2]
        }
        list $status $err [llength $lines] [lindex $lines 0 0] \
            [expr {$printed eq [published $fixture]}] \
            [string match "comparison, not a gate, with Figure 7 of \"The Floating Gate MOS Device as an Analog Element for Analog Trimming\"*" [lindex $lines 4]]
    } -result {0 {} 5 control_V 1 1}

    test fowler-4.3 {figure7 takes no arguments} -body {
        lindex [siret figure7 extra] 0
    } -result 2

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
