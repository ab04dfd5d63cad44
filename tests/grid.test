# Tests of the search grid and the drawn area of its points

package require tcltest 2.5

namespace eval ::gridTest {
    namespace import ::tcltest::*

    variable tests [file dirname [file normalize [info script]]]
    variable root [file dirname $tests]
    variable cases [file join $tests cases]
    variable work [file join $root build test grid]

    set ::auto_path [linsert $::auto_path 0 [file join $root siret]]
    package require siret::grid 0.1
    source [file join $tests helpers.tcl]

    # Area from the layout generator
    test grid-1.1 {a grid point that the generator refuses stops the search with its message} -body {
        variable work
        variable root
        set grid [dict create mw_w_um {0.30} mw_l_um {0.40} mr_w_um {0.30} mr_l_um {0.05} comb_finger_um {1.49} vwwl_on_v {-1.2}]
        outcome {::siret::grid::areas $grid [file join $root sizes gc2t_85c.tcl] [file join $work refused]}
    } -match glob -result {{SIRET GRID AREA} {*the layout generator refused the grid*mr_l_um*}}

    test grid-1.2 {a 1.49 um comb at MR 0.30 um draws 234.06 um2, a shorter one stops at the devices' 1.18 um} -body {
        variable work
        variable root
        set grid [dict create mw_w_um {0.30} mw_l_um {0.40} mr_w_um {0.30} mr_l_um {0.30} comb_finger_um {1.01 1.49} \
            vwwl_on_v {-1.2}]
        ::siret::grid::areas $grid [file join $root sizes gc2t_85c.tcl] [file join $work area]
    } -result {bits 64 areas {{0.30 0.40 0.30 0.30 1.01} 207.7272 {0.30 0.40 0.30 0.30 1.49} 234.0648} fingers {{0.30 0.40 0.30 0.30 1.01} 1.18 {0.30 0.40 0.30 0.30 1.49} 1.49}}

    test grid-1.3 {generator output without the bits of the array stops the search} -body {
        outcome {::siret::grid::ParseAreas "0.30 0.40 0.30 0.30 1.49 1.24 2.64 1.49 234.0648" grid.txt {{0.30 0.40 0.30 0.30 1.49}}}
    } -result {{SIRET GRID AREA} {area.py output line 1: expected the bits of the array, got "0.30 0.40 0.30 0.30 1.49 1.24 2.64 1.49 234.0648"}}

    test grid-1.4 {a garbled area line stops the search with its line} -body {
        outcome {::siret::grid::ParseAreas "bits 64\n0.30 0.40 0.30 0.30 1.49 1.24 2.64 1.49 big" grid.txt {{0.30 0.40 0.30 0.30 1.49}}}
    } -result {{SIRET GRID AREA} {area.py output line 2: expected 5 sizes, 2 pitches, a finger and an area, got "0.30 0.40 0.30 0.30 1.49 1.24 2.64 1.49 big"}}

    test grid-1.5 {an area line without the drawn finger stops the search} -body {
        outcome {::siret::grid::ParseAreas "bits 64\n0.30 0.40 0.30 0.30 1.49 1.24 2.64 234.0648" grid.txt {{0.30 0.40 0.30 0.30 1.49}}}
    } -result {{SIRET GRID AREA} {area.py output line 2: expected 5 sizes, 2 pitches, a finger and an area, got "0.30 0.40 0.30 0.30 1.49 1.24 2.64 234.0648"}}

    test grid-2.1 {points run over the comb lengths inside the MR sizes, VWWL_ON innermost} -body {
        set grid [dict create mw_w_um {0.30} mw_l_um {0.40} mr_w_um {0.30} mr_l_um {0.30} comb_finger_um {1.01 1.49} \
            vwwl_on_v {-1.1 -1.2}]
        lmap point [::siret::grid::points $grid] {list [dict get $point comb_finger_um] [dict get $point vwwl_on_v]}
    } -result {{1.01 -1.1} {1.01 -1.2} {1.49 -1.1} {1.49 -1.2}}

    cleanupTests
}
namespace delete ::gridTest
