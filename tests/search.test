# Tests for the sizing search: margins, worst picks, order, parsing and its failures

package require tcltest 2.5

namespace eval ::searchTest {
    namespace import ::tcltest::*

    variable tests [file dirname [file normalize [info script]]]
    variable root [file dirname $tests]
    variable cases [file join $tests cases]
    variable tclsh [info nameofexecutable]
    variable work [file join $root build test search]

    set ::auto_path [linsert $::auto_path 0 [file join $root siret]]
    package require siret::search 0.1
    package require siret::xschem 0.1

    variable limits {retention 10 write 2 read 5 disturb 150}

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

    proc reaches {row figures} {
        variable limits
        lmap figure $figures {expr {[::siret::search::reach $row $figure [dict get $limits $row]] >= 1}}
    }

    proc meet {row figures} {
        variable limits
        lmap figure $figures {::siret::search::meets $row $figure [dict get $limits $row]}
    }

    # Margins: 1.5x retention, 1.3x write and read, 0.8x disturb
    test search-1.1 {retention reaches its margin at 15 us of a 10 us row, not just below} -body {
        reaches retention {15.01 14.99}
    } -result {1 0}

    test search-1.2 {write reaches its margin at 2/1.3 ns, not just above} -body {
        reaches write {1.538 1.539}
    } -result {1 0}

    test search-1.3 {read reaches its margin at 5/1.3 ns, not just above} -body {
        reaches read {3.846 3.847}
    } -result {1 0}

    test search-1.4 {disturb reaches its margin at 120 mV of a 150 mV row, not just above} -body {
        reaches disturb {119.99 120.01}
    } -result {1 0}

    test search-1.5 {a write or read that never happens reaches nothing; a retention over 10 s reaches} -body {
        list {*}[reaches write {Inf -1}] {*}[reaches retention {Inf}]
    } -result {0 0 1}

    test search-1.6 {the limits themselves, without margin, on both sides} -body {
        list [meet retention {10 9.99}] [meet write {2 2.01}] [meet read {5 5.01}] [meet disturb {150 150.1}]
    } -result {{1 0} {1 0} {1 0} {1 0}}

    test search-1.7 {a missing figure meets no row} -body {
        list [meet retention {{}}] [meet write {Inf}]
    } -result {0 0}

    # Worst picks, in both orders
    test search-2.1 {the least reach and its row, in either order} -body {
        list [::siret::search::least {write 2.0 disturb 1.2}] [::siret::search::least {disturb 1.2 write 2.0}]
    } -result {{disturb 1.2} {disturb 1.2}}

    test search-2.2 {the worst corner is the shortest retention and the largest write, in either order} -body {
        set a [::siret::search::worst {retention {ff 70.0 tt 400.0} write {{ss -40} 0.6 {ss 85} 0.5}}]
        set b [::siret::search::worst {retention {tt 400.0 ff 70.0} write {{ss 85} 0.5 {ss -40} 0.6}}]
        list $a $b
    } -result {{retention {ff 70.0} write {{ss -40} 0.6}} {retention {ff 70.0} write {{ss -40} 0.6}}}

    test search-2.3 {the worst sample is the shortest retention and the largest disturb, in either order} -body {
        set a [::siret::search::worst_sample {retention {A {3 200.0} B {9 150.0}} disturb {A {4 50.0} B {7 55.0}}}]
        set b [::siret::search::worst_sample {retention {B {9 150.0} A {3 200.0}} disturb {B {7 55.0} A {4 50.0}}}]
        list $a $b
    } -result {{retention {B 9 150.0} disturb {B 7 55.0}} {retention {B 9 150.0} disturb {B 7 55.0}}}

    test search-2.4 {the smaller area comes first, in either order} -body {
        set small {index 5 area 230.0 least 1.2}
        set large {index 1 area 240.0 least 3.0}
        list [lmap c [::siret::search::order [list $small $large]] {dict get $c index}] \
            [lmap c [::siret::search::order [list $large $small]] {dict get $c index}]
    } -result {{5 1} {5 1}}

