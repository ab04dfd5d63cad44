# Tests of the mismatch samples of a point

package require tcltest 2.5

namespace eval ::samplesTest {
    namespace import ::tcltest::*

    variable tests [file dirname [file normalize [info script]]]
    variable root [file dirname $tests]
    variable cases [file join $tests cases]
    variable work [file join $root build test samples]

    set ::auto_path [linsert $::auto_path 0 [file join $root siret]]
    package require siret::samples 0.1
    package require siret::tables 0.1
    package require siret::grid 0.1
    package require siret::coupling 0.1
    package require siret::retention 0.1
    source [file join $tests helpers.tcl]

    # 50% points of both WWL assertions against ngspice on the deck's own source
    test samples-1.1 {the sample writes start at the 50% points of both WWL assertions} -body {
        set deck [lindex [::siret::samples::SampleWritesDeck {sg13_hv_pmos sg13_lv_pmos} {0.30 0.40} -1.2 ss -40 \
            1.2 1.2 2e-15 1e-17 1 1] 0]
        set lines [split $deck \n]
        lassign [crossings samples [lsearch -inline -regexp $lines {^Vwwl }] {1.2 -1.2} {1 3}] first second
        regexp {let y1_0 = x1_0 - (\S+)} $deck -> one
        regexp {let y0_0 = x0_0 - (\S+)} $deck -> zero
        list [within $first $one] [within $second $zero]
    } -result {1 1}

    # Samples of a 27 C target on a small grid, read included
    variable small [dict create mw_w_um {0.30} mw_l_um {0.40} mr_w_um {0.30} mr_l_um {0.30} comb_finger_um {1.49} \
        vwwl_on_v {-1.2}]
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
            set saved $::siret::tables::corners
            set ::siret::tables::corners {tt ss}
            try {
                set coolTables [::siret::tables::tables $small $cool {sg13_hv_pmos sg13_lv_pmos} \
                    [::siret::coupling::wiring $report] [::siret::retention::rbl_wiring $report] \
                    [file join $work cool decks] [exec nproc]]
            } finally {
                set ::siret::tables::corners $saved
            }
        }
        return $coolTables
    }

    test samples-2.1 {a 27 C target samples the read at 27 C} -setup {
        set saved $::siret::samples::samples
        set ::siret::samples::samples 4
    } -body {
        variable small
        variable cool
        variable root
        variable work
        set report [file join $root doc reports gc2t_85c_sn.md]
        set result [::siret::samples::samples $small [coolTables] $cool {sg13_hv_pmos sg13_lv_pmos} \
            [::siret::coupling::wiring $report] [lindex [::siret::grid::points $small] 0] \
            [file join $work cool samples] [exec nproc]]
        set read [dict get $result read]
        list [lindex $read 0] [expr {[lindex $read 1 1] > 0 && [lindex $read 1 1] < Inf}]
    } -cleanup {
        set ::siret::samples::samples $saved
    } -result {{tt 27 1.2} 1}

    test samples-2.2 {samples without a read-time table at the target temperature stop before any run} -body {
        variable small
        variable cool
        variable root
        variable work
        set report [file join $root doc reports gc2t_85c_sn.md]
        set tables [coolTables]
        dict unset tables times {tt 27 1.2}
        outcome {::siret::samples::samples $small $tables $cool {sg13_hv_pmos sg13_lv_pmos} \
            [::siret::coupling::wiring $report] [lindex [::siret::grid::points $small] 0] \
            [file join $work cool missing] 1}
    } -result {{SIRET SAMPLES TABLE} {tt, 27 C, 1.2 V: no times table of the grid for the samples of MW 0.30/0.40 um, MR 0.30/0.30 um, SN finger 1.49 um, VWWL_ON -1.2 V}}

    cleanupTests
}
namespace delete ::samplesTest
