# Tests for the equation core: ngspice runs, coupling table, leakage fit, retention and prediction

package require tcltest 2.5

namespace eval ::coreTest {
    namespace import ::tcltest::*

    variable tests [file dirname [file normalize [info script]]]
    variable root [file dirname $tests]
    variable cases [file join $tests cases]
    variable siret [file join $root siret]
    variable tclsh [info nameofexecutable]
    variable work [file join $root build test core]

    set ::auto_path [linsert $::auto_path 0 $siret]
    package require siret::spice 0.1
    package require siret::coupling 0.1
    package require siret::leakage 0.1
    package require siret::retention 0.1
    package require siret::predict 0.1
    package require siret::xschem 0.1

    variable sizes [::siret::xschem::sizes [file join $root sizes gc2t_85c.tcl]]
    variable report [file join $root doc reports gc2t_85c_sn.md]
    variable corners {tt ss ff sf fs}

    # Helpers
    proc case {name} {
        variable cases
        file join $cases $name
    }

    # {ERRORCODE MESSAGE} of a failing script, or {ok RESULT}
    proc outcome {script} {
        if {[catch {uplevel 1 $script} result options]} {
            return [list [lrange [dict get $options -errorcode] 0 2] $result]
        }
        list ok $result
    }

    proc near {value expected tolerance} {
        expr {abs($value - $expected) <= $tolerance * abs($expected)}
    }

    # Predictions at every corner and at 27, 55 and 85 C, run once
    variable predictions {}
    proc predictions {} {
        variable predictions
        variable sizes
        variable report
        variable corners
        variable work
        if {$predictions eq {}} {
            foreach corner $corners {
                foreach temperature {27 55 85} {
                    dict set predictions $corner $temperature [::siret::predict::corner $sizes $report \
                        $corner $temperature 1.2 16 [file join $work predict ${corner}_$temperature]]
                }
            }
        }
        return $predictions
    }

    # ngspice runs

    test spice-1.1 {figures are read as name = value} -body {
        ::siret::spice::values "x\na = 1.5\nb = -2e-3\n" log {a b}
    } -result {a 1.5 b -2e-3}

    test spice-1.2 {a figure that is not printed fails} -body {
        outcome {::siret::spice::values "a = 1.5\n" run.log {a b}}
    } -result {{SIRET SPICE MISSING} {run.log: no value of b}}

    test spice-1.3 {a garbled figure fails with its line} -body {
        outcome {::siret::spice::values "a = 1.5\nb = 2.0x\n" run.log {a b}}
    } -result {{SIRET SPICE NUMBER} {run.log:2: b = 2.0x is not a number}}

    test spice-1.4 {a figure printed twice fails} -body {
        outcome {::siret::spice::values "a = 1.5\na = 1.6\n" run.log {a}}
    } -result {{SIRET SPICE REPEAT} {run.log:2: a printed twice}}

    test spice-1.5 {a table row of the wrong width fails with its line} -body {
        set path [case leakage_short_row.txt]
        string map [list $path FILE] [outcome {::siret::spice::table $path 4}]
    } -result {{SIRET SPICE TABLE} {FILE:2: expected 4 numbers, found "5.00000000e-02  9.0e-13 5.0e-02"}}

    test spice-1.6 {a garbled table value fails with its line} -body {
        set path [case leakage_garbled.txt]
        string map [list $path FILE] [outcome {::siret::spice::table $path 4}]
    } -result {{SIRET SPICE NUMBER} {FILE:2: "nan" is not a number}}

    test spice-1.7 {a missing table fails} -body {
        outcome {::siret::spice::table /nonexistent/leakage.txt 4}
    } -result {{SIRET SPICE MISSING} {/nonexistent/leakage.txt: no table was written}}

