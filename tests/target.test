# Tests for siret::target and the siret.tcl target subcommand

package require tcltest 2.5

namespace eval ::targetTest {
    namespace import ::tcltest::*

    variable tests [file dirname [file normalize [info script]]]
    variable root [file dirname $tests]
    variable cases [file join $tests cases]
    variable siret [file join $root siret]
    variable tclsh [info nameofexecutable]

    set ::auto_path [linsert $::auto_path 0 $siret]
    package require siret::target 0.1

    variable keys {supply, temperature, retention_us, bitline_cells, cell}

    # Helpers
    proc case {name} {
        variable cases
        file join $cases $name.target
    }

    # Result of a read as {ok DICT} or {ERRORCODE MESSAGE}
    proc outcome {file} {
        if {[catch {::siret::target::read $file} result options]} {
            return [list [dict get $options -errorcode] $result]
        }
        list ok $result
    }

    # Outcome of a target given as text, with its temporary path shown as TEXT
    proc text {content {translation lf}} {
        set channel [file tempfile path siret.target]
        try {
            fconfigure $channel -translation $translation -encoding utf-8
            puts -nonewline $channel $content
            close $channel
            set result [outcome $path]
        } finally {
            file delete $path
        }
        string map [list $path TEXT] $result
    }

    # A target with one setting replaced
    proc setting {key value} {
        set lines {}
        dict for {name default} {
            supply 1.2 temperature 85 retention_us 10 bitline_cells 16 cell 2T
        } {
            if {$name eq $key} {
                set default $value
            }
            lappend lines "$name $default"
        }
        text [join $lines \n]\n
    }

    # Error kinds of one key over several values
    proc kinds {key values} {
        set result {}
        foreach value $values {
            lappend result $value [lindex [setting $key $value] 0 end]
        }
        return $result
    }

