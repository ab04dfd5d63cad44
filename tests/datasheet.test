# Tests for siret::datasheet: the configuration reader, the CACE datasheet
# source, the reader of a CACE run and the comparison with sign-off

package require tcltest 2.5

namespace eval ::datasheetTest {
    namespace import ::tcltest::*

    variable tests [file dirname [file normalize [info script]]]
    variable root [file dirname $tests]
    variable cases [file join $tests cases]
    variable scratch [file join $root build test datasheet]

    lappend ::auto_path [file join $root siret]
    package require siret::datasheet

    variable target [file join $root targets gc2t_85c.target]
    variable sizes [file join $root sizes gc2t_85c.tcl]
    variable extracted [file join $cases magic_caps_bit.spice]

    proc case {name} {
        variable cases
        file join $cases $name
    }

    # Result of a command as ok RESULT or {KIND MESSAGE}, with the folders left out
    proc outcome {args} {
        variable cases
        variable scratch
        variable root
        if {[catch {uplevel 1 $args} result options]} {
            set kind [lindex [dict get $options -errorcode] end]
            return [string map [list $cases/ {} $scratch/ SCRATCH/ $root/ {}] [list $kind $result]]
        }
        list ok $result
    }

    proc planOf {name} {
        variable target
        variable sizes
        ::siret::datasheet::plan $target $sizes [case $name.toml]
    }

    proc spit {file text} {
        file mkdir [file dirname $file]
        set channel [open $file w]
        puts -nonewline $channel $text
        close $channel
    }

    # A CACE run folder of the write parameter: one simulation a {corner
    # temperature mismatch seed t_write_ns ?vdd?} entry, the other columns fixed
    proc fakeRun {name entries {netlist ""}} {
        variable scratch
        variable extracted
        if {$netlist eq ""} {
            set netlist $extracted
        }
        set run [file join $scratch $name RUN_2026-01-01_00-00-00]
        file delete -force [file join $scratch $name]
        set index 0
        foreach entry $entries {
            lassign $entry corner temperature mismatch seed value vdd
            if {$vdd eq ""} {
                set vdd 1.2
            }
            set folder [file join $run parameters write [format run_%02d $index]]
            spit [file join $folder conditions.yaml] "DUT_path: $netlist\nN: $index\ncorner: $corner\nmismatch: '$mismatch'\nseed: '$seed'\ntemperature: '$temperature'\nvdd: '$vdd'\n"
            set si [expr {$value * 1e-9}]
            spit [file join $folder bit_write_$index.data] "1e-10 $si $si 0.04 0.04 0.04 0.1 $value $value 40 40 40\n"
            incr index
        }
        return [file dirname $run]
    }

    # Sign-off values in the folder of a run, with the netlist it simulated beside them
    proc fakeValues {name lines {netlist ""}} {
        variable scratch
        variable extracted
        if {$netlist eq ""} {
            set netlist $extracted
        }
        set file [file join $scratch $name spec values.csv]
        spit $file "row,where,value,unit,netlist\n[join $lines \n]\n"
        file mkdir [file join $scratch $name netlists]
        file copy -force $netlist [file join $scratch $name netlists gc2t_85c_bit.spice]
        return $file
    }

    proc compareCase {runs values {rows write}} {
        variable extracted
        set plan [planOf datasheet_good]
        outcome ::siret::datasheet::compare $plan [::siret::datasheet::Run $runs] $values $extracted $rows
    }

    # Configuration

    test datasheet-1.1 {the rows, corners and benches of a configuration} -body {
        set tables [::siret::datasheet::rows [case datasheet_good.toml]]
        list [lmap row [dict get $tables spec] {dict get $row name}] \
            [dict get [lindex [dict get $tables spec] 0] at] \
            [dict get [lindex [dict get $tables spec] 0] corners] \
            [lmap corner [dict get $tables corner] {dict get $corner process}]
    } -result {{write retention_mc area} {temp {-40 85}} ss {tt ss}}

    test datasheet-1.2 {the project's configuration: its own row after the included limits} -body {
        set tables [::siret::datasheet::rows [file join $root signoff gc2t_85c.toml]]
        set names [lmap row [dict get $tables spec] {dict get $row name}]
        list [lindex $names 0] [lindex $names end] [llength [dict get $tables corner]]
    } -result {retention mr_stress 5}

    test datasheet-1.9 {the included limits found from another working folder} -body {
        set here [pwd]
        set elsewhere [file join $scratch elsewhere]
        file mkdir $elsewhere
        cd $elsewhere
        try {
            set tables [::siret::datasheet::rows [file join $root signoff gc2t_85c.toml]]
        } finally {
            cd $here
        }
        llength [dict get $tables spec]
    } -result 16

