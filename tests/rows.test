# Tests of the rows the search holds: limits, margins and worst picks

package require tcltest 2.5

namespace eval ::rowsTest {
    namespace import ::tcltest::*

    variable tests [file dirname [file normalize [info script]]]
    variable root [file dirname $tests]
    variable cases [file join $tests cases]
    variable work [file join $root build test rows]

    set ::auto_path [linsert $::auto_path 0 [file join $root siret]]
    package require siret::rows 0.1
    source [file join $tests helpers.tcl]

    variable limits {retention 10 write 2 read 5 disturb 150}

    proc reaches {row figures} {
        variable limits
        lmap figure $figures {expr {[::siret::rows::reach $row $figure [dict get $limits $row]] >= 1}}
    }

    proc meet {row figures} {
        variable limits
        lmap figure $figures {::siret::rows::meets $row $figure [dict get $limits $row]}
    }

    # Margins: 1.5x retention, 1.3x write and read, 0.8x disturb
    test rows-1.1 {retention reaches its margin at 15 us of a 10 us row, not just below} -body {
        reaches retention {15.01 14.99}
    } -result {1 0}

    test rows-1.2 {write reaches its margin at 2/1.3 ns, not just above} -body {
        reaches write {1.538 1.539}
    } -result {1 0}

    test rows-1.3 {read reaches its margin at 5/1.3 ns, not just above} -body {
        reaches read {3.846 3.847}
    } -result {1 0}

    test rows-1.4 {disturb reaches its margin at 120 mV of a 150 mV row, not just above} -body {
        reaches disturb {119.99 120.01}
    } -result {1 0}

    test rows-1.5 {a write or read that never happens reaches nothing; a retention over 10 s reaches} -body {
        list {*}[reaches write {Inf -1}] {*}[reaches retention {Inf}]
    } -result {0 0 1}

    test rows-1.6 {the limits themselves, without margin, on both sides} -body {
        list [meet retention {10 9.99}] [meet write {2 2.01}] [meet read {5 5.01}] [meet disturb {150 150.1}]
    } -result {{1 0} {1 0} {1 0} {1 0}}

    test rows-1.7 {a missing figure meets no row} -body {
        list [meet retention {{}}] [meet write {Inf}]
    } -result {0 0}

    # Worst picks, in both orders
    test rows-2.1 {the least reach and its row, in either order} -body {
        list [::siret::rows::least {write 2.0 disturb 1.2}] [::siret::rows::least {disturb 1.2 write 2.0}]
    } -result {{disturb 1.2} {disturb 1.2}}

    test rows-2.2 {the worst corner is the shortest retention and the largest write, in either order} -body {
        set a [::siret::rows::worst {retention {ff 70.0 tt 400.0} write {{ss -40} 0.6 {ss 85} 0.5}}]
        set b [::siret::rows::worst {retention {tt 400.0 ff 70.0} write {{ss 85} 0.5 {ss -40} 0.6}}]
        list $a $b
    } -result {{retention {ff 70.0} write {{ss -40} 0.6}} {retention {ff 70.0} write {{ss -40} 0.6}}}

    test rows-2.3 {the worst sample is the shortest retention and the largest disturb, in either order} -body {
        set a [::siret::rows::worst_sample {retention {A {3 200.0} B {9 150.0}} disturb {A {4 50.0} B {7 55.0}}}]
        set b [::siret::rows::worst_sample {retention {B {9 150.0} A {3 200.0}} disturb {B {7 55.0} A {4 50.0}}}]
        list $a $b
    } -result {{retention {B 9 150.0} disturb {B 7 55.0}} {retention {B 9 150.0} disturb {B 7 55.0}}}

    test rows-2.4 {the worst sample is the shortest retention and the largest read, write and disturb, in either order} -body {
        set results {}
        foreach row {retention read write disturb} {
            lappend results [::siret::rows::worst_of $row {1 10.0 2 20.0}] [::siret::rows::worst_of $row {2 20.0 1 10.0}]
        }
        set results
    } -result {{1 10.0} {1 10.0} {2 20.0} {2 20.0} {2 20.0} {2 20.0} {2 20.0} {2 20.0}}

    # Limits file
    test rows-3.1 {the limits of the 85 C specification and the project's mr_stress row} -body {
        variable root
        ::siret::rows::limits [file join $root signoff gc2t_85c.toml]
    } -result {area 256 retention 10 write 2 read 5 disturb 150 mr_stress 1.5}

    test rows-3.5 {the locked limits alone lack the mr_stress row} -body {
        variable root
        outcome {::siret::rows::limits [file join $root signoff gc2t_85c.limits.toml]}
    } -match glob -result {{SIRET ROWS LIMITS} {*gc2t_85c.limits.toml: no row mr_stress}}

    test rows-3.6 {an mr_stress row held at another supply stops the search} -body {
        outcome {::siret::rows::limits [case search_limits_stress_supply.toml]}
    } -match glob -result {{SIRET ROWS LIMITS} {*search_limits_stress_supply.toml:26: row mr_stress is not held at 1.32 V, where the search predicts it}}

    test rows-3.7 {a row given in the included limits and again in the file names both lines} -body {
        variable work
        file mkdir [file join $work twice signoff]
        set limits [file join $work twice signoff twice.limits.toml]
        set channel [open $limits w]
        puts $channel "\[\[spec\]\]\nname = \"write\"\nfigure = \"write.t_write_ns\"\nmax = 2"
        close $channel
        set toml [file join $work twice signoff twice.toml]
        set channel [open $toml w]
        puts $channel "include = \"signoff/twice.limits.toml\"\n\n\[\[spec\]\]\nname = \"write\"\nfigure = \"write.t_write_ns\"\nmax = 3"
        close $channel
        outcome {::siret::rows::limits $toml}
    } -match glob -result {{SIRET ROWS LIMITS} {*twice.toml:4: row write is given twice, first at *twice.limits.toml:2}}

    # gate rows
    test rows-4.1 {a gate row takes no part in the least reach, in either order} -body {
        list [::siret::rows::least {mr_stress 1.005 disturb 1.2 write 2.0}] \
            [::siret::rows::least {write 2.0 disturb 1.2 mr_stress 1.005}]
    } -result {{disturb 1.2} {disturb 1.2}}

    test rows-4.2 {a gate row just short of its margin fails the point, just past it passes} -body {
        set limits {mr_stress 1.5 disturb 150}
        list [lindex [::siret::rows::judge {mr_stress {{ss 85 1.32} 1.4860} disturb {{ff 85 1.2} 50.0}} $limits] 1] \
            [lindex [::siret::rows::judge {mr_stress {{ss 85 1.32} 1.4850} disturb {{ff 85 1.2} 50.0}} $limits] 1]
    } -result {0 1}

    test rows-3.2 {a missing limits file stops the search} -body {
        lindex [outcome {::siret::rows::limits [case nokit.limits.toml]}] 0
    } -result {SIRET SPICE MISSING}

    test rows-3.3 {a limits file without the disturb row stops the search} -body {
        outcome {::siret::rows::limits [case search_limits_no_disturb.toml]}
    } -match glob -result {{SIRET ROWS LIMITS} {*search_limits_no_disturb.toml: no row disturb}}

    test rows-3.4 {a limit that is no number names its line} -body {
        outcome {::siret::rows::limits [case search_limits_garbled.toml]}
    } -match glob -result {{SIRET ROWS LIMITS} {*search_limits_garbled.toml:10: max 2ns is not a number}}

    cleanupTests
}
namespace delete ::rowsTest
