# Tests for the count of the pattern bench: errors, least margin and the checks of its log

package require tcltest 2.5

namespace eval ::patternTest {
    namespace import ::tcltest::*

    variable tests [file dirname [file normalize [info script]]]
    variable root [file dirname $tests]
    variable siret [file join $root siret]
    variable tclsh [info nameofexecutable]
    variable work [file join $root build test pattern]

    set ::auto_path [linsert $::auto_path 0 $siret]
    package require siret::pattern 0.1

    # the bench's pattern, row 0 first, column 0 first in each row
    variable pattern {11010101 11101010 01110101 10111010 01011101 10101110 01010111 10101011}

    # A log as the bench prints it. Each WBL is held at its rail through the write, every RBL
    # starts the read at -25 mV (the kick of the pre-discharge release), and a stored 0 rises by
    # 0.9 V and a stored 1 by 20 mV, except where CHANGES (a dict of name and value) says
    # otherwise. A value of {} leaves the line out.
    proc log {{changes {}} {bits {}}} {
        variable pattern
        if {$bits eq {}} {
            set bits $pattern
        }
        set lines {}
        for {set row 0} {$row < 8} {incr row} {
            for {set column 0} {$column < 8} {incr column} {
                set bit [string index [lindex $bits $row] $column]
                set wbl [expr {$bit ? "1.200000e+00" : "2.000000e-06"}]
                dict set values wbl_lo_r${row}_c$column "$wbl at= 4.125000e-09"
                dict set values wbl_hi_r${row}_c$column "$wbl at= 6.000000e-09"
                dict set values rbl_start_r${row}_c$column -2.500000e-02
                dict set values rbl_r${row}_c$column [expr {$bit ? "-5.000000e-03" : "8.750000e-01"}]
            }
        }
        dict set values supply_v 1.200000e+00
        dict for {name value} $changes {
            dict set values $name $value
        }
        dict for {name value} $values {
            if {$value eq {}} {
                continue
            }
            if {$name eq "supply_v"} {
                lappend lines "$name = $value"
            } else {
                lappend lines [format "%-20s=  %s" $name $value]
            }
        }
        join $lines \n
    }

    # {ERRORCODE MESSAGE} of a failing count, or its errors and least margin
    proc outcome {text} {
        if {[catch {::siret::pattern::count $text LOG} result options]} {
            return [list [lrange [dict get $options -errorcode] 0 2] $result]
        }
        list [dict get $result errors] [format %.2f [dict get $result margin_mv]] [dict get $result least]
    }

    # Counting

    test pattern-1.1 {a clean read has no errors and the least margin of a stored 1} -body {
        outcome [log]
    } -result {{} 80.00 {0 0}}

    test pattern-1.2 {a stored 0 that rises just the threshold reads 0, just short of it reads 1} -body {
        list [outcome [log {rbl_r3_c1 0.075}]] [outcome [log {rbl_r3_c1 0.0749}]]
    } -result {{{} 0.00 {3 1}} {{{3 1}} -0.10 {3 1}}}

    test pattern-1.3 {a stored 1 that rises just short of the threshold reads 1, the threshold reads 0} -body {
        list [outcome [log {rbl_r2_c1 0.0749}]] [outcome [log {rbl_r2_c1 0.075}]]
    } -result {{{} 0.10 {2 1}} {{{2 1}} 0.00 {2 1}}}

    test pattern-1.4 {the rise is counted from the level at RWL's 50% point, not from 0 V} -body {
        # a stored 0 at 110 mV that started at 20 mV has risen only 90 mV
        list [outcome [log {rbl_start_r4_c0 0.02 rbl_r4_c0 0.11}]] [outcome [log {rbl_start_r3_c0 0.02 rbl_r3_c0 0.11}]]
    } -result {{{{4 0}} -10.00 {4 0}} {{} 10.00 {3 0}}}

    test pattern-1.5 {the least margin is found in either order} -body {
        list [outcome [log {rbl_r0_c2 0.105 rbl_r7_c1 0.095}]] [outcome [log {rbl_r0_c2 0.095 rbl_r7_c1 0.105}]]
    } -result {{{} 20.00 {7 1}} {{} 20.00 {0 2}}}

    test pattern-1.6 {one bit stuck at 1 gives exactly one error at its row and column} -body {
        outcome [log {rbl_r5_c1 -2.4e-02}]
    } -result {{{5 1}} -99.00 {5 1}}

    test pattern-1.7 {the report ends with the two figures} -body {
        lrange [::siret::pattern::report [::siret::pattern::count [log {rbl_r5_c1 -2.4e-02}] LOG]] end-3 end
    } -result {{wrong bit at row 5 column 1} {least margin at row 5 column 1} {errors = 1} {margin_mv = -99.00}}

    test pattern-1.8 {a value as print writes it, without the padding of meas, is read too} -body {
        regsub -line {^rbl_r0_c0 .*$} [log] "rbl_r0_c0 = 1.500000e-02" text
        outcome $text
    } -result {{} 60.00 {0 0}}

