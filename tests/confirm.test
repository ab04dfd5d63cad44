# Tests of the transient confirmation's picks

package require tcltest 2.5

namespace eval ::confirmTest {
    namespace import ::tcltest::*

    variable tests [file dirname [file normalize [info script]]]
    variable root [file dirname $tests]
    variable cases [file join $tests cases]
    variable work [file join $root build test confirm]

    set ::auto_path [linsert $::auto_path 0 [file join $root siret]]
    package require siret::confirm 0.1
    source [file join $tests helpers.tcl]

    # Worst picks of the confirmation, in both orders
    test confirm-1.1 {the confirmation keeps the larger transient of a row, in either order} -body {
        set a [::siret::confirm::KeepLarger [::siret::confirm::KeepLarger {} write A 0.60] write B 0.70]
        set b [::siret::confirm::KeepLarger [::siret::confirm::KeepLarger {} write B 0.70] write A 0.60]
        list $a $b
    } -result {{write {B 0.70}} {write {B 0.70}}}

    test confirm-1.2 {the confirmation's disturb runs are at the two largest predicted steps, in either order} -body {
        list [::siret::confirm::LargestConditions {A 40.0 B 55.0 C 50.0} 2] \
            [::siret::confirm::LargestConditions {C 50.0 B 55.0 A 40.0} 2]
    } -result {{B C} {B C}}

    cleanupTests
}
namespace delete ::confirmTest