    test datasheet-1.3 {a row the writer does not know} -body {
        outcome planOf datasheet_unknown_row
    } -result {ROW {datasheet_unknown_row.toml:45: row noise, which the datasheet writer does not know}}

    test datasheet-1.4 {a key the writer does not know} -body {
        outcome planOf datasheet_unknown_key
    } -result {KEY {datasheet_unknown_key.toml:43: key weight in a [[spec]] table, which the datasheet writer does not know}}

    test datasheet-1.5 {a limit that is no number, and a line with no equals sign} -body {
        list [outcome planOf datasheet_garbled_value] [outcome planOf datasheet_garbled_line]
    } -result {{VALUE {datasheet_garbled_value.toml:31: expected a number, found two}} {SYNTAX {datasheet_garbled_line.toml:31: expected KEY = VALUE in a [[spec]] table, found "max 2"}}}

    test datasheet-1.6 {a load in at, which the writer does not run} -body {
        outcome planOf datasheet_at_load
    } -result {VALUE {datasheet_at_load.toml:32: at holds cload, which the datasheet writer does not know}}

    test datasheet-1.8 {simulator settings of signoff, which the CACE forms would not carry} -body {
        outcome planOf datasheet_spice
    } -result {SPICE {datasheet_spice.toml:4: [spice] settings, which the CACE forms do not carry}}

    test datasheet-1.10 {a limit with text after its number, and a word in at that is no key and value} -body {
        list [outcome planOf datasheet_number_text] [outcome planOf datasheet_at_unread]
    } -result {{VALUE {datasheet_number_text.toml:31: expected a number, found 2 ns}} {VALUE {datasheet_at_unread.toml:32: unread text "vdd" in at}}}

    test datasheet-1.7 {a missing configuration} -body {
        outcome planOf datasheet_absent
    } -result {MISSING {datasheet_absent.toml: cannot read the limits file}}

    # Parameters

    test datasheet-2.1 {a row whose bench has no [[bench]]} -body {
        outcome planOf datasheet_no_bench
    } -result {BENCH {datasheet_no_bench.toml:28: row write takes bench hold, which has no [[bench]] with a deck}}

    test datasheet-2.2 {a row on the array's bench, which has no CACE form} -body {
        outcome planOf datasheet_pattern_bench
    } -result {BENCH {datasheet_pattern_bench.toml:28: row write takes bench pattern, whose deck gc2t_85c_array8_pattern has no testbench with a CACE form}}

    test datasheet-2.3 {a figure the testbench does not print} -body {
        outcome planOf datasheet_unknown_figure
    } -result {BENCH {datasheet_unknown_figure.toml:28: row write takes t_settle_ns, which the testbench bit_write does not print}}

    test datasheet-2.4 {a row in another unit than its figure} -body {
        outcome planOf datasheet_unit
    } -result {ROW {datasheet_unit.toml:28: row write is in us, and t_write_ns in ns}}

