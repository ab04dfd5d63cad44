# Tests of the figures of a point: coupling, worst of its levels and read time

package require tcltest 2.5

namespace eval ::figuresTest {
    namespace import ::tcltest::*

    variable tests [file dirname [file normalize [info script]]]
    variable root [file dirname $tests]
    variable cases [file join $tests cases]
    variable work [file join $root build test figures]

    set ::auto_path [linsert $::auto_path 0 [file join $root siret]]
    package require siret::figures 0.1
    source [file join $tests helpers.tcl]

    # Coupling carried from the step deck to a point, against a hand calculation
    test figures-1.1 {the large-signal C_WWL of the deck gives the point's step} -body {
        # deck: 2.0 fF of load plus 0.1 fF of MW, a 50 mV step over 2.4 V gives
        # C_WWL = 2.1 * 0.05 / 2.35 = 0.044681 fF; the point's 1.7 fF of other
        # capacitance then steps 2.4 * 0.044681 / (0.044681 + 1.7) = 61.46 mV
        set wires {WWL 1e-17 WBL 1e-16 RWL 1e-16 RBL 1e-16 VDD 1e-15 ground 1e-16}
        set mw {WWL 2e-17 WBL 5e-17 VDD 5e-17}
        set mr {VDD 1e-16 RWL 5e-17 RBL 5e-17}
        set table [::siret::figures::coupling $wires $mw $mr 2e-15 0.05 2.4 0]
        format %.2f [expr {[dict get $table disturb] * 1e3}]
    } -result 61.46

    test figures-1.2 {a step outside the swing stops the search} -body {
        lindex [outcome {::siret::figures::coupling {WWL 0 WBL 0 RWL 0 RBL 0 VDD 1e-15 ground 0} \
            {WWL 0 WBL 0 VDD 0} {VDD 0 RWL 0 RBL 0} 1e-15 -0.01 2.4 0}] 0
    } -result {SIRET FIGURES STEP}

    test figures-1.4 {MR's gate stress at 1.32 V against a hand calculation} -body {
        # a stored 1 steps 50 mV over a 2.3 V return at 1.2 V, so 50 * 2.42 / 2.3 = 52.61 mV over the
        # 2.42 V return at 1.32 V, and RBL's rise of 1.32 V adds 0.1 * 1.32 V: 1.32 + 0.05261 + 0.132
        format %.4f [::siret::figures::stress {step 0.05 ratios {RBL 0.1}} 2.3 1.2 1.32]
    } -result 1.5046

    test figures-1.6 {MR's gate stress of a point is taken from its stored 1} -body {
        # the point's other SN capacitance equals the deck's 1.8 fF, so a stored 1 keeps its 60 mV
        # step over the 2.4 V return; C_WWL = 1.8 * 0.06 / 2.34 fF, the total 1.8 * 2.4 / 2.34 fF,
        # and P_RBL = 0.25 * 2.34 / 4.32 = 0.13542, so 1.32 + 0.060 * 2.52 / 2.4 + 0.13542 * 1.32
        # = 1.56175 V (the stored 0, stepping 40 mV, would give 1.54228 V)
        set grid {mw_w_um {0.30} mw_l_um {0.40} mr_w_um {0.30} mr_l_um {0.30} comb_finger_um {1.37} vwwl_on_v {-1.2}}
        set point {mw_w_um 0.30 mw_l_um 0.40 mr_w_um 0.30 mr_l_um 0.30 comb_finger_um 1.37 vwwl_on_v -1.2}
        set wires {WWL 0.02e-15 WBL 0.1e-15 RWL 0.1e-15 RBL 0.2e-15 VDD 1.0e-15 ground 0.1e-15}
        set figures [::siret::figures::figures $grid [stepTables {ss 85 1.2} {{0 0 0} 0.040 {0 0 1} 0.060}] \
            {supply 1.2} $wires $point]
        lassign [dict get $figures mr_stress] condition stress
        list $condition [format %.5f $stress]
    } -result {{ss 85 1.32} 1.56175}