    # Logs that give no count

    test pattern-2.1 {a missing read fails} -body {
        outcome [log {rbl_r7_c7 {}}]
    } -result {{SIRET PATTERN MISSING} {LOG: no value of rbl_r7_c7}}

    test pattern-2.2 {a garbled read fails} -body {
        outcome [log {rbl_r4_c0 8.75e-01x}]
    } -result {{SIRET PATTERN NUMBER} {LOG:132: rbl_r4_c0 = 8.75e-01x is not a number}}

    test pattern-2.3 {a read printed twice fails} -body {
        outcome "[log]\nrbl_r1_c1 = -5.000000e-03"
    } -result {{SIRET PATTERN REPEAT} {LOG:258: rbl_r1_c1 printed twice}}

    test pattern-2.4 {ngspice errors and aborted runs fail} -body {
        list [outcome "[log]\nError: measure  t_rwl  when(WHEN) : out of interval"] \
            [outcome "[log]\ndoAnalyses: TRAN:  Timestep too small"]
    } -result {{{SIRET SPICE RUN} {LOG:258: Error: measure  t_rwl  when(WHEN) : out of interval}} {{SIRET SPICE RUN} {LOG:258: doAnalyses: TRAN:  Timestep too small}}}

    test pattern-2.5 {a WBL that leaves its rail during the write fails} -body {
        outcome [log {wbl_hi_r6_c2 {1.200000e+00 at= 6.6e-08}}]
    } -result {{SIRET PATTERN LEVEL} {LOG: WBL of column 2 went between 2e-6 V and 1.200000e+00 V while row 6 was written, not held at a rail}}

    test pattern-2.6 {a missing or zero supply fails} -body {
        list [outcome [log {supply_v {}}]] [outcome [log {supply_v 0}]]
    } -result {{{SIRET PATTERN MISSING} {LOG: no value of supply_v}} {{SIRET PATTERN SUPPLY} {LOG: supply_v = 0 is not a supply}}}

    test pattern-2.7 {two equal rows fail} -body {
        outcome [log {} {11010101 11101010 01110101 10111010 01011101 10101110 01010111 11010101}]
    } -result {{SIRET PATTERN PATTERN} {LOG: rows 0 and 7 were both written 11010101}}

    test pattern-2.8 {a row of one value fails} -body {
        outcome [log {} {11010101 11101010 01110101 10111010 01011101 10101110 01010111 11111111}]
    } -result {{SIRET PATTERN PATTERN} {LOG: row 7 was written 11111111, which does not hold both values}}

    test pattern-2.9 {a column of one value fails} -body {
        outcome [log {} {11010101 11101010 11110101 10111010 11011101 10101110 11010111 10101011}]
    } -result {{SIRET PATTERN PATTERN} {LOG: column 0 was written 11111111 from row 0, which does not hold both values}}

    test pattern-2.10 {nan, a unit suffix and trailing text fail} -body {
        list [outcome [log {rbl_r0_c0 nan}]] [outcome [log {rbl_r0_c0 8.2m}]] [outcome [log {rbl_r0_c0 {5.0e-01 junk}}]]
    } -result {{{SIRET PATTERN NUMBER} {LOG:4: rbl_r0_c0 = nan is not a number}} {{SIRET PATTERN NUMBER} {LOG:4: rbl_r0_c0 = 8.2m is not a number}} {{SIRET PATTERN NUMBER} {LOG:4: rbl_r0_c0 = 5.0e-01 junk is not a number}}}

    # The post script as signoff runs it

    proc post {text {environment 1}} {
        variable tclsh
        variable siret
        variable work
        set folder [file join $work signoff_dir]
        file delete -force $folder
        file mkdir $folder
        if {$text ne {}} {
            set channel [open [file join $folder run.log] w]
            puts $channel $text
            close $channel
        }
        set command [list $tclsh [file join $siret siret.tcl] pattern]
        if {$environment} {
            set command [list env SIGNOFF_DIR=$folder {*}$command]
        } else {
            set command [list env -u SIGNOFF_DIR {*}$command]
        }
        set status [catch {exec {*}$command 2>@1} output]
        set output [string trim [string map [list "child process exited abnormally" ""] $output]]
        list $status [lrange [split [string map [list $folder DIR] $output] \n] end-1 end]
    }

    test pattern-3.1 {the post script prints the two figures} -body {
        post [log {rbl_r5_c1 -2.4e-02}]
    } -result {0 {{errors = 1} {margin_mv = -99.00}}}

    test pattern-3.2 {a missing run log fails} -body {
        post {}
    } -result {1 {{DIR/run.log: cannot read the pattern run log}}}

    test pattern-3.3 {a run outside signoff fails} -body {
        post [log] 0
    } -result {1 {{pattern: SIGNOFF_DIR is not set; it runs as a signoff post script}}}

    cleanupTests
}
namespace delete ::patternTest
