# Test driver for every tests/*.test file

package require tcltest 2.5

tcltest::configure -testdir [file dirname [file normalize [info script]]] -singleproc 1
tcltest::configure {*}$argv
if {![tcltest::singleProcess]} {
    puts stderr "all.tcl counts results in this interpreter and needs -singleproc 1"
    exit 2
}

namespace eval ::tally {
    variable counts {Total 0 Passed 0 Skipped 0 Failed 0}
    variable finished {}
    variable broken {}
}

# Counts before each cleanup
# tcltest clears its counts after the final summary, so we copy them
# on every cleanupTests call. A test file that never got as far as its
# own cleanupTests, or whose source ended in an error, is broken.
proc ::tally::record {args} {
    variable counts [array get ::tcltest::numTests]
    variable finished
    lappend finished [file normalize [info script]]
}
proc ::tally::sourced {command code result operation} {
    variable broken
    if {$code == 1} {
        lappend broken [file normalize [lindex $command end]]
    }
}
trace add execution ::tcltest::cleanupTests enter ::tally::record
trace add execution ::source leave ::tally::sourced

# A test file calling exit would end the run with its own status, so exit
# raises an error for the duration of the run.
rename ::exit ::tally::exit
proc ::exit {{status 0}} {
    return -code error "test file called exit $status"
}

tcltest::runAllTests

rename ::exit {}
rename ::tally::exit ::exit
trace remove execution ::tcltest::cleanupTests enter ::tally::record
trace remove execution ::source leave ::tally::sourced

# Totals
set passed [dict get $::tally::counts Passed]
set failed [dict get $::tally::counts Failed]
set skipped [dict get $::tally::counts Skipped]

foreach file [lsort [tcltest::GetMatchingFiles]] {
    set file [file normalize $file]
    if {$file ni $::tally::finished || $file in $::tally::broken} {
        puts "test file [file tail $file] stopped on an error, counted as one failure"
        incr failed
    }
}

# A skip is only expected when the run was narrowed on the command line.
if {$skipped > 0 && [tcltest::match] eq "*" && [tcltest::skip] eq ""} {
    puts "skipped without -match or -skip: $skipped, counted as failures"
    incr failed $skipped
}

if {$passed + $failed == 0} {
    puts "no tests ran, counted as one failure"
    set failed 1
}

puts "tcl: $passed passed, $failed failed"
exit [expr {$failed > 0}]