    # Exit status, stdout and stderr of a tclsh script
    proc run {script args} {
        variable tclsh
        set out [file tempfile outPath]
        set err [file tempfile errPath]
        try {
            set status 0
            try {
                exec $tclsh $script {*}$args >@ $out 2>@ $err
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

    proc siret {args} {
        variable siret
        run [file join $siret siret.tcl] {*}$args
    }

    # Good targets
    test target-1.1 {default target} -body {
        ::siret::target::read [file join $root targets gc2t_85c.target]
    } -result {supply 1.2 temperature 85 retention_us 10 bitline_cells 16 cell 2T}

    test target-1.2 {package comes from the siret folder of this tree} -body {
        string first [file join $siret target.tcl] \
            [package ifneeded siret::target [package present siret::target]]
    } -match regexp -result {^[0-9]+$}

    test target-1.3 {every setting at its lower limit} -body {
        outcome [case target_limits_low]
    } -result {ok {supply 1.08 temperature -40 retention_us 0.1 bitline_cells 8 cell 3T}}

    test target-1.4 {every setting at its upper limit} -body {
        outcome [case target_limits_high]
    } -result {ok {supply 1.32 temperature 125 retention_us 10000000.0 bitline_cells 16 cell 2T}}

    test target-1.5 {comments, tabs, blank lines and any key order} -body {
        outcome [case target_comments]
    } -result {ok {supply 1.1 temperature -40 retention_us 100 bitline_cells 8 cell 3T}}

    test target-1.6 {leading zeros are decimal, not octal} -body {
        set target [::siret::target::read [case target_leading_zeros]]
        list $target [expr {[dict get $target temperature] + 0}]
    } -result {{supply 1.2 temperature 85 retention_us 10 bitline_cells 16 cell 2T} 85}

    test target-1.7 {CRLF line endings} -body {
        text "supply 1.2\ntemperature 85\nretention_us 10\nbitline_cells 16\ncell 2T\n" crlf
    } -result {ok {supply 1.2 temperature 85 retention_us 10 bitline_cells 16 cell 2T}}

    test target-1.8 {no newline at the end} -body {
        text "supply 1.2\ntemperature 85\nretention_us 10\nbitline_cells 16\ncell 2T"
    } -result {ok {supply 1.2 temperature 85 retention_us 10 bitline_cells 16 cell 2T}}

    test target-1.9 {spellings of a decimal number} -body {
        set result {}
        foreach {key value} {
            supply +1.2 supply 1.2e0 supply 12e-1 supply .12E+1 supply 1.20
            supply 01.2 retention_us 1e1 retention_us 10. bitline_cells +16
            bitline_cells 016 temperature -0
        } {
            lassign [setting $key $value] code target
            if {$code eq "ok"} {
                lappend result $value [dict get $target $key]
            } else {
                lappend result $value $target
            }
        }
        return $result
    } -result {+1.2 1.2 1.2e0 1.2 12e-1 1.2 .12E+1 1.2 1.20 1.2 01.2 1.2 1e1 10.0 10. 10.0 +16 16 016 16 -0 0}

    test target-1.10 {key order of the result is fixed} -body {
        dict keys [::siret::target::read [case target_comments]]
    } -result {supply temperature retention_us bitline_cells cell}

    test target-1.11 {byte order mark before the first line} -body {
        text "\ufeff# 2T gain cell\nsupply 1.2\ntemperature 85\nretention_us 10\nbitline_cells 16\ncell 2T\n"
    } -result {ok {supply 1.2 temperature 85 retention_us 10 bitline_cells 16 cell 2T}}

    # Just past each limit
    test target-2.1 {supply under 1.08 V} -body {
        outcome [case target_supply_low]
    } -result [list {SIRET TARGET RANGE} "[case target_supply_low]:2: supply 1.07 is outside 1.08 to 1.32 V"]

    test target-2.2 {supply over 1.32 V} -body {
        outcome [case target_supply_high]
    } -result [list {SIRET TARGET RANGE} "[case target_supply_high]:2: supply 1.33 is outside 1.08 to 1.32 V"]

    test target-2.3 {temperature under -40 C} -body {
        outcome [case target_temperature_low]
    } -result [list {SIRET TARGET RANGE} "[case target_temperature_low]:3: temperature -41 is outside -40 to 125 C"]

    test target-2.4 {temperature over 125 C} -body {
        outcome [case target_temperature_high]
    } -result [list {SIRET TARGET RANGE} "[case target_temperature_high]:3: temperature 126 is outside -40 to 125 C"]

    test target-2.5 {retention under 0.1 us} -body {
        outcome [case target_retention_low]
    } -result [list {SIRET TARGET RANGE} "[case target_retention_low]:4: retention_us 0.09 is outside 0.1 to 1e7 us"]

    test target-2.6 {retention over 10 s} -body {
        outcome [case target_retention_high]
    } -result [list {SIRET TARGET RANGE} "[case target_retention_high]:4: retention_us 1.00001e7 is outside 0.1 to 1e7 us"]

    test target-2.7 {4 cells per bitline} -body {
        outcome [case target_bitline_cells_4]
    } -result [list {SIRET TARGET CHOICE} "[case target_bitline_cells_4]:5: bitline_cells 4 is not 8 or 16"]

    test target-2.8 {12 cells per bitline} -body {
        outcome [case target_bitline_cells_12]
    } -result [list {SIRET TARGET CHOICE} "[case target_bitline_cells_12]:5: bitline_cells 12 is not 8 or 16"]

    test target-2.9 {32 cells per bitline} -body {
        outcome [case target_bitline_cells_32]
    } -result [list {SIRET TARGET CHOICE} "[case target_bitline_cells_32]:5: bitline_cells 32 is not 8 or 16"]

    test target-2.10 {4T cell} -body {
        outcome [case target_cell_4t]
    } -result [list {SIRET TARGET CHOICE} "[case target_cell_4t]:6: cell 4T is not 2T or 3T"]

    test target-2.11 {small steps past the limits} -body {
        concat [kinds supply {1.0799999 1.3200001 -1.2}] \
            [kinds temperature {-40.001 125.001}] \
            [kinds retention_us {0.0999999 10000000.001 0 -10 1e999 1e-999}]
    } -result {1.0799999 RANGE 1.3200001 RANGE -1.2 RANGE -40.001 RANGE 125.001 RANGE 0.0999999 RANGE 10000000.001 RANGE 0 RANGE -10 RANGE 1e999 RANGE 1e-999 RANGE}

    test target-2.12 {cell counts and cell names near the accepted ones} -body {
        concat [kinds bitline_cells {0 7 9 15 17 -8 -16}] [kinds cell {2t 3t 1T 2T3T}]
    } -result {0 CHOICE 7 CHOICE 9 CHOICE 15 CHOICE 17 CHOICE -8 CHOICE -16 CHOICE 2t CHOICE 3t CHOICE 1T CHOICE 2T3T CHOICE}

    # Garbled lines
    test target-3.1 {key with no value} -body {
        outcome [case target_no_value]
    } -result [list {SIRET TARGET SYNTAX} "[case target_no_value]:2: supply has no value, expected one"]

    test target-3.2 {key with two values} -body {
        outcome [case target_two_values]
    } -result [list {SIRET TARGET SYNTAX} "[case target_two_values]:2: supply has 2 values (1.2 1.3), expected one"]

    test target-3.3 {supply with its unit attached} -body {
        outcome [case target_supply_units]
    } -result [list {SIRET TARGET NUMBER} "[case target_supply_units]:2: supply 1.2V is not a decimal number"]

    test target-3.4 {bitline cell count as a real number} -body {
        outcome [case target_bitline_cells_real]
    } -result [list {SIRET TARGET NUMBER} "[case target_bitline_cells_real]:5: bitline_cells 16.0 is not an integer"]

    test target-3.5 {bitline cell count in hex} -body {
        outcome [case target_bitline_cells_hex]
    } -result [list {SIRET TARGET NUMBER} "[case target_bitline_cells_hex]:5: bitline_cells 0x10 is not an integer"]

    test target-3.6 {supply nan} -body {
        outcome [case target_supply_nan]
    } -result [list {SIRET TARGET NUMBER} "[case target_supply_nan]:2: supply nan is not a decimal number"]

    test target-3.7 {temperature inf} -body {
        outcome [case target_temperature_inf]
    } -result [list {SIRET TARGET NUMBER} "[case target_temperature_inf]:3: temperature inf is not a decimal number"]

    test target-3.8 {numbers that Tcl accepts and a target does not} -body {
        concat [kinds supply [list 0x1 0o1 0b1 0d1 1_2 NaN -Inf Infinity 1e e5 1.2.3 1,2 . \u0661]] \
            [kinds bitline_cells [list 0x10 0o20 0b10000 1.6e1 16e0 1_6 \u0661\u0666]]
    } -result [list 0x1 NUMBER 0o1 NUMBER 0b1 NUMBER 0d1 NUMBER 1_2 NUMBER NaN NUMBER -Inf NUMBER \
        Infinity NUMBER 1e NUMBER e5 NUMBER 1.2.3 NUMBER 1,2 NUMBER . NUMBER \u0661 NUMBER \
        0x10 NUMBER 0o20 NUMBER 0b10000 NUMBER 1.6e1 NUMBER 16e0 NUMBER 1_6 NUMBER \u0661\u0666 NUMBER]

    test target-3.9 {unknown key} -body {
        outcome [case target_unknown_vdd]
    } -result [list {SIRET TARGET UNKNOWN} "[case target_unknown_vdd]:2: unknown key vdd, expected one of $keys"]

    test target-3.10 {keys are case sensitive and need a space before the value} -body {
        list [text "Supply 1.2\n"] [text "# first\nsupply=1.2\n"]
    } -result [list \
        [list {SIRET TARGET UNKNOWN} "TEXT:1: unknown key Supply, expected one of $keys"] \
        [list {SIRET TARGET UNKNOWN} "TEXT:2: unknown key supply=1.2, expected one of $keys"]]

    test target-3.11 {repeated key} -body {
        outcome [case target_repeated_supply]
    } -result [list {SIRET TARGET REPEATED} "[case target_repeated_supply]:7: supply repeated, already set on line 2"]

    test target-3.12 {Tcl list syntax is not interpreted} -body {
        list [text "supply {1.2}\n"] [text "supply \"1.2\"\n"] [text "cell {2T 3T}\n"]
    } -result {{{SIRET TARGET NUMBER} {TEXT:1: supply {1.2} is not a decimal number}} {{SIRET TARGET NUMBER} {TEXT:1: supply "1.2" is not a decimal number}} {{SIRET TARGET SYNTAX} {TEXT:1: cell has 2 values ({2T 3T}), expected one}}}

    test target-3.13 {first error in the file is reported} -body {
        text "supply 1.5\ntemperature 300\n"
    } -result {{SIRET TARGET RANGE} {TEXT:1: supply 1.5 is outside 1.08 to 1.32 V}}

    # Whole file
    test target-4.1 {missing key} -body {
        outcome [case target_missing_cell]
    } -result [list {SIRET TARGET MISSING} "[case target_missing_cell]: missing key cell"]

    test target-4.2 {two missing keys} -body {
        outcome [case target_missing_two]
    } -result [list {SIRET TARGET MISSING} "[case target_missing_two]: missing keys retention_us, cell"]

    test target-4.3 {empty file} -body {
        list [file size [case target_empty]] [outcome [case target_empty]]
    } -result [list 0 [list {SIRET TARGET EMPTY} "[case target_empty]: file is empty, expected $keys"]]

    test target-4.4 {comments only} -body {
        outcome [case target_comments_only]
    } -result [list {SIRET TARGET EMPTY} "[case target_comments_only]: no settings, only comments and blank lines, expected $keys"]

    test target-4.5 {blank lines only} -body {
        text "\n  \t\n\n"
    } -result [list {SIRET TARGET EMPTY} "TEXT: no settings, only comments and blank lines, expected $keys"]

    test target-4.6 {missing file} -body {
        set file [case target_absent]
        list [file exists $file] [outcome $file]
    } -result [list 0 [list {SIRET TARGET READ} "[case target_absent]: cannot read target file (no such file or directory)"]]

    test target-4.7 {directory instead of a file} -body {
        outcome $cases
    } -result [list {SIRET TARGET READ} "$cases: cannot read target file (illegal operation on a directory)"]

    # Command line
    test target-5.1 {target subcommand prints the settings} -body {
        siret target [file join $root targets gc2t_85c.target]
    } -result [list 0 "supply 1.2\ntemperature 85\nretention_us 10\nbitline_cells 16\ncell 2T\n" ""]

    test target-5.2 {bad target exits 1 with the message on stderr} -body {
        siret target [case target_supply_high]
    } -result [list 1 "" "[case target_supply_high]:2: supply 1.33 is outside 1.08 to 1.32 V\n"]

    test target-5.3 {missing target file exits 1} -body {
        siret target [case target_absent]
    } -result [list 1 "" "[case target_absent]: cannot read target file (no such file or directory)\n"]

    test target-5.4 {no arguments exits 2 with usage} -body {
        siret
    } -match glob -result [list 2 "" "usage: siret.tcl *target FILE*"]

    test target-5.5 {unknown subcommand exits 2} -body {
        siret bogus [case target_limits_low]
    } -match glob -result [list 2 "" "unknown subcommand \"bogus\"\nusage: *"]

    test target-5.6 {wrong argument count exits 2} -body {
        list [lindex [siret target] 0] \
            [lindex [siret target [case target_limits_low] [case target_limits_high]] 0]
    } -result {2 2}

    test target-5.7 {packages are found from any working directory} -setup {
        set here [pwd]
        cd $cases
    } -body {
        siret target target_limits_low.target
    } -cleanup {
        cd $here
    } -result [list 0 "supply 1.08\ntemperature -40\nretention_us 0.1\nbitline_cells 8\ncell 3T\n" ""]

    # Test driver
    # Each case runs all.tcl on a scratch folder of small test files.
    variable driverFiles {
        pass.test {
            package require tcltest 2.5
            tcltest::test pass-1 {} -body {expr {1 + 1}} -result 2
            tcltest::test pass-2 {} -body {expr {2 + 2}} -result 4
            tcltest::cleanupTests
        }
        fail.test {
            package require tcltest 2.5
            tcltest::test fail-1 {} -body {expr {1 + 1}} -result 3
            tcltest::cleanupTests
        }
        broken.test {
            package require tcltest 2.5
            error "cannot load"
        }
        exits.test {
            package require tcltest 2.5
            exit 0
        }
        skipped.test {
            package require tcltest 2.5
            tcltest::test skipped-1 {} -constraints noSuchConstraint -body {expr 1} -result 1
            tcltest::cleanupTests
        }
    }

    proc driver {names args} {
        variable tests
        variable driverFiles
        close [file tempfile scratch siret.driver]
        file delete $scratch
        file mkdir $scratch
        try {
            foreach name $names {
                set channel [open [file join $scratch $name] w]
                puts $channel [dict get $driverFiles $name]
                close $channel
            }
            lassign [run [file join $tests all.tcl] -testdir $scratch {*}$args] status out
        } finally {
            file delete -force $scratch
        }
        list $status [lindex [split [string trimright $out \n] \n] end]
    }

    test target-6.1 {driver passes when every test passes} -body {
        driver pass.test
    } -result {0 {tcl: 2 passed, 0 failed}}

    test target-6.2 {driver fails on a failing test} -body {
        driver {pass.test fail.test}
    } -result {1 {tcl: 2 passed, 1 failed}}

    test target-6.3 {driver fails on a test file that cannot load} -body {
        driver {pass.test broken.test}
    } -result {1 {tcl: 2 passed, 1 failed}}

    test target-6.4 {driver fails on a test file that calls exit} -body {
        driver {exits.test pass.test}
    } -result {1 {tcl: 2 passed, 1 failed}}

    test target-6.5 {driver fails on a test skipped by a constraint} -body {
        driver {pass.test skipped.test}
    } -result {1 {tcl: 2 passed, 1 failed}}

    test target-6.6 {driver accepts skips asked for on the command line} -body {
        driver {pass.test} -skip pass-2
    } -result {0 {tcl: 1 passed, 0 failed}}

    test target-6.7 {driver fails when no test ran} -body {
        driver {}
    } -result {1 {tcl: 0 passed, 1 failed}}

    # Python test count
    # Each case runs tests/pytest.sh on a scratch folder holding one test file.
    variable pythonFiles {
        pass {
def test_one():
    assert 1 + 1 == 2
        }
        skip {
import pytest
def test_one():
    assert True
def test_skipped():
    pytest.skip("not here")
        }
        xfail {
import pytest
def test_one():
    assert True
@pytest.mark.xfail
def test_expected():
    assert False
        }
        xpass {
import pytest
def test_one():
    assert True
@pytest.mark.xfail
def test_unexpected():
    assert True
        }
        broken {
import no_such_module_here
        }
    }

    proc pytest {name} {
        variable root
        variable tests
        variable pythonFiles
        close [file tempfile scratch siret.pytest]
        file delete $scratch
        file mkdir $scratch
        try {
            set channel [open [file join $scratch test_case.py] w]
            puts $channel [string trim [dict get $pythonFiles $name] \n]
            close $channel
            set status 0
            try {
                set out [exec env VENV=[file join $root build venv] sh [file join $tests pytest.sh] $scratch 2>@1]
            } trap CHILDSTATUS {out options} {
                set status [lindex [dict get $options -errorcode] 2]
            }
        } finally {
            file delete -force $scratch
        }
        # exec appends its own line to the output of a failing child
        list $status [lindex [lsearch -all -inline [split $out \n] "pytest: *"] end]
    }

    test target-7.1 {python count passes when every test passes} -body {
        pytest pass
    } -result {0 {pytest: 1 passed, 0 failed}}

    test target-7.2 {python count fails on a skipped test} -body {
        pytest skip
    } -result {1 {pytest: 1 passed, 1 failed}}

    test target-7.3 {python count fails on an expected failure} -body {
        pytest xfail
    } -result {1 {pytest: 1 passed, 1 failed}}

    test target-7.4 {python count fails on an unexpected pass} -body {
        pytest xpass
    } -result {1 {pytest: 1 passed, 1 failed}}

    test target-7.5 {python count fails on a file that cannot be collected} -body {
        pytest broken
    } -result {1 {pytest: 0 passed, 1 failed}}

    cleanupTests
}
namespace delete ::targetTest
