# Helpers of the search's test files, sourced inside each test namespace

package require siret::spice 0.1

# Input of the tests in tests/cases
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

# Times in s at which the source LINE crosses the middle of LEVELS, at each of COUNTS, from ngspice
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

# Step tables of one MW and one MR at CONDITION, with the device capacitance on SN of each
# stored level and the SN capacitance that each step deck simulated besides MW's
proc stepTables {condition steps} {
    set mw {WWL 0.02e-15 WBL 0.05e-15 VDD 0.05e-15}
    set mr {VDD 0.1e-15 RWL 0.05e-15 RBL 0.05e-15}
    set devices [dict create mw [dict create {0 0} $mw {0 1} $mw] mr [dict create {0 0} $mr {0 1} $mr]]
    dict create devices [dict create $condition $devices] steps [dict create $condition $steps] \
        step_others [dict create $condition {0 1.7e-15 1 1.7e-15}] writes {} times {} reads {} leakage {}
}