    test search-2.5 {of equal areas the larger least reach comes first, in either order} -body {
        set low {index 1 area 234.0 least 1.5}
        set high {index 7 area 234.0 least 2.1}
        list [lmap c [::siret::search::order [list $low $high]] {dict get $c index}] \
            [lmap c [::siret::search::order [list $high $low]] {dict get $c index}]
    } -result {{7 1} {7 1}}

    test search-2.6 {reaches equal to 0.1% fall back on the grid order} -body {
        set first {index 2 area 234.0 least 2.0001}
        set second {index 9 area 234.0 least 2.0002}
        lmap c [::siret::search::order [list $second $first]] {dict get $c index}
    } -result {2 9}

    # The walk, with completions that a table gives
    proc walked {candidates outcomes {tries 12} {areaTries 3}} {
        set complete [list apply {{outcomes candidate number} {
            dict merge $candidate [dict get $outcomes [dict get $candidate index]]
        }} $outcomes]
        lassign [::siret::search::walk $candidates $complete $tries $areaTries] chosen tried untried reached
        list [dict get $chosen index] $tried $untried $reached
    }

    proc point {index area least {meets 1}} {
        dict create index $index area $area least $least meets $meets
    }

    test search-2.7 {a candidate that misses with its samples is passed over for the next one} -body {
        walked [list [point 1 230.0 2.0] [point 2 230.0 1.5]] \
            {1 {meets_all 0 overall 1.8} 2 {meets_all 1 overall 1.2}}
    } -result {2 2 0 1}

    test search-2.8 {at most three tries at one area, then the next area} -body {
        walked [list [point 1 230.0 2.0] [point 2 230.0 1.9] [point 3 230.0 1.8] [point 4 230.0 1.7] \
            [point 5 240.0 1.6]] \
            {1 {meets_all 1 overall 0.9} 2 {meets_all 1 overall 0.8} 3 {meets_all 1 overall 0.7}
             4 {meets_all 1 overall 1.5} 5 {meets_all 1 overall 1.1}}
    } -result {5 4 1 1}

    test search-2.9 {where none reaches, the largest overall reach of those that meet, in either order} -body {
        set outcomes {1 {meets_all 1 overall 0.7} 2 {meets_all 1 overall 0.9} 3 {meets_all 0 overall 0.95}}
        list [walked [list [point 1 230.0 2.0] [point 2 230.0 1.9] [point 3 240.0 1.8]] $outcomes] \
            [walked [list [point 2 230.0 1.9] [point 1 230.0 2.0] [point 3 240.0 1.8]] $outcomes]
    } -result {{2 3 0 0} {2 3 0 0}}

    test search-2.10 {where none meets with its samples, the largest overall reach is kept and marked} -body {
        walked [list [point 1 230.0 2.0] [point 2 240.0 1.9]] {1 {meets_all 0 overall 0.5} 2 {meets_all 0 overall 0.6}}
    } -result {2 2 0 0}

    test search-2.11 {the tries stop at the cap, and the rest are counted as untried} -body {
        walked [list [point 1 230.0 2.0] [point 2 240.0 1.9] [point 3 250.0 1.8]] \
            {1 {meets_all 1 overall 0.5} 2 {meets_all 1 overall 0.6} 3 {meets_all 1 overall 1.6}} 2
    } -result {2 2 1 0}

    test search-2.12 {with no point that meets every row, the largest nominal reaches are completed} -body {
        walked [list [point 1 260.0 0.4 0] [point 2 230.0 0.8 0] [point 3 230.0 0.6 0]] \
            {1 {meets_all 0 overall 0.4} 2 {meets_all 0 overall 0.7} 3 {meets_all 0 overall 0.6}} 2
    } -result {2 2 0 0}

    # Coupling carried from the step deck to a point, against a hand calculation
    test search-3.1 {the large-signal C_WWL of the deck gives the point's step} -body {
        # deck: 2.0 fF of load plus 0.1 fF of MW, a 50 mV step over 2.4 V gives
        # C_WWL = 2.1 * 0.05 / 2.35 = 0.044681 fF; the point's 1.7 fF of other
        # capacitance then steps 2.4 * 0.044681 / (0.044681 + 1.7) = 61.46 mV
        set wires {WWL 1e-17 WBL 1e-16 RWL 1e-16 RBL 1e-16 VDD 1e-15 ground 1e-16}
        set mw {WWL 2e-17 WBL 5e-17 VDD 5e-17}
        set mr {VDD 1e-16 RWL 5e-17 RBL 5e-17}
        set table [::siret::search::Coupling $wires $mw $mr 2e-15 0.05 2.4 0]
        format %.2f [expr {[dict get $table disturb] * 1e3}]
    } -result 61.46

