# Tests of the grid decks and their parsers

package require tcltest 2.5

namespace eval ::decksTest {
    namespace import ::tcltest::*

    variable tests [file dirname [file normalize [info script]]]
    variable root [file dirname $tests]
    variable cases [file join $tests cases]
    variable work [file join $root build test decks]

    set ::auto_path [linsert $::auto_path 0 [file join $root siret]]
    package require siret::decks 0.1
    source [file join $tests helpers.tcl]

    # ngspice output
    test decks-1.1 {a step missing from the log stops the search} -body {
        outcome {::siret::decks::parse_steps "d_s0k0s0 = 5.0e-02\n" run.log {d_s0k0s0 d_s0k0s1}}
    } -result {{SIRET SPICE MISSING} {run.log: no value of d_s0k0s1}}

    test decks-1.2 {a garbled write time stops the search with its line} -body {
        outcome {::siret::decks::parse_writes "x_t0k0c0d0 = 4.1e-10\nx_t0k0c0d1 = nan\n" run.log {x_t0k0c0d0 x_t0k0c0d1}}
    } -result {{SIRET SPICE NUMBER} {run.log:2: x_t0k0c0d1 = nan is not a number}}

    test decks-1.3 {a write that never gets there stays -1} -body {
        # the time runs from WWL's 50% point at 0.225 ns
        set table [::siret::decks::parse_writes "x_t0k0c0d0 = -1.000000e+00\nx_t0k0c0d1 = 5.225e-10\n" run.log {x_t0k0c0d0 x_t0k0c0d1}]
        list [dict get $table {0 0 0 0}] [format %.4g [dict get $table {0 0 0 1}]]
    } -result {-1.000000e+00 2.975e-10}

    # 50% points of the wordline edges against ngspice on the decks' own sources
    test decks-2.1 {a write time starts at the 50% point of WWL in the write deck} -body {
        set grid [dict create mw_w_um {0.30} mw_l_um {0.40} mr_w_um {0.30} mr_l_um {0.30} vwwl_on_v {-1.2}]
        set deck [lindex [::siret::decks::writes_deck $grid {sg13_hv_pmos sg13_lv_pmos} ss -40 1.2 1.2 \
            {1.5e-15 3.5e-15} 1e-17 4.5e-9] 0]
        set line [lsearch -inline -regexp [split $deck \n] {^Vwwl0 }]
        lassign [crossings write $line {1.2 -1.2} 1] measured
        set table [::siret::decks::parse_writes "x_t0k0c0d1 = 1e-9\n" run.log x_t0k0c0d1]
        list [within $measured [::siret::decks::WwlHalf]] [within [expr {1e-9 - [dict get $table {0 0 0 1}]}] $measured]
    } -result {1 1}

    test decks-2.2 {a read time starts at the 50% point of RWL in the read deck} -body {
        set deck [lindex [::siret::decks::ReadDeck read tt 85 1.2 {} {} {}] 0]
        set line [lsearch -inline -regexp [split $deck \n] {^Vrwl }]
        lassign [crossings read $line {0 1.2} 1] measured
        set table [::siret::decks::parse_read_time "y_p0v0o1 = 1e-9\n" run.log y_p0v0o1]
        list [within $measured [::siret::decks::RwlHalf]] [within [expr {1e-9 - [dict get $table {0 0 1}]}] $measured]
    } -result {1 1}

    cleanupTests
}
namespace delete ::decksTest