    test figures-1.5 {an SN write load just outside the write decks' loads stops the search, at both ends} -body {
        set point {mw_w_um 0.30 mw_l_um 0.40 mr_w_um 0.30 mr_l_um 0.30 comb_finger_um 1.49 vwwl_on_v -1.2}
        list [outcome {::siret::figures::write_weight 1.499e-15 $point}] [outcome {::siret::figures::write_weight 3.501e-15 $point}] \
            [format %.3f [lindex [outcome {::siret::figures::write_weight 2.0e-15 $point}] 1]]
    } -result {{{SIRET FIGURES LOAD} {MW 0.30/0.40 um, MR 0.30/0.30 um, SN finger 1.49 um, VWWL_ON -1.2 V: SN's write load of 1.499 fF is outside the write decks' 1.5 to 3.5 fF}} {{SIRET FIGURES LOAD} {MW 0.30/0.40 um, MR 0.30/0.30 um, SN finger 1.49 um, VWWL_ON -1.2 V: SN's write load of 3.501 fF is outside the write decks' 1.5 to 3.5 fF}} 0.250}

    test figures-1.3 {interpolation inside its points and nothing outside} -body {
        list [::siret::figures::Between {0.0 1.0 0.1 2.0} 0.05] [::siret::figures::Between {0.0 1.0 0.1 2.0} 0.15] \
            [::siret::figures::Between {0.0 1.0 0.1 2.0} -0.01]
    } -result {1.5 {} {}}

    # Worst of the two stored levels and of the two writes, in both orders
    test figures-2.1 {the disturb of a point is the larger of its two stored levels, in either order} -body {
        list [::siret::figures::disturb {0 {disturb 0.050} 1 {disturb 0.030}}] \
            [::siret::figures::disturb {0 {disturb 0.030} 1 {disturb 0.050}}]
    } -result {0.05 0.05}

    test figures-2.2 {the write of a point is the slower of 0 and 1, in either order, and never where either never is} -body {
        list [::siret::figures::slower 4e-10 6e-10] [::siret::figures::slower 6e-10 4e-10] \
            [::siret::figures::slower -1 4e-10] [::siret::figures::slower 4e-10 -1]
    } -result {6e-10 6e-10 Inf Inf}

    # read times of a held 0 between the table's levels, others holding 1 or 0
    proc readTimes {one zero} {
        set times [dict create]
        foreach v {0 1 2 3 4} {
            dict set times [list 0 $v 1] [lindex $one $v]
            dict set times [list 0 $v 0] [lindex $zero $v]
        }
        return $times
    }

    test figures-2.3 {the read time is the slower of the others holding 1 and 0, in either order} -body {
        set slow {1.0e-9 1.1e-9 1.2e-9 1.3e-9 1.4e-9}
        set fast {0.5e-9 0.6e-9 0.7e-9 0.8e-9 0.9e-9}
        list [format %.4g [::siret::figures::read_time [readTimes $slow $fast] 0 0.15]] \
            [format %.4g [::siret::figures::read_time [readTimes $fast $slow] 0 0.15]]
    } -result {1.15 1.15}

    test figures-2.4 {a held 0 next to a level that never reads reads never, on either side} -body {
        set fast {0.5e-9 0.6e-9 0.7e-9 0.8e-9 0.9e-9}
        set never {0.5e-9 0.6e-9 -1 0.8e-9 0.9e-9}
        list [::siret::figures::read_time [readTimes $never $fast] 0 0.15] \
            [::siret::figures::read_time [readTimes $fast $never] 0 0.15] \
            [format %.4g [::siret::figures::read_time [readTimes $never $fast] 0 0.05]]
    } -result {Inf Inf 0.55}

    cleanupTests
}
namespace delete ::figuresTest