    test datasheet-2.5 {corners at two temperatures} -body {
        outcome planOf datasheet_corner_temp
    } -result {CORNER {datasheet_corner_temp.toml: the corners differ in temp (27, 85), which CACE cannot cross with the rows'}}

    test datasheet-2.6 {conditions: the row's corners and temperatures, mismatch at tt with one seed a sample} -body {
        set parameters [dict get [planOf datasheet_good] parameters]
        list [dict get $parameters write conditions] [dict get $parameters retention_mc conditions] \
            [dict get $parameters write limits] [dict get $parameters retention_mc limits] \
            [dict get $parameters write template] [dict get $parameters write variable]
    } -result {{corner ss temperature {-40 85}} {corner tt temperature 85 mismatch _mismatch seed {1 2 3}} {maximum 2} {minimum 10} bit_write.sch t_write}

    test datasheet-2.7 {the rows CACE does not run, and the plotted waves} -body {
        set plan [planOf datasheet_good]
        list [dict keys [dict get $plan others]] \
            [lsearch -all -inline [dict keys [dict get $plan parameters]] wave_*] \
            [dict get $plan parameters wave_hold template] [dict get $plan parameters wave_hold variables]
    } -result {area {wave_write wave_read wave_hold} bit_retention_hold.sch {null time_us sn1 sn0}}

    test datasheet-2.8 {the datasheet source of the project: first line, limits and seeds} -body {
        set out [file join $scratch source gc2t_85c.yaml]
        ::siret::datasheet::source $target $sizes [file join $root signoff gc2t_85c.toml] $out
        set lines [split [::siret::xschem::slurp $out yaml] \n]
        set stretch [lsearch $lines "  retention_100:"]
        list [string match "# Written by tclsh siret/siret.tcl datasheet from *" [lindex $lines 0]] \
            [lrange $lines $stretch+6 $stretch+9] [llength [lsearch -all $lines "        collate: seed"]]
    } -result {1 {{        unit: us} {        minimum:} {          value: 100} {          fail: false}} 4}

    test datasheet-2.9 {the committed source equals the one written from the committed files} -body {
        set out [file join $scratch committed gc2t_85c.yaml]
        ::siret::datasheet::source $target $sizes [file join $root signoff gc2t_85c.toml] $out
        expr {[::siret::xschem::slurp $out yaml] eq [::siret::xschem::slurp [file join $root cace gc2t_85c.yaml] yaml]}
    } -result 1

    # A CACE run

    test datasheet-3.1 {results of a run, one simulation a folder} -body {
        set runs [fakeRun good {{ss -40 "" 1 0.6} {ss 85 "" 1 0.5}}]
        set simulations [::siret::datasheet::results [::siret::datasheet::Run $runs] write bit_write.sch \
            [dict get [planOf datasheet_good] parameters write variables]]
        lmap simulation $simulations {
            list [dict get $simulation conditions temperature] [dict get $simulation values t_write_ns] \
                [dict get $simulation values t_write]
        }
    } -result {{-40 0.6 6e-10} {85 0.5 5e-10}}

    test datasheet-3.2 {a simulation without its results file} -body {
        set runs [fakeRun missing {{ss -40 "" 1 0.6}}]
        file delete [file join $runs RUN_2026-01-01_00-00-00 parameters write run_00 bit_write_0.data]
        outcome ::siret::datasheet::results [::siret::datasheet::Run $runs] write bit_write.sch {a b}
    } -result {RESULTS {SCRATCH/missing/RUN_2026-01-01_00-00-00/parameters/write/run_00/bit_write_0.data: no results file; CACE printed no result for this run}}

    test datasheet-3.3 {results with a word, with a column short, and empty} -body {
        set runs [fakeRun garbled {{ss -40 "" 1 0.6}}]
        set data [file join $runs RUN_2026-01-01_00-00-00 parameters write run_00 bit_write_0.data]
        set variables [dict get [planOf datasheet_good] parameters write variables]
        set found {}
        foreach text {"1e-10 x 1 1 1 1 1 1 1 1 1 1\n" "1e-10 1 1 1 1 1 1 1 1 1 1\n" "\n"} {
            spit $data $text
            lappend found [lindex [outcome ::siret::datasheet::results [::siret::datasheet::Run $runs] write bit_write.sch $variables] 1]
        }
        string map [list SCRATCH/garbled/RUN_2026-01-01_00-00-00/parameters/write/run_00/bit_write_0.data DATA] $found
    } -result {{DATA:1: "x" is not a finite number} {DATA:1: 11 values, expected 12 (t_write1, t_write0, t_write, dv1, dv0, dv_wwl, t_write1_ns, t_write0_ns, t_write_ns, dv1_mv, dv0_mv, dv_wwl_mv)} {DATA: empty results file}}

    test datasheet-3.4 {a runs folder with two runs} -body {
        set runs [fakeRun two {{ss -40 "" 1 0.6}}]
        file mkdir [file join $runs RUN_2026-01-02_00-00-00]
        outcome ::siret::datasheet::Run $runs
    } -result {RUN {SCRATCH/two: expected one CACE run folder RUN_*, found 2}}

    test datasheet-3.5 {results that are not finite numbers, and whole numbers read as reals, 012 as twelve} -body {
        set runs [fakeRun finite {{ss -40 "" 1 0.6}}]
        set data [file join $runs RUN_2026-01-01_00-00-00 parameters write run_00 bit_write_0.data]
        set variables [dict get [planOf datasheet_good] parameters write variables]
        set found {}
        foreach word {-nan 1e999 NaN 0x10 150 012} {
            spit $data "1e-10 1 1 1 1 1 1 1 $word 1 1 1\n"
            set result [outcome ::siret::datasheet::results [::siret::datasheet::Run $runs] write bit_write.sch $variables]
            lappend found [expr {[lindex $result 0] eq "ok" ? [dict get [lindex $result 1 0] values t_write_ns]
                : [lindex $result 1]}]
        }
        string map [list SCRATCH/finite/RUN_2026-01-01_00-00-00/parameters/write/run_00/bit_write_0.data DATA] $found
    } -result {{DATA:1: "-nan" is not a finite number} {DATA:1: "1e999" is not a finite number} {DATA:1: "NaN" is not a finite number} {DATA:1: "0x10" is not a finite number} 150.0 12.0}

    # Against sign-off

    test datasheet-4.1 {the worst of each side and the largest difference, in both orders} -body {
        set runs [fakeRun order {{ss -40 "" 1 0.6} {ss 85 "" 1 0.5}}]
        set first [compareCase $runs [fakeValues order1 {{write,ss temp=-40.0,0.6,ns,layout} {write,ss temp=85.0,0.51,ns,layout}}]]
        set second [compareCase $runs [fakeValues order2 {{write,ss temp=85.0,0.51,ns,layout} {write,ss temp=-40.0,0.6,ns,layout}}]]
        lmap result [list $first $second] {
            set figure [dict get [lindex $result 1] write]
            list [dict get $figure cace] [dict get $figure cace_at] [dict get $figure signoff_at] \
                [format %.4f [dict get $figure difference]] [dict get $figure difference_at] [dict get $figure count]
        }
    } -result {{0.6 {ss temp=-40.0} {ss temp=-40.0} 0.0196 {ss temp=85.0} 2} {0.6 {ss temp=-40.0} {ss temp=-40.0} 0.0196 {ss temp=85.0} 2}}

    test datasheet-4.2 {the least retention over the samples, in both orders} -body {
        set plan [planOf datasheet_good]
        set worst {}
        foreach order {{50 20} {20 50}} {
            set run [file join $scratch samples_$order RUN_2026-01-01_00-00-00]
            file delete -force [file dirname $run]
            set lines {}
            foreach value $order seed {1 2} {
                set folder [file join $run parameters retention_mc run_0 run_[expr {$seed - 1}]]
                spit [file join $folder conditions.yaml] "DUT_path: $extracted\ncorner: tt\nmismatch: _mismatch\nseed: '$seed'\ntemperature: '85'\nvdd: '1.2'\n"
                spit [file join $folder bit_retention_0.data] "[expr {$value * 1e-6}] $value\n"
                lappend lines "retention_mc,tt sample $seed,$value,us,layout"
            }
            set values [fakeValues samples_$order $lines]
            set figure [dict get [::siret::datasheet::compare $plan $run $values $extracted retention_mc] retention_mc]
            lappend worst [dict get $figure cace] [dict get $figure cace_at]
        }
        set worst
    } -result {20.0 {tt sample 2} 20.0 {tt sample 1}}

    test datasheet-4.3 {a sign-off figure with no CACE simulation at its place} -body {
        set runs [fakeRun unmatched {{ss 85 "" 1 0.5}}]
        compareCase $runs [fakeValues unmatched {{write,ss temp=-40.0,0.6,ns,layout}}]
    } -result {MATCH {SCRATCH/unmatched/spec/values.csv:2: no CACE simulation of write at ss temp=-40.0}}

    test datasheet-4.4 {CACE on a netlist other than sign-off's} -body {
        set runs [fakeRun other {{ss -40 "" 1 0.6}} [case magic_caps_self.spice]]
        compareCase $runs [fakeValues other {{write,ss temp=-40.0,0.6,ns,layout}}]
    } -result {NETLIST {magic_caps_self.spice: CACE simulated this netlist, which differs from magic_caps_bit.spice}}

    test datasheet-4.5 {sign-off values with another header, and with places it cannot read} -body {
        set runs [fakeRun header {{ss -40 "" 1 0.6}}]
        set values [fakeValues header {}]
        spit $values "row,value\nwrite,0.6\n"
        set first [compareCase $runs $values]
        set second [compareCase $runs [fakeValues place {{write,ss temp=-40.0 load=1p,0.6,ns,layout}}]]
        set third [compareCase $runs [fakeValues level {{write,ss temp=nan,0.6,ns,layout}}]]
        list $first $second $third
    } -result {{SIGNOFF {SCRATCH/header/spec/values.csv:1: expected the header row,where,value,unit,netlist, found "row,value"}} {SIGNOFF {SCRATCH/place/spec/values.csv:2: unread "load=1p" in "ss temp=-40.0 load=1p"}} {SIGNOFF {SCRATCH/level/spec/values.csv:2: unread "temp=nan" in "ss temp=nan"}}}

    test datasheet-4.7 {a sign-off run of another netlist} -body {
        set runs [fakeRun stale {{ss -40 "" 1 0.6}}]
        compareCase $runs [fakeValues stale {{write,ss temp=-40.0,0.6,ns,layout}} [case magic_caps_self.spice]]
    } -result {NETLIST {SCRATCH/stale/netlists/gc2t_85c_bit.spice: sign-off simulated this netlist, which differs from magic_caps_bit.spice}}

    test datasheet-4.6 {a mismatch sample held to the nominal simulation} -body {
        set runs [fakeRun nominal {{ss -40 "" 1 0.6}}]
        compareCase $runs [fakeValues nominal {{write,ss temp=-40.0 sample 1,0.6,ns,layout}}]
    } -result {MATCH {SCRATCH/nominal/spec/values.csv:2: no CACE simulation of write at ss temp=-40.0 sample 1}}

    test datasheet-4.8 {sign-off values that are not finite numbers, and a whole number read as a real} -body {
        set runs [fakeRun signoff_finite {{ss -40 "" 1 0.6}}]
        set found {}
        foreach word {-nan 1e999 NaN 1} {
            set result [compareCase $runs [fakeValues signoff_finite [list "write,ss temp=-40.0,$word,ns,layout"]]]
            lappend found [expr {[lindex $result 0] eq "ok" ? [dict get [lindex $result 1] write signoff] : [lindex $result 1]}]
        }
        set found
    } -result {{SCRATCH/signoff_finite/spec/values.csv:2: "-nan" is not a finite number} {SCRATCH/signoff_finite/spec/values.csv:2: "1e999" is not a finite number} {SCRATCH/signoff_finite/spec/values.csv:2: "NaN" is not a finite number} 1.0}

    # CACE's worst and sign-off's worst at different places, each taken from its own column
    test datasheet-4.9 {the greatest write time of each side at its own corner, in both orders} -body {
        set found {}
        foreach {name runs lines} {
            first {{ss -40 "" 1 0.6} {ss 85 "" 1 0.5}} {{write,ss temp=-40.0,0.55,ns,layout} {write,ss temp=85.0,0.62,ns,layout}}
            second {{ss 85 "" 1 0.5} {ss -40 "" 1 0.6}} {{write,ss temp=85.0,0.62,ns,layout} {write,ss temp=-40.0,0.55,ns,layout}}
        } {
            set figure [dict get [lindex [compareCase [fakeRun worst_$name $runs] [fakeValues worst_$name $lines]] 1] write]
            lappend found [list [dict get $figure cace] [dict get $figure cace_at] [dict get $figure signoff] \
                [dict get $figure signoff_at]]
        }
        set found
    } -result {{0.6 {ss temp=-40.0} 0.62 {ss temp=85.0}} {0.6 {ss temp=-40.0} 0.62 {ss temp=85.0}}}

    test datasheet-4.10 {the least retention of each side at its own sample, in both orders} -body {
        set plan [planOf datasheet_good]
        set found {}
        foreach {name samples} {first {1 20 30 2 25 22} second {2 25 22 1 20 30}} {
            set run [file join $scratch least_$name RUN_2026-01-01_00-00-00]
            file delete -force [file dirname $run]
            set lines {}
            foreach {seed cace signoff} $samples {
                set folder [file join $run parameters retention_mc run_0 run_[expr {$seed - 1}]]
                spit [file join $folder conditions.yaml] "DUT_path: $extracted\ncorner: tt\nmismatch: _mismatch\nseed: '$seed'\ntemperature: '85'\nvdd: '1.2'\n"
                spit [file join $folder bit_retention_0.data] "[expr {$cace * 1e-6}] $cace\n"
                lappend lines "retention_mc,tt sample $seed,$signoff,us,layout"
            }
            set figure [dict get [::siret::datasheet::compare $plan $run [fakeValues least_$name $lines] $extracted retention_mc] \
                retention_mc]
            lappend found [list [dict get $figure cace] [dict get $figure cace_at] [dict get $figure signoff] \
                [dict get $figure signoff_at]]
        }
        set found
    } -result {{20.0 {tt sample 1} 22.0 {tt sample 2}} {20.0 {tt sample 1} 22.0 {tt sample 2}}}

    test datasheet-4.11 {two runs that differ only in supply, each held to its own sign-off figure, in both orders} -body {
        set lines {{write,ss temp=-40.0,0.6,ns,layout} {write,ss temp=-40.0 vdd=1.32,0.4,ns,layout}}
        set found {}
        foreach {name runs} {
            first {{ss -40 "" 1 0.6 1.2} {ss -40 "" 1 0.4 1.32}}
            second {{ss -40 "" 1 0.4 1.32} {ss -40 "" 1 0.6 1.2}}
        } {
            set figure [dict get [lindex [compareCase [fakeRun supply_$name $runs] [fakeValues supply_$name $lines]] 1] write]
            lappend found [dict get $figure difference] [dict get $figure count]
        }
        set found
    } -result {0.0 2 0.0 2}

    test datasheet-4.12 {a nominal run and a mismatch run at one corner, each held to its own sign-off figure, in both orders} -body {
        set lines {{write,tt temp=85.0,0.5,ns,layout} {write,tt temp=85.0 sample 1,0.45,ns,layout}}
        set found {}
        foreach {name runs} {
            first {{tt 85 "" 1 0.5} {tt 85 _mismatch 1 0.45}}
            second {{tt 85 _mismatch 1 0.45} {tt 85 "" 1 0.5}}
        } {
            set figure [dict get [lindex [compareCase [fakeRun mismatch_$name $runs] [fakeValues mismatch_$name $lines]] 1] write]
            lappend found [dict get $figure difference] [dict get $figure count]
        }
        set found
    } -result {0.0 2 0.0 2}

    test datasheet-4.13 {a sign-off figure of 0 against a CACE figure that is not, and both at 0} -body {
        set found {}
        foreach {name value} {differs 0.6 equal 0} {
            set runs [fakeRun zero_$name [list [list ss -40 "" 1 $value]]]
            set figure [dict get [lindex [compareCase $runs [fakeValues zero_$name {{write,ss temp=-40.0,0,ns,layout}}]] 1] write]
            lappend found [dict get $figure difference]
        }
        set found
    } -result {Inf 0.0}

    # The command that gates CI: 2% held, just inside and just past

    test datasheet-5.1 {CACE 1.98% and 2.02% above sign-off, against a 2% tolerance} -body {
        set statuses {}
        foreach {name value} {inside 0.6119 past 0.6121} {
            set runs [fakeRun cli_$name [list [list ss -40 "" 1 $value]]]
            set values [fakeValues cli_$name {{write,ss temp=-40.0,0.6,ns,layout}}]
            set status [catch {exec tclsh [file join $root siret siret.tcl] datasheet-compare $target $sizes \
                [case datasheet_good.toml] $runs $values $extracted 0.02 write 2>@1} output]
            lappend statuses $status [lindex [split [string map {"\nchild process exited abnormally" ""} $output] \n] end]
        }
        string map [list $scratch/ SCRATCH/] $statuses
    } -result {0 {write: 1 figures, CACE worst 0.6119 ns at ss temp=-40.0, sign-off worst 0.6 ns at ss temp=-40.0, largest difference 1.983% at ss temp=-40.0} 1 {CACE differs from sign-off by more than 2.0% in write}}

    test datasheet-5.2 {CACE 2.02% below sign-off} -body {
        set runs [fakeRun cli_below {{ss -40 "" 1 0.5879}}]
        set values [fakeValues cli_below {{write,ss temp=-40.0,0.6,ns,layout}}]
        catch {exec tclsh [file join $root siret siret.tcl] datasheet-compare $target $sizes \
            [case datasheet_good.toml] $runs $values $extracted 0.02 write 2>@1} output
        lindex [split [string map {"\nchild process exited abnormally" ""} $output] \n] end
    } -result {CACE differs from sign-off by more than 2.0% in write}

    # The view

    # A CACE run of the case configuration: write at ss, -40 C and 85 C, three
    # retention samples and the four plots. Options: -write {CACE sign-off}, the
    # write time of each side at ss and -40 C; -config, the case configuration;
    # -retention, a list of {corner us ?temperature?} run on both sides; -lines,
    # more sign-off lines.
    proc fakeView {name args} {
        variable scratch
        variable extracted
        variable target
        variable sizes
        set options [dict merge {-write {0.6 0.6} -config datasheet_good -retention {} -lines {}} $args]
        lassign [dict get $options -write] cace signoff
        set runs [fakeRun $name [list [list ss -40 "" 1 $cace] {ss 85 "" 1 0.5}]]
        set run [file join $runs RUN_2026-01-01_00-00-00]
        set lines [list "write,ss temp=-40.0,$signoff,ns,layout" "write,ss temp=85.0,0.5,ns,layout"]
        set index 0
        foreach entry [dict get $options -retention] {
            lassign $entry corner value temperature
            set place $corner
            if {$temperature eq ""} {
                set temperature 85
            } else {
                append place " temp=$temperature"
            }
            set folder [file join $run parameters retention run_$index]
            spit [file join $folder conditions.yaml] "DUT_path: $extracted\ncorner: $corner\nmismatch: ''\nseed: '1'\ntemperature: '$temperature'\nvdd: '1.2'\n"
            spit [file join $folder bit_retention_$index.data] "[expr {$value * 1e-6}] $value\n"
            lappend lines "retention,$place,$value,us,layout"
            incr index
        }
        foreach value {300 200 400} seed {1 2 3} {
            set folder [file join $run parameters retention_mc run_0 run_[expr {$seed - 1}]]
            spit [file join $folder conditions.yaml] "DUT_path: $extracted\ncorner: tt\nmismatch: _mismatch\nseed: '$seed'\ntemperature: '85'\nvdd: '1.2'\n"
            spit [file join $folder bit_retention_0.data] "[expr {$value * 1e-6}] $value\n"
            lappend lines "retention_mc,tt sample $seed,$value,us,layout"
        }
        lappend lines "area,the bounding box of gc2t_85c_array8,223.8696,um2,layout" {*}[dict get $options -lines]
        foreach {parameter plot} {retention_mc retention_mc_histogram wave_write wave_write wave_read wave_read
                wave_hold wave_hold} {
            spit [file join $run parameters $parameter $plot.png] png
        }
        set values [fakeValues $name $lines]
        set out [file join $scratch $name views gc2t_85c_datasheet.md]
        set result [outcome ::siret::datasheet::view $target $sizes [case [dict get $options -config].toml] $runs \
            $values $extracted $out 0.02]
        if {![file exists $out]} {
            return [list $result]
        }
        list $result [split [::siret::xschem::slurp $out view] \n] [lsort [glob -tails -directory [file rootname $out] *]]
    }

    test datasheet-6.1 {a view: the rows CACE ran, the others and the plots} -body {
        lassign [fakeView view] result lines plots
        list [lindex $result 0] [lsearch -inline -all $lines {| write *}] [lsearch -inline -all $lines {| retention_mc *}] \
            [lsearch -inline -all $lines {| area *}] $plots
    } -result {ok {{| write | at most 2 ns | 0.6 ns | ss temp=-40.0 | 0.6 ns | ss temp=-40.0 | 0.000% at ss temp=-40.0 | 2 | met |}} {{| retention_mc | at least 10 us | 200 us | tt sample 2 | 200 us | tt sample 2 | 0.000% at tt sample 1 | 3 | met |}} {{| area | at most 256 um2 | 223.9 um2 at the bounding box of gc2t_85c_array8 | bounding box of the drawn 8x8 array |}} {retention_mc_histogram.png wave_hold.png wave_read.png wave_write.png}}

    test datasheet-6.2 {a view whose sign-off write time is 3% longer: written, then an error} -body {
        lassign [fakeView over -write {0.6 0.618}] result lines
        list $result [lsearch -inline -all $lines {| write *}]
    } -result {{DIFFERENCE {SCRATCH/over/views/gc2t_85c_datasheet.md: CACE differs from sign-off by more than 2.0% in write}} {{| write | at most 2 ns | 0.6 ns | ss temp=-40.0 | 0.618 ns | ss temp=-40.0 | 2.913% at ss temp=-40.0 | 2 | met |}}}

    test datasheet-6.3 {a retention at ff past the plotted hold of 1 ms, and one just short of it} -body {
        set past [fakeView past -config datasheet_retention -retention {{tt 500} {ss 2000} {ff 1000}}]
        set short [fakeView short -config datasheet_retention -retention {{tt 500} {ss 2000} {ff 999}}]
        list [lindex $past 0] [lindex $short 0 0]
    } -result {{PLOT {SCRATCH/past/RUN_2026-01-01_00-00-00/parameters/retention/run_2/bit_retention_2.data: retention 1000 us at ff, past the plotted hold of 1000 us}} ok}

    test datasheet-6.4 {no retention at the plotted hold's corner} -body {
        lindex [fakeView absent -config datasheet_retention -retention {{tt 500} {ss 2000}}] 0
    } -result {PLOT {SCRATCH/absent/RUN_2026-01-01_00-00-00: no retention at ff and 85 C to hold the plotted hold of 1000 us against}}

    # the Verilog view's timer against the least retention of the corner rows and the samples (200 us at tt sample 2)
    test datasheet-6.5 {least retention in the samples, then at a corner} -body {
        set lines {}
        foreach {name ff} {samples 900 corner 150} {
            lassign [fakeView $name -config datasheet_retention -retention [list {tt 500} {ss 2000} [list ff $ff]]] result view
            set line [lsearch -inline -glob $view {In the behavioural model*}]
            lappend lines [lindex $result 0] [regsub {written [0-9-]+ [0-9:]+ UTC} $line {written TIME}]
        }
        set lines
    } -result {ok {In the behavioural model a bit reads X once RETENTION_US has passed since its write ended. The parameter defaults to the target's 10 us, the retention that the specification guarantees. The worst retention signed off is 200 us at tt sample 2 and 85 C, in the sign-off run written TIME.} ok {In the behavioural model a bit reads X once RETENTION_US has passed since its write ended. The parameter defaults to the target's 10 us, the retention that the specification guarantees. The worst retention signed off is 150 us at ff and 85 C, in the sign-off run written TIME.}}

    test datasheet-6.6 {no retention row: the view's timer has nothing to be held against} -body {
        lindex [fakeView none -config datasheet_no_retention] 0
    } -result {SIGNOFF {SCRATCH/none/spec/values.csv: no retention figure for the Verilog view's timer}}

    # Whole numbers and the 2% boundary, with values that binary floating point holds exactly
    test datasheet-6.7 {whole numbers: CACE 150 against 100 fails the view, and 102 against 100 is 2%} -body {
        set found {}
        foreach {name write} {half {150 100} two {102 100}} {
            lassign [fakeView whole_$name -write $write] result lines
            lappend found [lindex $result 0] [lindex [split [lsearch -inline $lines {| write *}] |] 7]
        }
        set found
    } -result {DIFFERENCE { 50.000% at ss temp=-40.0 } ok { 2.000% at ss temp=-40.0 }}

    test datasheet-6.8 {CACE 51.0 against 50, exactly 2%, is shown, and 51.005 against 50 fails the view} -body {
        set found {}
        foreach {name write} {at {51.0 50} past {51.005 50}} {
            lassign [fakeView boundary_$name -write $write] result lines
            lappend found [lindex $result 0] [lindex [split [lsearch -inline $lines {| write *}] |] 7]
        }
        set found
    } -result {ok { 2.000% at ss temp=-40.0 } DIFFERENCE { 2.010% at ss temp=-40.0 }}

    test datasheet-6.9 {a sign-off figure of 0 against a CACE figure that is not fails the view} -body {
        lassign [fakeView zero -write {0.6 0}] result lines
        list [lindex $result 0] [lindex [split [lsearch -inline $lines {| write *}] |] 7]
    } -result {DIFFERENCE { no bound at ss temp=-40.0 }}

    test datasheet-6.10 {the plotted hold is held to the retention at its own temperature only} -body {
        set found {}
        foreach {name cold} {cold_long 5000 cold_short 10} {
            lassign [fakeView $name -config datasheet_retention -retention [list {tt 500} {ss 2000} {ff 999} [list ff $cold -40]]] \
                result
            lappend found [lindex $result 0]
        }
        lappend found [lindex [fakeView hot_long -config datasheet_retention -retention {{tt 500} {ss 2000} {ff 1000} {ff 10 -40}}] 0 0]
    } -result {ok ok PLOT}

    test datasheet-6.11 {a row CACE does not run, with a minimum only, shows its least figure, in both orders} -body {
        set found {}
        foreach {name lines} {
            first {{prediction,tt,0.9,,layout} {prediction,ss,0.8,,layout}}
            second {{prediction,ss,0.8,,layout} {prediction,tt,0.9,,layout}}
        } {
            lassign [fakeView least_$name -config datasheet_min_only -lines $lines] result view
            lappend found [lindex $result 0] [lsearch -inline $view {| prediction *}]
        }
        set found
    } -result {ok {| prediction | at least 0.6667 | 0.8 at ss | sizing model against the retention bench, worked out by the bench's post script |} ok {| prediction | at least 0.6667 | 0.8 at ss | sizing model against the retention bench, worked out by the bench's post script |}}

    # Status of a worst figure
    test datasheet-7.1 {a figure exactly at its limit meets it, and one just past it misses} -body {
        lmap {value limits} {2 {maximum 2} 2.001 {maximum 2} 10 {minimum 10} 9.999 {minimum 10}} {
            ::siret::datasheet::Status $value $limits 0
        }
    } -result {met missed met missed}

    test datasheet-7.2 {a stretch row's status names it as stretch} -body {
        list [::siret::datasheet::Status 69 {minimum 100} 1] [::siret::datasheet::Status 120 {minimum 100} 1] \
            [::siret::datasheet::Status 120 {} 1]
    } -result {{stretch, missed} {stretch, met} printed}

    file delete -force $scratch
    cleanupTests
}
namespace delete ::datasheetTest