    test spice-1.8 {a corner the kit does not have fails} -body {
        outcome {::siret::spice::header nokit 27 1.2}
    } -result {{SIRET SPICE CORNER} {nokit: is not a corner of the kit's MOS models (tt, ss, ff, sf, fs)}}

    test spice-1.9 {a run that ngspice rejects fails} -body {
        set folder [file join $work broken]
        set result [outcome {::siret::spice::run $folder "* broken\nXM1 a b c d no_such_model\n.end"}]
        list [lindex $result 0] [string match "*run.log*" [lindex $result 1]]
    } -result {{SIRET SPICE RUN} 1}

    test spice-1.10 {an operating point found only after source stepping failed fails} -body {
        set folder [file join $work singular]
        set deck "* singular\nV1 a 0 1\nL1 a 0 1u\nR1 a b 1k\nR2 b 0 1k\n.control\nop\nlet x = v(b)\nprint x\n.endc\n.end"
        set result [outcome {::siret::spice::run $folder $deck}]
        list [lindex $result 0] [string match "*source stepping failed" [lindex $result 1]]
    } -result {{SIRET SPICE RUN} 1}

    # Runs of the search: a rejected deck, and a kept run
    test spice-2.1 {a deck that ngspice rejects stops the search and names its log} -body {
        variable work
        set folder [file join $work garbled]
        outcome {::siret::spice::run_all [list $folder "* garbled\nXbad 1 2 nosuchsubckt\n.end"] 1}
    } -match glob -result {{SIRET SPICE RUN} {*garbled/run.log*}}

    test spice-2.2 {a reused run is not run again, a changed deck is} -body {
        variable work
        set folder [file join $work reuse]
        set deck "* reuse\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nprint v(a)\n.endc\n.end"
        ::siret::spice::run_all [list $folder $deck] 1 1
        set first [file mtime [file join $folder run.log]]
        after 1100
        ::siret::spice::run_all [list $folder $deck] 1 1
        set kept [expr {[file mtime [file join $folder run.log]] == $first}]
        ::siret::spice::run_all [list $folder [string map {{V1 a 0 1} {V1 a 0 2}} $deck]] 1 1
        list $kept [expr {[file mtime [file join $folder run.log]] != $first}]
    } -result {1 1}

    # Wiring and ratios

    test coupling-1.1 {wiring is read by terminal in farads} -body {
        set table [::siret::coupling::wiring [case wiring_good.md]]
        lmap terminal {WWL WBL RWL RBL VDD ground} {format %.3g [expr {[dict get $table $terminal] * 1e15}]}
    } -result {0.05 0.2 0.1 0.05 1.5 0.1}

    test coupling-1.2 {wiring that does not add up to its total fails} -body {
        set path [case wiring_bad_total.md]
        string map [list $path FILE] [outcome {::siret::coupling::wiring $path}]
    } -result {{SIRET COUPLING TOTAL} {FILE: the couplings of sn add up to 2 fF, not the total 2.5 fF}}

    test coupling-1.3 {a garbled capacitance fails with its line} -body {
        set path [case wiring_garbled.md]
        string map [list $path FILE] [outcome {::siret::coupling::wiring $path}]
    } -result {{SIRET COUPLING NUMBER} {FILE:9: "0.o5" is not a capacitance in fF}}

    test coupling-1.4 {a coupling to a net that is no port fails} -body {
        set path [case wiring_unknown_net.md]
        string map [list $path FILE] [outcome {::siret::coupling::wiring $path}]
    } -result {{SIRET COUPLING NET} {FILE: SN couples to WBL7, which is no port of the cell}}

    test coupling-1.5 {a report without the SN table fails} -body {
        set path [case wiring_no_table.md]
        string map [list $path FILE] [outcome {::siret::coupling::wiring $path}]
    } -result {{SIRET COUPLING TABLE} {FILE: no "| sn to | fF |" table with a total line}}

    test coupling-1.6 {a net listed twice fails} -body {
        set path [case wiring_repeated.md]
        string map [list $path FILE] [outcome {::siret::coupling::wiring $path}]
    } -result {{SIRET COUPLING REPEAT} {FILE:6: sn couples to VDD twice}}

    test coupling-1.7 {a table ends at its first line that is no row} -body {
        set path [case wiring_rbl_no_total.md]
        string map [list $path FILE] [outcome {::siret::coupling::report_table $path RBL}]
    } -result {{SIRET COUPLING TABLE} {FILE: no "| RBL to | fF |" table with a total line}}

    test coupling-2.1 {ratios of a node written for the test} -body {
        lassign [::siret::coupling::ratios {A 1e-15 B 3e-15}] total shares
        list [format %.3g $total] [format %.4g [dict get $shares A]] [format %.4g [dict get $shares B]]
    } -result {4e-15 0.25 0.75}

    test coupling-2.2 {a negative capacitance fails} -body {
        outcome {::siret::coupling::ratios {A 1e-15 B -1e-16}}
    } -result {{SIRET COUPLING NEGATIVE} {B: capacitance -0.1 fF is negative}}

    # 2 fF besides WWL and a 50 mV step over 2.5 V: C_WWL = 2 fF x 0.05 / 2.45
    test coupling-2.3 {the large-signal C_WWL against a hand calculation} -body {
        set wires {WWL 0.0 WBL 0.2e-15 RWL 0.1e-15 RBL 0.1e-15 VDD 1.0e-15 ground 0.1e-15}
        set devices {WWL 0.03e-15 WBL 0.0 RWL 0.2e-15 RBL 0.1e-15 VDD 0.2e-15 ground 0.0}
        set table [::siret::coupling::combine $wires $devices 0.05 2.5 0]
        list [format %.6f [expr {[dict get $table capacitance WWL] * 1e15}]] \
            [format %.6f [expr {[dict get $table total] * 1e15}]] \
            [format %.6f [dict get $table ratios WWL]] [format %.4f [dict get $table ratios VDD]] \
            [format %.3f [expr {[dict get $table wwl_small] * 1e15}]] [format %.3f [dict get $table held]]
    } -result {0.040816 2.040816 0.020000 0.5880 0.030 0.050}

    test coupling-2.4 {a step outside the swing fails} -body {
        set wires {WWL 0 WBL 0 RWL 0 RBL 0 VDD 1e-15 ground 0}
        outcome {::siret::coupling::combine $wires $wires 2.6 2.5 0}
    } -result {{SIRET COUPLING STEP} {SN: stepped 2600 mV over a 2.5 V WWL return}}

    # A second simulation: SN floats on the same devices and wiring, and a
    # 20 mV step on WBL, RWL or RBL moves it by the ratio of that terminal.
    test coupling-3.1 {ratios of the table against steps of each terminal} -body {
        set table [::siret::coupling::table $sizes $report tt 85 1.2 1.2 [file join $work coupling]]
        set wires [::siret::coupling::wiring $report]
        set lines [list "* steps into a floating SN" [::siret::spice::header tt 85 1.2] \
            "Vdd vdd 0 {vdd}" "Vwwl wwl 0 {vdd}" \
            "Vwbl wbl 0 pwl(0 1.2 1n 1.2 1.1n 1.22)" \
            "Vrwl rwl 0 pwl(0 0 3n 0 3.1n 0.02)" \
            "Vrbl rbl 0 pwl(0 0 5n 0 5.1n 0.02)"]
        dict with sizes {
            lappend lines "XMW sn wwl wbl vdd $mw_model w=${mw_w_um}u l=${mw_l_um}u pre_layout=0" \
                "XMR rbl sn rwl vdd $mr_model w=${mr_w_um}u l=${mr_l_um}u pre_layout=0"
        }
        foreach {terminal node} {WWL wwl WBL wbl RWL rwl RBL rbl VDD vdd ground 0} {
            lappend lines "C$terminal sn $node [expr {max([dict get $wires $terminal], 1e-21)}]"
        }
        lappend lines ".ic v(sn)=1.2" ".control" "tran 10p 7n" \
            "meas tran s0 find v(sn) at=0.9n" "meas tran s1 find v(sn) at=2.9n" \
            "meas tran s2 find v(sn) at=4.9n" "meas tran s3 find v(sn) at=6.9n" \
            "let p_wbl = (s1 - s0) / 0.02" "let p_rwl = (s2 - s1) / 0.02" "let p_rbl = (s3 - s2) / 0.02" \
            "print p_wbl p_rwl p_rbl" ".endc" ".end"
        set folder [file join $work steps]
        set log [::siret::spice::run $folder [join $lines \n]]
        set steps [::siret::spice::values $log $folder {p_wbl p_rwl p_rbl}]
        set misses {}
        foreach {name terminal} {p_wbl WBL p_rwl RWL p_rbl RBL} {
            if {![near [dict get $steps $name] [dict get $table ratios $terminal] 0.1]} {
                lappend misses "$terminal [dict get $steps $name] against [dict get $table ratios $terminal]"
            }
        }
        set misses
    } -result {}

    # Leakage fit

    test leakage-1.1 {a dip is raised to keep a stored 0 monotonic} -body {
        ::siret::leakage::fit 0 {0.0 1e-12 0.1 1e-13 0.2 1e-12 0.3 1e-14} where
    } -result {{0.0 0.1 0.2 0.3} {-12.0 -12.0 -12.0 -14.0} 1}

    test leakage-1.2 {a dip is raised to keep a stored 1 monotonic} -body {
        ::siret::leakage::fit 1 {0.0 -1e-14 0.1 -1e-12 0.2 -1e-13 0.3 -1e-12} where
    } -result {{0.0 0.1 0.2 0.3} {-14.0 -12.0 -12.0 -12.0} 1}

    test leakage-1.3 {the table ends where a stored 0 stops leaking upwards} -body {
        lindex [::siret::leakage::fit 0 {0.0 1e-12 0.1 1e-13 0.2 -1e-14 0.3 -1e-12} where] 0
    } -result {0.0 0.1}

    test leakage-1.4 {a current that flows the wrong way everywhere fails} -body {
        outcome {::siret::leakage::fit 1 {0.0 1e-12 0.1 1e-13 0.2 1e-14} leakage.txt}
    } -result {{SIRET LEAKAGE SIGN} {leakage.txt: the current of a stored 1 flows the wrong way at almost every level}}

    test leakage-1.5 {the fit is exponential between its points} -body {
        set table [::siret::leakage::fit 0 {0.0 1e-12 0.1 1e-14} where]
        format %.4g [::siret::leakage::current $table 0.05]
    } -result 1e-13

    test leakage-1.6 {a sweep is read level by level} -body {
        set sweeps [::siret::leakage::read_sweep [case leakage_sweep_good.txt] 1.2]
        list [llength [dict get $sweeps 0]] [lindex [dict get $sweeps 1] end-1]
    } -result {66 1.50000000e+00}

    test leakage-1.7 {a sweep in the wrong order fails} -body {
        set path [case leakage_sweep_reversed.txt]
        string map [list $path FILE] [outcome {::siret::leakage::read_sweep $path 1.2}]
    } -result {{SIRET LEAKAGE LEVEL} {FILE:1: SN levels 1.50000000e+00 and 1.50000000e+00 where the sweep puts -0.10 V}}

    test leakage-1.8 {a sweep with a level missing fails} -body {
        set path [case leakage_sweep_skipped.txt]
        string map [list $path FILE] [outcome {::siret::leakage::read_sweep $path 1.2}]
    } -result {{SIRET LEAKAGE LEVEL} {FILE:13: SN levels 1.50000000e+00 and 1.50000000e+00 where the sweep puts 0.50 V}}

    # One point of the sweep against a direct operating point at ff and 85 C
    test leakage-2.1 {the fit against a direct operating point} -body {
        set sweeps [::siret::leakage::sweep $sizes ff 85 1.2 [file join $work leakage]]
        set fit [::siret::leakage::fit 0 [dict get $sweeps 0] where]
        set lines [list "* one point" [::siret::spice::header ff 85 1.2] ".option abstol=1e-16" \
            "Vdd vdd 0 {vdd}" "Vwwl wwl 0 {vdd}" "Vrwl rwl 0 0" "Vrbl rbl 0 0" "Vsn sn 0 0.5"]
        dict with sizes {
            lappend lines "XMW sn wwl vdd vdd $mw_model w=${mw_w_um}u l=${mw_l_um}u pre_layout=0" \
                "XMR rbl sn rwl vdd $mr_model w=${mr_w_um}u l=${mr_l_um}u pre_layout=0"
        }
        lappend lines ".control" "op" "let into = i(vsn)" "print into" ".endc" ".end"
        set folder [file join $work point]
        set into [dict get [::siret::spice::values [::siret::spice::run $folder [join $lines \n]] $folder into] into]
        list [expr {$into > 0}] [near [::siret::leakage::current $fit 0.5] $into 0.01]
    } -result {1 1}

    test leakage-2.2 {the sweep reaches 0.3 V above the supply} -body {
        set sweeps [::siret::leakage::sweep $sizes ff 85 1.2 [file join $work leakage]]
        set fit [::siret::leakage::fit 1 [dict get $sweeps 1] where]
        list [format %.2f [lindex $fit 0 end]] [expr {[::siret::leakage::current $fit 1.45] > 0}]
    } -result {1.50 1}

    # Leakage tables as the search reads them
    test leakage-3.1 {a leakage table with a short row stops the search} -body {
        outcome {::siret::leakage::read_columns [case search_leakage_short_row.txt] {l0s0 l0s1} 1.2}
    } -match glob -result {{SIRET SPICE TABLE} {*search_leakage_short_row.txt:2: expected 4 numbers*}}

    test leakage-3.2 {a leakage table at the wrong levels stops the search} -body {
        outcome {::siret::leakage::read_columns [case search_leakage_levels.txt] {l0s0} 1.2}
    } -match glob -result {{SIRET LEAKAGE LEVEL} {*search_leakage_levels.txt:2: SN level -2.000000e-02 where the sweep puts -0.05 V}}

    test leakage-3.3 {a missing leakage table stops the search} -body {
        lindex [outcome {::siret::leakage::read_columns [case nokit_leakage.txt] {l0s0} 1.2}] 0
    } -result {SIRET SPICE MISSING}

    # Retention

    # C = 2 fF and I = 1 pA x 10^(-V / 0.2 V): t(V) = C / I0 x 0.2 / ln 10 x (10^(V / 0.2) - 1)
    test retention-1.1 {hold time against a hand integration} -body {
        set fit [list [lmap index [lsearch -all [lrepeat 13 x] x] {expr {$index * 0.1}}] \
            [lmap index [lsearch -all [lrepeat 13 x] x] {expr {-12 - $index * 0.5}}]]
        set times [::siret::retention::hold_times $fit {0 2e-15 1.2 2e-15} 0.0 0]
        set level [::siret::retention::LevelAt $times 1e-3]
        set expected [expr {0.2 * log10(1 + 1e-3 * 1e-12 / 2e-15 * log(10) / 0.2)}]
        near $level $expected 0.005
    } -result 1

    # Reads: RBL = 1.2 - V at 5 ns, so the 1/0 difference is V1 - V0. A level
    # that moves leaks 1 pA x 10^(-d / 0.5 V) at a distance d from where it
    # starts its travel (0 V or 1.5 V), into 2 fF, so reaching a distance D
    # takes 2 fF / 1 pA x 0.5 / ln 10 x (10^(D / 0.5) - 10^(d0 / 0.5)).
    proc travel {from to} {
        expr {2e-15 / 1e-12 * 0.5 / log(10) * (10 ** ($to / 0.5) - 10 ** ($from / 0.5))}
    }
    proc crossing {rising falling} {
        set still {{0.0 1.5} {-30.0 -30.0}}
        set levels [lmap index [lsearch -all [lrepeat 16 x] x] {expr {$index * 0.1}}]
        set up [list $levels [lmap level $levels {expr {-12 - 2 * $level}}]]
        set down [list $levels [lmap level $levels {expr {-12 - 2 * (1.5 - $level)}}]]
        set fits [dict create 0 [expr {$rising ? $up : $still}] 1 [expr {$falling ? $down : $still}]]
        ::siret::retention::predict $fits {0 2e-15 1.2 2e-15} {0 0.0 1 1.2} {0.0 1.2 1.5 -0.3}
    }

    test retention-1.2 {a rising 0 fails 0.1 V short of the 1} -body {
        near [crossing 1 0] [travel 0.0 1.1] 0.01
    } -result 1

    test retention-1.3 {a falling 1 fails 0.1 V short of the 0} -body {
        near [crossing 0 1] [travel 0.3 1.4] 0.01
    } -result 1

    test retention-1.4 {both moving fail sooner than either} -body {
        expr {[crossing 1 1] < min([crossing 1 0], [crossing 0 1])}
    } -result 1

    test retention-1.5 {a cell that never fails within 10 s says so} -body {
        crossing 0 0
    } -result -1

    test retention-1.6 {the read wiring is the total of the RBL table} -body {
        format %.3g [::siret::retention::rbl_wiring [case wiring_good.md]]
    } -result 5.5e-16

    test retention-1.7 {a report without the RBL table fails} -body {
        set path [case wiring_bad_total.md]
        set text [string map [list "| RBL to | fF |" "| WBL to | fF |"] [::siret::spice::slurp $path report]]
        set other [file join $work no_rbl.md]
        file mkdir $work
        set channel [open $other w]
        puts $channel $text
        close $channel
        string map [list $other FILE] [outcome {::siret::retention::rbl_wiring $other}]
    } -result {{SIRET COUPLING TABLE} {FILE: no "| RBL to | fF |" table with a total line}}

    # Prediction

    test predict-1.1 {the worst corner is the shortest retention, in either order} -body {
        list [dict get [::siret::predict::worst {{corner a retention 2e-5} {corner b retention 1e-5}}] corner] \
            [dict get [::siret::predict::worst {{corner b retention 1e-5} {corner a retention 2e-5}}] corner] \
            [dict get [::siret::predict::worst {{corner a retention -1} {corner b retention 3e-5}}] corner]
    } -result {b b b}

    test predict-1.2 {predictions are read by corner and temperature} -body {
        ::siret::predict::read_predictions [case predicted_good.txt]
    } -result {{tt 85.0} 120 {ff 85.0} 80 {ss 85.0} -1}

    test predict-1.3 {a garbled prediction fails with its line} -body {
        set path [case predicted_garbled.txt]
        string map [list $path FILE] [outcome {::siret::predict::read_predictions $path}]
    } -result {{SIRET PREDICT SYNTAX} {FILE:3: expected "CORNER TEMPERATURE RETENTION_US", found "ff eighty-five 80"}}

    test predict-1.4 {a second prediction at the same corner fails} -body {
        set path [case predicted_repeated.txt]
        string map [list $path FILE] [outcome {::siret::predict::read_predictions $path}]
    } -result {{SIRET PREDICT REPEAT} {FILE:3: a second prediction at tt and 85 C}}

    # pred-ratio as signoff runs it, on a log and a table written for the test
    proc ratio {corner log {temperature 85}} {
        variable tclsh
        variable siret
        variable work
        set folder [file join $work signoff_dir]
        file delete -force $folder
        file mkdir $folder
        file copy [case $log] [file join $folder run.log]
        set status [catch {
            exec env SIGNOFF_CORNER=$corner SIGNOFF_TEMP=$temperature SIGNOFF_DIR=$folder \
                $tclsh [file join $siret siret.tcl] pred-ratio [case predicted_good.txt] 2>@1
        } output]
        variable cases
        set output [string trim [string map [list "child process exited abnormally" ""] $output]]
        list $status [string map [list $cases/ CASES/ $folder DIR] $output]
    }

    test predict-2.1 {pred_ratio of a known pair} -body {
        ratio ff retention_log_good.txt
    } -result {0 {pred_ratio = 0.8000}}

    test predict-2.2 {a corner without a prediction fails} -body {
        ratio sf retention_log_good.txt
    } -result {1 {CASES/predicted_good.txt: no prediction at sf and 85 C}}

    test predict-2.3 {a garbled retention log fails} -body {
        ratio tt retention_log_garbled.txt
    } -result {1 {DIR/run.log:1: t_ret_us = 1.0e+02x is not a number}}

    test predict-2.4 {a log without the retention fails} -body {
        ratio tt retention_log_missing.txt
    } -result {1 {DIR/run.log: no value of t_ret_us}}

    test predict-2.5 {a prediction over 10 s gives no ratio} -body {
        ratio ss retention_log_good.txt
    } -result {1 {CASES/predicted_good.txt: the predicted retention at ss is over 10 s, so no ratio}}

    test predict-2.6 {a retention bounded by a failed first read gives no ratio} -body {
        ratio ff retention_log_first_read.txt
    } -result {1 {DIR/run.log: the cell failed the first read, so its retention is no figure to compare}}

    test predict-2.7 {a garbled temperature fails} -body {
        ratio ff retention_log_good.txt 85C
    } -result {1 {pred-ratio: SIGNOFF_TEMP 85C is not a temperature in C}}

    # The predicted table and the minimum length of MW

    proc written {length minimum} {
        variable work
        variable sizes
        set table {level 0 capacitance {WWL 1e-16 WBL 1e-16 RWL 1e-16 RBL 1e-16 VDD 1e-15 ground 1e-16}
            total 1.5e-15 ratios {WWL 0.0667 WBL 0.0667 RWL 0.0667 RBL 0.0667 VDD 0.6667 ground 0.0667}
            wwl_small 5e-17 swing 2.5 disturb 0.05 held 0.05}
        set result [dict create corner ff temperature 85 tables [dict create 0 $table 1 $table] \
            held {0 0.1 1 1.1} leakage {0 2e-14 1 3e-14} retention 8e-5]
        set folder [file join $work table]
        ::siret::predict::write_table test [dict replace $sizes mw_l_um $length] [list $result] $minimum $folder
        set channel [open [file join $folder core.md] r]
        set text [read $channel]
        close $channel
        lindex [split [string trim $text] \n] end
    }

    test predict-3.1 {the table says when MW is already at its minimum length} -body {
        written 0.40 {0.40 8e-5}
    } -result {MW is at the kit's minimum length of 0.40 um, so the retention with MW at its minimum is the one above.}

    test predict-3.2 {the table gives the retention with MW at its minimum length} -body {
        written 0.60 {0.40 2e-5}
    } -result {With MW at the kit's minimum length of 0.40 um the shortest retention would be 20 us.}

    test predict-3.4 {a table whose every retention is over 10 s says so} -body {
        variable work
        variable sizes
        set table {level 0 capacitance {WWL 1e-16 WBL 1e-16 RWL 1e-16 RBL 1e-16 VDD 1e-15 ground 1e-16}
            total 1.5e-15 ratios {WWL 0.0667 WBL 0.0667 RWL 0.0667 RBL 0.0667 VDD 0.6667 ground 0.0667}
            wwl_small 5e-17 swing 2.5 disturb 0.05 held 0.05}
        set result [dict create corner ff temperature 85 tables [dict create 0 $table 1 $table] \
            held {0 0.1 1 1.1} leakage {0 2e-14 1 3e-14} retention -1]
        set folder [file join $work long]
        ::siret::predict::write_table test $sizes [list $result] {0.40 -1} $folder
        set channel [open [file join $folder core.md] r]
        set lines [split [string trim [read $channel]] \n]
        close $channel
        lrange $lines end-1 end
    } -result {{Retention is over 10 s at every corner.} {MW is at the kit's minimum length of 0.40 um, so the retention with MW at its minimum is the one above.}}

    test predict-3.3 {the kit's minimum length of the thick-oxide PMOS} -body {
        ::siret::predict::kit_min_length
    } -result 0.4

    # Invariants on every table, at every corner and temperature, as printed

    # core.md of the predictions
    proc printed {} {
        variable sizes
        variable work
        set results {}
        dict for {corner byTemperature} [predictions] {
            lappend results {*}[dict values $byTemperature]
        }
        set folder [file join $work printed]
        ::siret::predict::write_table gc2t_85c $sizes $results [list [dict get $sizes mw_l_um] -1] $folder
        file join $folder core.md
    }

    test invariant-1.1 {the printed ratios sum to 1} -body {
        set file [printed]
        string map [list $file FILE] [lsearch -all -inline [::siret::predict::check_table $file] "*ratios sum*"]
    } -result {}

    test invariant-1.2 {the printed WWL step is the printed swing times P_WWL} -body {
        set file [printed]
        string map [list $file FILE] [lsearch -all -inline [::siret::predict::check_table $file] "*WWL step*"]
    } -result {}

    test invariant-1.3 {retention falls as temperature rises, at every corner} -body {
        set misses {}
        dict for {corner byTemperature} [predictions] {
            set times [lmap temperature {27 55 85} {dict get $byTemperature $temperature retention}]
            lassign $times cold warm hot
            if {$hot < 0 || !($warm < 0 || $hot < $warm) || !($cold < 0 || ($warm >= 0 && $warm < $cold))} {
                lappend misses "$corner $times"
            }
        }
        set misses
    } -result {}

    # A second simulation of the WWL step at tt and 85 C: the kit devices on
    # their own terminals with the SN wiring of each, a write through MW from
    # the opposite level, then the WWL return with the core's edge
    variable standIn {}
    proc stand_in {} {
        variable standIn
        variable sizes
        variable report
        variable work
        if {$standIn ne {}} {
            return $standIn
        }
        set supply 1.2
        set on [dict get $sizes vwwl_on_v]
        set hold [dict get $sizes vwwl_hold_v]
        set wires [::siret::coupling::wiring $report]
        foreach stored {0 1} level [list 0 $supply] {
            set lines [list "* WWL step of a written $stored" [::siret::spice::header tt 85 $supply] \
                "Vdd vdd 0 {vdd}" \
                "Vwwl wwl 0 pwl(0 $hold 1n $hold 1.25n $on 7n $on 8.25n $hold)" \
                "Vwbl wbl 0 $level" "Vrwl rwl 0 0" "Vrbl rbl 0 0"]
            dict with sizes {
                lappend lines "XMW sn wwl wbl vdd $mw_model w=${mw_w_um}u l=${mw_l_um}u pre_layout=0" \
                    "XMR rbl sn rwl vdd $mr_model w=${mr_w_um}u l=${mr_l_um}u pre_layout=0"
            }
            foreach {terminal node} {WWL wwl WBL wbl RWL rwl RBL rbl VDD vdd ground 0} {
                lappend lines "C$terminal sn $node [format %.6g [expr {max([dict get $wires $terminal], 1e-21)}]]"
            }
            lappend lines ".ic v(sn)=[expr {$supply - $level}]" ".control" "tran 5p 12n 0 20p" \
                "meas tran sn_before find v(sn) at=6.9n" "meas tran sn_after find v(sn) at=11.25n" \
                "let step = sn_after - sn_before" "print sn_before step" ".endc" ".end"
            set folder [file join $work stand_in$stored]
            set log [::siret::spice::run $folder [join $lines \n]]
            set found [::siret::spice::values $log [file join $folder run.log] {sn_before step}]

            # A level MW did not write would make the step meaningless
            if {abs([dict get $found sn_before] - $level) > 0.01} {
                error "the stand-in held [dict get $found sn_before] V before the return, not the written $level V"
            }
            dict set standIn $stored [dict get $found step]
        }
        return $standIn
    }

    # Levels whose core step is off the stand-in's by more than 10%
    proc step_misses {core simulated} {
        set misses {}
        dict for {stored step} $simulated {
            if {![near [dict get $core $stored] $step 0.1]} {
                lappend misses [format "stored %s: the core steps %.2f mV, the stand-in %.2f mV" \
                    $stored [expr {[dict get $core $stored] * 1e3}] [expr {$step * 1e3}]]
            }
        }
        return $misses
    }

    test invariant-1.4 {the core's WWL step against the stand-in at tt and 85 C} -body {
        set core [dict map {stored table} [dict get [predictions] tt 85 tables] {dict get $table step}]
        step_misses $core [stand_in]
    } -result {}

    test invariant-1.5 {a core step twice the stand-in's is a miss at each level} -body {
        set doubled [dict map {stored step} [stand_in] {expr {2 * $step}}]
        llength [step_misses $doubled [stand_in]]
    } -result 2

    test invariant-1.6 {a step just past 10% of the stand-in's is a miss, one just inside is not} -body {
        step_misses {0 0.05502 1 0.04502} {0 0.05 1 0.05}
    } -result {{stored 0: the core steps 55.02 mV, the stand-in 50.00 mV}}

    # The printed table read back

    proc checked {name} {
        set path [case $name]
        string map [list $path FILE] [outcome {::siret::predict::check_table $path}]
    }

    test table-1.1 {ratios summing to just over their rounding are a miss} -body {
        checked core_table_ratios_over.md
    } -result {ok {{FILE:10: the P_ ratios sum to 1.0004, more than 0.0003 from 1}}}

    test table-1.2 {ratios summing to the edge of their rounding hold} -body {
        checked core_table_ratios_under.md
    } -result {ok {}}

    test table-1.3 {a step just over the rounding of swing times P_WWL is a miss} -body {
        checked core_table_step_over.md
    } -result {ok {{FILE:10: the WWL step is 47.1 mV, not 2.400 V x 0.0197 = 47.2800 mV within 0.179875 mV}}}

    test table-1.4 {a step just under the rounding of swing times P_WWL holds} -body {
        checked core_table_step_under.md
    } -result {ok {}}

    test table-1.5 {a garbled cell fails with its line} -body {
        checked core_table_garbled.md
    } -result {{SIRET PREDICT NUMBER} {FILE:10: "0.O550" under "P_RBL" is not a number}}

    test table-1.6 {a row short of a cell fails with its line} -body {
        checked core_table_short_row.md
    } -result {{SIRET PREDICT CELLS} {FILE:10: expected 15 cells, found 14}}

    test table-1.7 {a line inside the table that is no row fails} -body {
        checked core_table_stray_line.md
    } -result {{SIRET PREDICT CELLS} {FILE:10: expected a row of the storage-node table, found "Rows below are at 85 C."}}

    test table-1.8 {a table without rows fails} -body {
        checked core_table_empty.md
    } -result {{SIRET PREDICT EMPTY} {FILE:8: the storage-node table has no rows under its header}}

    test table-1.9 {a table printed without the swing fails} -body {
        checked core_table_no_swing.md
    } -result {{SIRET PREDICT COLUMN} {FILE:7: the storage-node table has no "WWL swing (V)" column}}

    test table-1.10 {a heading without the header of the table fails} -body {
        checked core_table_no_header.md
    } -result {{SIRET PREDICT TABLE} {FILE:7: expected the header of the storage-node table, found "The table was not printed."}}

    test table-1.11 {a header without its rule fails} -body {
        checked core_table_no_rule.md
    } -result {{SIRET PREDICT TABLE} {FILE:8: expected the rule under the header of 15 columns, found "| tt | 85 | 0 | 2.500 | 0.0200 | 0.0550 | 0.0700 | 0.0550 | 0.7500 | 0.0500 | 0.0300 | 0.0500 | 2.400 | 48.0 | 0.180 |"}}

    test table-1.12 {a file without the storage-node table fails} -body {
        checked core_table_no_table.md
    } -result {{SIRET PREDICT TABLE} {FILE: no "## Storage node" table}}

    test table-1.13 {a missing file fails} -body {
        outcome {::siret::predict::check_table /nonexistent/core.md}
    } -result {{SIRET PREDICT MISSING} {/nonexistent/core.md: cannot read the core table}}

    test table-1.14 {write_table prints the swing before the step} -body {
        written 0.40 {0.40 8e-5}
        set channel [open [file join $work table core.md] r]
        set lines [split [read $channel] \n]
        close $channel
        lmap pattern {"| Corner | Temperature (C) | Stored |*" "| ff | 85 | 0 |*"} {
            lrange [split [lsearch -inline $lines $pattern] |] end-3 end-1
        }
    } -result {{{ WWL swing (V) } { WWL step (mV) } { Held (V) }} {{ 2.500 } { 50.0 } { 0.100 }}}

    cleanupTests
}
namespace delete ::coreTest
