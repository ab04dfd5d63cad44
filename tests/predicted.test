# Tests of the predicted table of a sizing search, from hand-made search results

package require tcltest 2.5

namespace eval ::predictedTest {
    namespace import ::tcltest::*

    variable tests [file dirname [file normalize [info script]]]
    variable root [file dirname $tests]
    variable cases [file join $tests cases]
    variable work [file join $root build test predicted]

    set ::auto_path [linsert $::auto_path 0 [file join $root siret]]
    package require siret::predicted 0.1
    source [file join $tests helpers.tcl]

    variable limits {area 256 retention 10 write 2 read 5 disturb 150 mr_stress 1.5}

    # predicted.md of RESULT, as lines
    proc tableLines {result} {
        variable work
        variable limits
        set file [file join $work predicted.md]
        file delete $file
        ::siret::predicted::write_table $file test.target test $result $limits
        split [::siret::spice::slurp $file table] \n
    }

    # Lines of a table that begin with PREFIX, an error where none does
    proc tableRows {lines prefix} {
        set found [lsearch -all -inline -glob $lines "$prefix*"]
        if {$found eq {}} {
            error "no line of the table begins with \"$prefix\""
        }
        return $found
    }

    # A chosen point of 200 um2, its figures within every limit
    proc chosen {} {
        dict create point {mw_w_um 0.30 mw_l_um 0.60 mr_w_um 0.30 mr_l_um 0.30 comb_finger_um 1.01 vwwl_on_v -1.2} \
            area 200.0 finger 1.18 least 2.182 binding disturb \
            worst {retention {{tt 85 1.2} 80.0} write {{ss -40 1.2} 0.6} read {{ss 85 1.2} 0.4}
                disturb {{ff 85 1.2} 55.0} mr_stress {{ss 85 1.32} 1.47}} \
            reaches {retention 5.333 write 2.564 read 9.615 disturb 2.182 mr_stress 1.010} \
            all_reaches {retention 5.333 write 2.564 read 9.615 disturb 2.182 mr_stress 1.010} \
            overall_binding disturb overall 2.182 meets_all 1 samples {} confirmed {} \
            wires {VDD 1.0e-15 RWL 0.2e-15} drawn {VDD 1.1e-15 RWL 0.2e-15} \
            figures {retention {{tt 85 1.2} 80.0} write {{ss -40 1.2} 0.6} read {{ss 85 1.2} 0.4}
                disturb {{ff 85 1.2} 55.0} mr_stress {{ss 85 1.32} 1.47} crossing {}}
    }

    # The search result that chose it, of a 64-bit array
    proc result {} {
        set chosen [chosen]
        dict create chosen $chosen grid {mw_w_um {0.30} mw_l_um {0.40 0.60} mr_w_um {0.30} mr_l_um {0.30}
            comb_finger_um {1.01} vwwl_on_v {-1.2}} reached 1 tried 1 untried 0 candidates 2 passing 1 \
            minimum {} lengths [dict create 0.40 {} 0.60 $chosen] combs [dict create 1.01 $chosen] \
            bits 64 tries 12 area_tries 3 missed {} misses 24
    }

    # A candidate that missed disturb on its own wiring, with an mr_stress of STRESS at REACH of its margin
    proc missedDisturb {stress reach} {
        dict replace [chosen] point {mw_w_um 0.30 mw_l_um 0.40 mr_w_um 0.30 mr_l_um 0.30 comb_finger_um 1.01 vwwl_on_v -1.2} \
            area 190.0 modelled {least 1.1} completed 0 \
            worst [list disturb {{ff 85 1.2} 160.0} mr_stress [list {ss 85 1.32} $stress]] \
            reaches [list disturb 0.750 mr_stress $reach]
    }

    # Bars with the project's margins: 1.5x retention, 1.3x write and read, 0.8x disturb, 1.01x mr_stress
    test predicted-1.1 {the retention bar is the limit times its margin} -body {
        tableRows [tableLines [result]] "| retention | at least"
    } -result {{| retention | at least 10 us | 15 us | 80 us | tt, 85 C, 1.2 V | not sampled |  |  | 5.333 |}}

    test predicted-1.2 {the write and read bars are the limit over their margin} -body {
        set lines [tableLines [result]]
        concat [tableRows $lines "| write | at most"] [tableRows $lines "| read | at most"]
    } -result {{| write | at most 2 ns | 1.538 ns | 0.6 ns | ss, -40 C, 1.2 V | not sampled |  |  | 2.564 |} {| read | at most 5 ns | 3.846 ns | 0.4 ns | ss, 85 C, 1.2 V | not sampled |  |  | 9.615 |}}

    test predicted-1.3 {the disturb bar is the limit times its margin below 1} -body {
        tableRows [tableLines [result]] "| disturb | at most"
    } -result {{| disturb | at most 150 mV | 120 mV | 55 mV | ff, 85 C, 1.2 V | not sampled |  |  | 2.182 |}}

    test predicted-1.4 {the mr_stress bar is the limit over its margin} -body {
        tableRows [tableLines [result]] "| mr_stress | at most"
    } -result {{| mr_stress | at most 1.5000 V | 1.4851 V | 1.4700 V | ss, 85 C, 1.32 V | not sampled |  |  | 1.010 |}}

