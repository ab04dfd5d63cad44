# Tests of the grid's read tables taken between two wirings

package require tcltest 2.5

namespace eval ::tablesTest {
    namespace import ::tcltest::*

    variable tests [file dirname [file normalize [info script]]]
    variable root [file dirname $tests]

    set ::auto_path [linsert $::auto_path 0 [file join $root siret]]
    package require siret::tables 0.1
    source [file join $tests helpers.tcl]

    # read tables of one condition: one MR size, two SN levels, and two read times
    proc reads {first second times} {
        dict create reads [dict create {tt 85 1.2} [dict create 0 [list 0.000 $first 0.050 $second]]] \
            times [dict create {tt 85 1.2} [dict create {0 0 1} [lindex $times 0] {0 0 0} [lindex $times 1]]]
    }

    test tables-1.1 {half way between two wirings each RBL level and read time is the mean} -body {
        set mixed [::siret::tables::between [reads 0.10 0.20 {1e-9 2e-9}] [reads 0.30 0.40 {3e-9 4e-9}] 0.5]
        list [lmap value [dict get $mixed reads {tt 85 1.2} 0] {format %.4g $value}] \
            [lmap value [dict values [dict get $mixed times {tt 85 1.2}]] {format %.4g $value}]
    } -result {{0 0.2 0.05 0.3} {2e-09 3e-09}}

    test tables-1.2 {at either end the tables of that wiring, a never there included} -body {
        set lower [reads 0.10 0.20 {-1 2e-9}]
        set upper [reads 0.30 0.40 {3e-9 -1}]
        list [dict get [::siret::tables::between $lower $upper 0.0] times {tt 85 1.2}] \
            [dict get [::siret::tables::between $lower $upper 1.0] times {tt 85 1.2}]
    } -result {{{0 0 1} -1 {0 0 0} 2e-9} {{0 0 1} 3e-9 {0 0 0} -1}}

    test tables-1.3 {a read that never happens on either side never happens between, in either order} -body {
        set lower [reads 0.10 0.20 {-1 2e-9}]
        set upper [reads 0.30 0.40 {3e-9 4e-9}]
        list [dict get [::siret::tables::between $lower $upper 0.25] times {tt 85 1.2} {0 0 1}] \
            [dict get [::siret::tables::between $upper $lower 0.25] times {tt 85 1.2} {0 0 1}]
    } -result {-1 -1}

    test tables-1.4 {a weight just past the upper wiring stops the search} -body {
        outcome {::siret::tables::between [reads 0.10 0.20 {1e-9 2e-9}] [reads 0.30 0.40 {3e-9 4e-9}] 1.001}
    } -result {{SIRET TABLES WEIGHT} {read tables: weight 1.001 is outside the two wirings that were simulated}}

    test tables-1.5 {a weight just below the lower wiring stops the search} -body {
        outcome {::siret::tables::between [reads 0.10 0.20 {1e-9 2e-9}] [reads 0.30 0.40 {3e-9 4e-9}] -0.001}
    } -result {{SIRET TABLES WEIGHT} {read tables: weight -0.001 is outside the two wirings that were simulated}}

    test tables-1.6 {read tables of other SN levels are not mixed} -body {
        set upper [dict replace [reads 0.30 0.40 {3e-9 4e-9}] reads [dict create {tt 85 1.2} [dict create 0 {0.000 0.3 0.100 0.4}]]]
        outcome {::siret::tables::between [reads 0.10 0.20 {1e-9 2e-9}] $upper 0.5}
    } -result {{SIRET TABLES LEVELS} {read tables of tt, 85 C, 1.2 V: levels 0.050 and 0.100 differ}}

    cleanupTests
}
namespace delete ::tablesTest