    test search-3.2 {a step outside the swing stops the search} -body {
        lindex [outcome {::siret::search::Coupling {WWL 0 WBL 0 RWL 0 RBL 0 VDD 1e-15 ground 0} \
            {WWL 0 WBL 0 VDD 0} {VDD 0 RWL 0 RBL 0} 1e-15 -0.01 2.4 0}] 0
    } -result {SIRET SEARCH STEP}

    test search-3.3 {interpolation inside its points and nothing outside} -body {
        list [::siret::search::Between {0.0 1.0 0.1 2.0} 0.05] [::siret::search::Between {0.0 1.0 0.1 2.0} 0.15] \
            [::siret::search::Between {0.0 1.0 0.1 2.0} -0.01]
    } -result {1.5 {} {}}

    # Limits file
    test search-4.1 {the four limits of the 85 C specification} -body {
        variable root
        ::siret::search::limits [file join $root signoff gc2t_85c.limits.toml]
    } -result {area 256 retention 10 write 2 read 5 disturb 150}

    test search-4.2 {a missing limits file stops the search} -body {
        lindex [outcome {::siret::search::limits [case nokit.limits.toml]}] 0
    } -result {SIRET SPICE MISSING}

    test search-4.3 {a limits file without the disturb row stops the search} -body {
        outcome {::siret::search::limits [case search_limits_no_disturb.toml]}
    } -match glob -result {{SIRET SEARCH LIMITS} {*search_limits_no_disturb.toml: no row disturb}}

    test search-4.4 {a limit that is no number names its line} -body {
        outcome {::siret::search::limits [case search_limits_garbled.toml]}
    } -match glob -result {{SIRET SEARCH LIMITS} {*search_limits_garbled.toml:10: max 2ns is not a number}}

    # ngspice output
    test search-5.1 {a step missing from the log stops the search} -body {
        outcome {::siret::search::ParseSteps "d_s0k0s0 = 5.0e-02\n" run.log {d_s0k0s0 d_s0k0s1}}
    } -result {{SIRET SPICE MISSING} {run.log: no value of d_s0k0s1}}

    test search-5.2 {a garbled write time stops the search with its line} -body {
        outcome {::siret::search::ParseWrites "x_t0k0c0d0 = 4.1e-10\nx_t0k0c0d1 = nan\n" run.log {x_t0k0c0d0 x_t0k0c0d1}}
    } -result {{SIRET SPICE NUMBER} {run.log:2: x_t0k0c0d1 = nan is not a number}}

    test search-5.3 {a write that never gets there stays -1} -body {
        # the time runs from WWL's 50% point at 0.225 ns
        set table [::siret::search::ParseWrites "x_t0k0c0d0 = -1.000000e+00\nx_t0k0c0d1 = 5.225e-10\n" run.log {x_t0k0c0d0 x_t0k0c0d1}]
        list [dict get $table {0 0 0 0}] [format %.4g [dict get $table {0 0 0 1}]]
    } -result {-1.000000e+00 2.975e-10}

    test search-5.4 {a leakage table with a short row stops the search} -body {
        outcome {::siret::leakage::read_columns [case search_leakage_short_row.txt] {l0s0 l0s1} 1.2}
    } -match glob -result {{SIRET SPICE TABLE} {*search_leakage_short_row.txt:2: expected 4 numbers*}}

    test search-5.5 {a leakage table at the wrong levels stops the search} -body {
        outcome {::siret::leakage::read_columns [case search_leakage_levels.txt] {l0s0} 1.2}
    } -match glob -result {{SIRET LEAKAGE LEVEL} {*search_leakage_levels.txt:2: SN level -2.000000e-02 where the sweep puts -0.05 V}}