    test predicted-1.5 {the bars and the margins line follow margins set away from the project's} -setup {
        set saved $::siret::rows::rows
        dict set ::siret::rows::rows retention margin 2.0
        dict set ::siret::rows::rows write margin 1.25
        dict set ::siret::rows::rows read margin 1.6
        dict set ::siret::rows::rows disturb margin 0.5
    } -body {
        set lines [tableLines [result]]
        list [lmap row {retention write read disturb} {
            string trim [lindex [split [lindex [tableRows $lines "| $row | at "] 0] |] 3]
        }] [string match "*(retention 2.0x, write 1.25x, read 1.6x, disturb 0.5x, mr_stress 1.01x of its limit)*" \
            [join $lines \n]]
    } -cleanup {
        set ::siret::rows::rows $saved
    } -result {{{20 us} {1.6 ns} {3.125 ns} {75 mV}} 1}

    # Area a bit of a 64-bit array of 200 um2
    test predicted-2.1 {the MW-length table gives the area over the bits} -body {
        tableRows [tableLines [result]] "| 0."
    } -result {{| 0.40 | no point meets every row | | | | |} {| 0.60 | MW 0.30/0.60 um, MR 0.30/0.30 um, SN finger 1.18 um, VWWL_ON -1.2 V | 3.125 | 80 us | 2.182 | disturb |}}

    test predicted-2.2 {the chosen point and the finger table give the area over the bits} -body {
        set lines [tableLines [result]]
        list [string match "*a 64-bit array of 200.00 um2 (3.125 um2 a bit).*" [join $lines \n]] \
            [tableRows $lines "| 1.01 |"]
    } -result {1 {{| 1.01 | MW 0.30/0.60 um, MR 0.30/0.30 um, SN finger 1.18 um, VWWL_ON -1.2 V | 3.125 | 1.2000 | 1.3000 | 80 us | 55 mV | 2.182 | disturb |}}}

    # Candidates that missed on their own wiring
    test predicted-3.1 {an mr_stress at exactly its margin is not listed as missed, just short of it is} -body {
        set result [result]
        dict set result missed [list [missedDisturb 1.4851 1.0] [missedDisturb 1.4866 0.999]]
        tableRows [tableLines $result] "| MW 0.30/0.40 um"
    } -result {{| MW 0.30/0.40 um, MR 0.30/0.30 um, SN finger 1.18 um, VWWL_ON -1.2 V | 190.00 | 1.100 | disturb 160 mV at ff, 85 C, 1.2 V |} {| MW 0.30/0.40 um, MR 0.30/0.30 um, SN finger 1.18 um, VWWL_ON -1.2 V | 190.00 | 1.100 | disturb 160 mV at ff, 85 C, 1.2 V, mr_stress 1.4866 V at ss, 85 C, 1.32 V |}}

    test predicted-3.2 {the walk's stop is named when the misses reach its cap, not one short of it} -body {
        set stop "The walk draws at most 2 candidates that miss on their own wiring, and it stopped there."
        lmap count {1 2} {
            set result [result]
            dict set result misses 2
            dict set result missed [lrepeat $count [missedDisturb 1.47 1.010]]
            expr {$stop in [tableLines $result]}
        }
    } -result {0 1}

    test predicted-3.3 {with no cap on the misses the walk's stop is not named} -body {
        set result [result]
        dict unset result misses
        dict set result missed [list [missedDisturb 1.47 1.010]]
        llength [lsearch -all -glob [tableLines $result] "*it stopped there*"]
    } -result 0

    # Figures that never cross
    test predicted-4.1 {a retention that never crosses is over 10 s, a crossing or write that never crosses is never} -body {
        set result [result]
        dict set result chosen figures retention {{tt -40 1.2} Inf {tt 85 1.2} 80.0}
        dict set result chosen figures crossing {{ss 85 1.2} Inf {ss 85 1.08} 0.9}
        set missed [missedDisturb 1.47 1.010]
        dict set missed worst write {{ss -40 1.2} Inf}
        dict set missed reaches write 0.0
        dict set result missed [list $missed]
        set lines [tableLines $result]
        list {*}[tableRows $lines "| retention | tt, -40 C"] {*}[tableRows $lines "| crossing |"] \
            [string trim [lindex [split [lindex [tableRows $lines "| MW 0.30/0.40 um"] 0] |] 4]]
    } -result {{| retention | tt, -40 C, 1.2 V | over 10 s |} {| crossing | ss, 85 C, 1.2 V | never |} {| crossing | ss, 85 C, 1.08 V | 0.9 ns |} {disturb 160 mV at ff, 85 C, 1.2 V, write never at ss, -40 C, 1.2 V}}

    test predicted-4.2 {a chosen retention that never crosses is over 10 s in the main table} -body {
        set result [result]
        dict set result chosen worst retention {{tt -40 1.2} Inf}
        dict set result chosen all_reaches retention Inf
        tableRows [tableLines $result] "| retention | at least"
    } -match glob -result {{| retention | at least 10 us | 15 us | over 10 s | tt, -40 C, 1.2 V | not sampled |  |  | * |}}

    cleanupTests
}
namespace delete ::predictedTest
