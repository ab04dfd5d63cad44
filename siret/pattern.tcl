# Errors and least margin of the pattern bench on the 8x8 array, from its run log

package require Tcl 8.6
package require siret::spice
package provide siret::pattern 0.1

namespace eval ::siret::pattern {
    namespace export count report

    variable rows 8
    variable columns 8
    variable threshold 0.1
    # a written level must be this close to a rail, as a fraction of the supply
    variable rail 0.1
}

proc ::siret::pattern::Fail {kind where message} {
    return -code error -errorcode [list SIRET PATTERN $kind] "$where: $message"
}

# Every value of the log that the count needs, each exactly once, from a log without errors.
# meas pads the sign and follows min and max with the time they were found at.
proc ::siret::pattern::Values {log file} {
    variable rows
    variable columns
    ::siret::spice::check $log $file
    set names supply_v
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            foreach kind {wbl_lo wbl_hi rbl_start rbl} {
                lappend names ${kind}_r${row}_c$column
            }
        }
    }
    set found [dict create]
    set number 0
    foreach line [split $log \n] {
        incr number
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*)$} [string trim $line] -> name rest] || $name ni $names} {
            continue
        }
        if {![regexp {^(\S+)(\s+at=\s*\S+)?$} $rest -> value] || ![regexp $::siret::spice::decimalPattern $value]} {
            Fail NUMBER $file:$number "$name = $rest is not a number"
        }
        if {[dict exists $found $name]} {
            Fail REPEAT $file:$number "$name printed twice"
        }
        dict set found $name $value
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            Fail MISSING $file "no value of $name"
        }
    }
    return $found
}

# Written bits, read bits and margins of a run log. A bit reads as 0 when its RBL has risen by
# the threshold from RWL's 50% point to the strobe.
proc ::siret::pattern::count {log file} {
    variable rows
    variable columns
    variable threshold
    variable rail
    set values [Values $log $file]
    set supply [dict get $values supply_v]
    if {$supply <= 0} {
        Fail SUPPLY $file "supply_v = $supply is not a supply"
    }

    set written {}
    set read {}
    set errors {}
    set least {}
    for {set row 0} {$row < $rows} {incr row} {
        set writtenRow {}
        set readRow {}
        for {set column 0} {$column < $columns} {incr column} {
            set low [dict get $values wbl_lo_r${row}_c$column]
            set high [dict get $values wbl_hi_r${row}_c$column]
            if {$low >= (1 - $rail) * $supply} {
                set bit 1
            } elseif {$high <= $rail * $supply} {
                set bit 0
            } else {
                Fail LEVEL $file "WBL of column $column went between $low V and $high V while row $row was written, not held at a rail"
            }
            set rise [expr {[dict get $values rbl_r${row}_c$column] - [dict get $values rbl_start_r${row}_c$column]}]
            set seen [expr {$rise >= $threshold ? 0 : 1}]
            set margin [expr {($bit ? $threshold - $rise : $rise - $threshold) * 1e3}]
            if {$seen != $bit} {
                lappend errors [list $row $column]
            }
            if {$least eq {} || $margin < [lindex $least 0]} {
                set least [list $margin $row $column]
            }
            append writtenRow $bit
            append readRow $seen
        }
        lappend written $writtenRow
        lappend read $readRow
    }
    Check $written $file
    return [dict create written $written read $read errors $errors \
        margin_mv [lindex $least 0] least [lrange $least 1 2]]
}

# The pattern must put both values in every row and column, and no two rows equal
proc ::siret::pattern::Check {written file} {
    variable columns
    set row 0
    foreach bits $written {
        if {![string match *0* $bits] || ![string match *1* $bits]} {
            Fail PATTERN $file "row $row was written $bits, which does not hold both values"
        }
        set same [lsearch -all -exact $written $bits]
        if {[llength $same] > 1} {
            Fail PATTERN $file "rows [join $same { and }] were both written $bits"
        }
        incr row
    }
    for {set column 0} {$column < $columns} {incr column} {
        set bits [join [lmap row $written {string index $row $column}] ""]
        if {![string match *0* $bits] || ![string match *1* $bits]} {
            Fail PATTERN $file "column $column was written $bits from row 0, which does not hold both values"
        }
    }
}

# Lines for the run log: the map of each row, the wrong bits, then the two figures
proc ::siret::pattern::report {result} {
    set lines {}
    set row 0
    foreach written [dict get $result written] read [dict get $result read] {
        lappend lines "row $row written $written read $read"
        incr row
    }
    foreach bit [dict get $result errors] {
        lappend lines "wrong bit at row [lindex $bit 0] column [lindex $bit 1]"
    }
    lassign [dict get $result least] row column
    lappend lines "least margin at row $row column $column"
    lappend lines "errors = [llength [dict get $result errors]]"
    lappend lines "margin_mv = [format %.2f [dict get $result margin_mv]]"
    return $lines
}