    test search-5.6 {a missing leakage table stops the search} -body {
        lindex [outcome {::siret::leakage::read_columns [case nokit_leakage.txt] {l0s0} 1.2}] 0
    } -result {SIRET SPICE MISSING}

    test search-5.7 {a deck that ngspice rejects stops the search and names its log} -body {
        variable work
        set folder [file join $work garbled]
        outcome {::siret::spice::run_all [list $folder "* garbled\nXbad 1 2 nosuchsubckt\n.end"] 1}
    } -match glob -result {{SIRET SPICE RUN} {*garbled/run.log*}}

    test search-5.8 {a reused run is not run again, a changed deck is} -body {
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

    # Area from the layout generator
    test search-6.1 {a grid point that the generator refuses stops the search with its message} -body {
        variable work
        variable root
        set grid [dict create mw_w_um {0.30} mw_l_um {0.40} mr_w_um {0.30} mr_l_um {0.05} vwwl_on_v {-1.2}]
        outcome {::siret::search::areas $grid [file join $root sizes gc2t_85c.tcl] [file join $work refused]}
    } -match glob -result {{SIRET SEARCH AREA} {*the layout generator refused the grid*mr_l_um*}}

    test search-6.2 {the area of the committed sizes is the drawn 234.06 um2} -body {
        variable work
        variable root
        set grid [dict create mw_w_um {0.30} mw_l_um {0.40} mr_w_um {0.30} mr_l_um {0.30} vwwl_on_v {-1.2}]
        ::siret::search::areas $grid [file join $root sizes gc2t_85c.tcl] [file join $work area]
    } -result {bits 64 areas {{0.30 0.40 0.30 0.30} 234.0648}}

    test search-6.6 {generator output without the bits of the array stops the search} -body {
        outcome {::siret::search::ParseAreas "0.30 0.40 0.30 0.30 1.24 2.64 234.0648" grid.txt {{0.30 0.40 0.30 0.30}}}
    } -result {{SIRET SEARCH AREA} {area.py output line 1: expected the bits of the array, got "0.30 0.40 0.30 0.30 1.24 2.64 234.0648"}}

    test search-6.7 {a garbled area line stops the search with its line} -body {
        outcome {::siret::search::ParseAreas "bits 64\n0.30 0.40 0.30 0.30 1.24 2.64 big" grid.txt {{0.30 0.40 0.30 0.30}}}
    } -result {{SIRET SEARCH AREA} {area.py output line 2: expected 4 sizes, 2 pitches and an area, got "0.30 0.40 0.30 0.30 1.24 2.64 big"}}

    test search-6.3 {an unknown option of the size command stops it before any run} -body {
        variable root
        variable tclsh
        list [catch {exec $tclsh [file join $root siret siret.tcl] size [file join $root targets gc2t_85c.target] \
            -grid small} message] $message
    } -result {1 {size: expected -sizes FILE or -design NAME, got "-grid"}}

    test search-6.4 {a garbled SIRET_JOBS stops the size command before any run} -body {
        variable root
        variable tclsh
        list [catch {exec env SIRET_JOBS=four $tclsh [file join $root siret siret.tcl] size \
            [file join $root targets gc2t_85c.target]} message] $message
    } -result {1 {size: SIRET_JOBS "four" is not a count of runs}}

    test search-6.5 {a grid whose shortest MW is not the kit's minimum stops the search before any run} -body {
        variable root
        variable work
        set grid [dict create mw_w_um {0.30} mw_l_um {0.52} mr_w_um {0.30} mr_l_um {0.30} vwwl_on_v {-1.2}]
        outcome {::siret::search::run {supply 1.2 temperature 85 retention_us 10 bitline_cells 16 cell 2T} \
            {area 256 retention 10 write 2 read 5 disturb 150} [file join $root doc reports gc2t_85c_sn.md] \
            [file join $root sizes gc2t_85c.tcl] [file join $root benches gc2t_85c_bit_write.sp] gc2t_85c_bit \
            [file join $work short] [file join $work short decks] 1 $grid}
    } -result {{SIRET SEARCH GRID} {0.52: the grid's shortest MW length is not the kit's minimum}}

    # A target that asks for 100 us, on the layout and specification of gc2t_85c
    # Nominal worst figure of ROW in a predicted.md, in its unit
    proc nominal {file row} {
        set text [::siret::spice::slurp $file table]
        if {![regexp -line "^\\| $row \\| \[^|\]+ \\| \[^|\]+ \\| (\[0-9.e+-\]+) \[a-z\]+ \\|" $text -> figure]} {
            error "$file: no nominal worst figure of $row"
        }
        return $figure
    }

    test search-7.1 {a 100 us target chooses a longer MW than the 10 us one, with 1.5x of 100 us nominally} -body {
        variable root
        variable tclsh
        variable work
        set sizes [file join $work retention_100.tcl]
        exec $tclsh [file join $root siret siret.tcl] size [case target_retention_100.target] \
            -design gc2t_85c -sizes $sizes 2>@1
        set chosen [::siret::xschem::sizes $sizes]
        set committed [::siret::xschem::sizes [file join $root sizes gc2t_85c.tcl]]
        set retention [nominal [file join $root build target_retention_100 predicted.md] retention]
        list [expr {[dict get $chosen mw_l_um] > [dict get $committed mw_l_um]}] [expr {$retention >= 150}]
    } -result {1 1}

    # Worst picks of the figures, the samples and the confirmation, in both orders
    test search-8.1 {the disturb of a point is the larger of its two stored levels, in either order} -body {
        list [::siret::search::Disturb {0 {disturb 0.050} 1 {disturb 0.030}}] \
            [::siret::search::Disturb {0 {disturb 0.030} 1 {disturb 0.050}}]
    } -result {0.05 0.05}

    test search-8.2 {the write of a point is the slower of 0 and 1, in either order, and never where either never is} -body {
        list [::siret::search::Slower 4e-10 6e-10] [::siret::search::Slower 6e-10 4e-10] \
            [::siret::search::Slower -1 4e-10] [::siret::search::Slower 4e-10 -1]
    } -result {6e-10 6e-10 Inf Inf}

    test search-8.3 {the worst sample is the shortest retention and the largest read, write and disturb, in either order} -body {
        set results {}
        foreach row {retention read write disturb} {
            lappend results [::siret::search::WorstOf $row {1 10.0 2 20.0}] [::siret::search::WorstOf $row {2 20.0 1 10.0}]
        }
        set results
    } -result {{1 10.0} {1 10.0} {2 20.0} {2 20.0} {2 20.0} {2 20.0} {2 20.0} {2 20.0}}

    test search-8.4 {the confirmation keeps the larger transient of a row, in either order} -body {
        set a [::siret::search::KeepLarger [::siret::search::KeepLarger {} write A 0.60] write B 0.70]
        set b [::siret::search::KeepLarger [::siret::search::KeepLarger {} write B 0.70] write A 0.60]
        list $a $b
    } -result {{write {B 0.70}} {write {B 0.70}}}

    test search-8.5 {the confirmation's disturb runs are at the two largest predicted steps, in either order} -body {
        list [::siret::search::LargestConditions {A 40.0 B 55.0 C 50.0} 2] \
            [::siret::search::LargestConditions {C 50.0 B 55.0 A 40.0} 2]
    } -result {{B C} {B C}}

    # read times of a held 0 between the table's levels, others holding 1 or 0
    proc readTimes {one zero} {
        set times [dict create]
        foreach v {0 1 2 3 4} {
            dict set times [list 0 $v 1] [lindex $one $v]
            dict set times [list 0 $v 0] [lindex $zero $v]
        }
        return $times
    }

    test search-8.6 {the read time is the slower of the others holding 1 and 0, in either order} -body {
        set slow {1.0e-9 1.1e-9 1.2e-9 1.3e-9 1.4e-9}
        set fast {0.5e-9 0.6e-9 0.7e-9 0.8e-9 0.9e-9}
        list [format %.4g [::siret::search::ReadTime [readTimes $slow $fast] 0 0.15]] \
            [format %.4g [::siret::search::ReadTime [readTimes $fast $slow] 0 0.15]]
    } -result {1.15 1.15}

    test search-8.7 {a held 0 next to a level that never reads reads never, on either side} -body {
        set fast {0.5e-9 0.6e-9 0.7e-9 0.8e-9 0.9e-9}
        set never {0.5e-9 0.6e-9 -1 0.8e-9 0.9e-9}
        list [::siret::search::ReadTime [readTimes $never $fast] 0 0.15] \
            [::siret::search::ReadTime [readTimes $fast $never] 0 0.15] \
            [format %.4g [::siret::search::ReadTime [readTimes $never $fast] 0 0.05]]
    } -result {Inf Inf 0.55}

    # 50% points of the wordline edges against ngspice on the decks' own sources
    proc crossings {name line levels counts} {
        variable work
        set level [expr {([lindex $levels 0] + [lindex $levels 1]) / 2.0}]
        set folder [file join $work edges $name]
        set names [lmap count $counts {string cat e$count}]
        set deck [list "* $name source" ".param vdd=1.2" $line ".control" "tran 1p 7n"]
        foreach count $counts {
            lappend deck "meas tran e$count when v([lindex [split $line] 1])=$level cross=$count"
        }
        lappend deck "print [join $names]" ".endc" ".end"
        set log [::siret::spice::run $folder [join $deck \n]]
        set found [::siret::spice::values $log $folder $names]
        lmap name $names {dict get $found $name}
    }

    proc within {measured expected} {
        expr {abs($measured - $expected) < 1e-12}
    }

    test search-9.1 {a write time starts at the 50% point of WWL in the write deck} -body {
        set grid [dict create mw_w_um {0.30} mw_l_um {0.40} mr_w_um {0.30} mr_l_um {0.30} vwwl_on_v {-1.2}]
        set deck [lindex [::siret::search::WritesDeck $grid {sg13_hv_pmos sg13_lv_pmos} ss -40 1.2 1.2 \
            {1.5e-15 3.5e-15} 1e-17 4.5e-9] 0]
        set line [lsearch -inline -regexp [split $deck \n] {^Vwwl0 }]
        lassign [crossings write $line {1.2 -1.2} 1] measured
        set table [::siret::search::ParseWrites "x_t0k0c0d1 = 1e-9\n" run.log x_t0k0c0d1]
        list [within $measured [::siret::search::WwlHalf]] [within [expr {1e-9 - [dict get $table {0 0 0 1}]}] $measured]
    } -result {1 1}

    test search-9.2 {the sample writes start at the 50% points of both WWL assertions} -body {
        set deck [lindex [::siret::search::SampleWritesDeck {sg13_hv_pmos sg13_lv_pmos} {0.30 0.40} -1.2 ss -40 \
            1.2 1.2 2e-15 1e-17 1 1] 0]
        set lines [split $deck \n]
        lassign [crossings samples [lsearch -inline -regexp $lines {^Vwwl }] {1.2 -1.2} {1 3}] first second
        regexp {let y1_0 = x1_0 - (\S+)} $deck -> one
        regexp {let y0_0 = x0_0 - (\S+)} $deck -> zero
        list [within $first $one] [within $second $zero]
    } -result {1 1}

    test search-9.3 {a read time starts at the 50% point of RWL in the read deck} -body {
        set deck [lindex [::siret::search::ReadDeck read tt 85 1.2 {} {} {}] 0]
        set line [lsearch -inline -regexp [split $deck \n] {^Vrwl }]
        lassign [crossings read $line {0 1.2} 1] measured
        set table [::siret::search::ParseReadTime "y_p0v0o1 = 1e-9\n" run.log y_p0v0o1]
        list [within $measured [::siret::search::RwlHalf]] [within [expr {1e-9 - [dict get $table {0 0 1}]}] $measured]
    } -result {1 1}

    # predicted.md in the words of the values the search used
    proc tableText {result} {
        variable work
        set file [file join $work table predicted.md]
        ::siret::search::write_table $file test.target test $result {area 256 retention 10 write 2 read 5 disturb 150}
        ::siret::spice::slurp $file table
    }

    proc fakeResult {} {
        set worst {retention {{tt 85 1.2} 80.0} write {{ss -40 1.2} 0.6} read {{ss 85 1.2} 0.4} disturb {{ff 85 1.2} 55.0}}
        set chosen [dict create point {mw_w_um 0.30 mw_l_um 0.40 mr_w_um 0.30 mr_l_um 0.30 vwwl_on_v -1.2} \
            area 240.0 worst $worst samples {} confirmed {} \
            all_reaches {retention 5.3 write 2.5 read 9.6 disturb 2.2} overall_binding disturb overall 2.2 \
            meets_all 1 figures {retention {} write {} read {} disturb {} crossing {}}]
        dict create chosen $chosen grid {mw_w_um {0.30} mw_l_um {0.40} mr_w_um {0.30} mr_l_um {0.30} vwwl_on_v {-1.2}} \
            reached 1 tried 2 untried 3 candidates 1 passing 1 minimum {} lengths {} bits 16 tries 5 area_tries 2
    }

    test search-10.1 {the table gives the walk's caps and the array's bits as the search used them} -body {
        set text [tableText [fakeResult]]
        list [string match "*at most 2 points of one area and 5 in all, so 3 points*" $text] \
            [string match "*a 16-bit array of 240.00 um2 (15.000 um2 a bit)*" $text]
    } -result {1 1}

    test search-10.2 {the table gives the margins of the rows the search held} -setup {
        set saved $::siret::search::rows
        dict set ::siret::search::rows retention margin 2.0
    } -body {
        set text [tableText [fakeResult]]
        string match "*(retention 2.0x, write 1.3x, read 1.3x, disturb 0.8x of its limit)*" $text
    } -cleanup {
        set ::siret::search::rows $saved
    } -result 1

    # Samples of a 27 C target on a small grid, read included
    variable small [dict create mw_w_um {0.30} mw_l_um {0.40} mr_w_um {0.30} mr_l_um {0.30} vwwl_on_v {-1.2}]
    variable cool {supply 1.2 temperature 27 retention_us 10 bitline_cells 16 cell 2T}
    variable coolTables {}
    proc coolTables {} {
        variable coolTables
        variable small
        variable cool
        variable root
        variable work
        if {$coolTables eq {}} {
            set report [file join $root doc reports gc2t_85c_sn.md]
            set saved $::siret::search::corners
            set ::siret::search::corners {tt ss}
            try {
                set coolTables [::siret::search::tables $small $cool {sg13_hv_pmos sg13_lv_pmos} \
                    [::siret::coupling::wiring $report] [::siret::retention::rbl_wiring $report] \
                    [file join $work cool decks] [exec nproc]]
            } finally {
                set ::siret::search::corners $saved
            }
        }
        return $coolTables
    }

    test search-11.1 {a 27 C target samples the read at 27 C} -setup {
        set saved $::siret::search::samples
        set ::siret::search::samples 4
    } -body {
        variable small
        variable cool
        variable root
        variable work
        set report [file join $root doc reports gc2t_85c_sn.md]
        set result [::siret::search::samples $small [coolTables] $cool {sg13_hv_pmos sg13_lv_pmos} \
            [::siret::coupling::wiring $report] [lindex [::siret::search::points $small] 0] \
            [file join $work cool samples] [exec nproc]]
        set read [dict get $result read]
        list [lindex $read 0] [expr {[lindex $read 1 1] > 0 && [lindex $read 1 1] < Inf}]
    } -cleanup {
        set ::siret::search::samples $saved
    } -result {{tt 27 1.2} 1}

    test search-11.2 {samples without a read-time table at the target temperature stop before any run} -body {
        variable small
        variable cool
        variable root
        variable work
        set report [file join $root doc reports gc2t_85c_sn.md]
        set tables [coolTables]
        dict unset tables times {tt 27 1.2}
        outcome {::siret::search::samples $small $tables $cool {sg13_hv_pmos sg13_lv_pmos} \
            [::siret::coupling::wiring $report] [lindex [::siret::search::points $small] 0] \
            [file join $work cool missing] 1}
    } -result {{SIRET SEARCH TABLE} {tt, 27 C, 1.2 V: no times table of the grid for the samples of MW 0.30/0.40 um, MR 0.30/0.30 um, VWWL_ON -1.2 V}}

    cleanupTests
}
namespace delete ::searchTest
