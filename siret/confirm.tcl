# Transient confirmation of a point on the write bench

package require Tcl 8.6
package require siret::spice
package require siret::coupling
package require siret::decks
package provide siret::confirm 0.1

namespace eval ::siret::confirm {
    namespace export confirm cell_netlist
}

proc ::siret::confirm::Fail {kind where message} {
    return -code error -errorcode [list SIRET CONFIRM $kind] "$where: $message"
}

# Write and disturb of the point from the write bench: the write at each
# of its row's conditions, the disturb at the two of its largest predicted
# step. {write {condition figure} disturb ...}, the worse of each row's runs.
proc ::siret::confirm::confirm {bench cell point figures folder workers} {
    set runs {}
    set kinds {}
    foreach {condition figure} [dict get $figures write] {
        lappend kinds write $condition t_write_ns
    }
    foreach condition [LargestConditions [dict get $figures disturb] 2] {
        lappend kinds disturb $condition dv_wwl_mv
    }
    foreach {row condition figure} $kinds {
        lappend runs [file join $folder ${row}_[join $condition _]] [BenchDeck $bench $condition $point $cell]
    }
    set result [dict create]
    foreach log [::siret::spice::run_all $runs $workers] {row condition figure} $kinds {
        set file [file join $folder ${row}_[join $condition _] run.log]
        set value [dict get [::siret::spice::values $log $file $figure] $figure]
        set result [KeepLarger $result $row $condition $value]
    }
    return $result
}

# Cell netlist of a point for the confirmation: the devices at the point
# and the drawn wiring of the storage-node report, lumped
proc ::siret::confirm::cell_netlist {name models point report} {
    lassign $models mwModel mrModel
    lassign [::siret::coupling::report_table $report sn] sn
    lassign [::siret::coupling::report_table $report RBL] rbl
    set nodes {VDD VDD RWL RWL RBL RBL WBL WBL WWL WWL untied_substrate 0 substrate 0 sn sn}
    set lines [list "* $name at the search's point, wiring lumped from the storage-node report" \
        ".subckt $name WWL WBL RWL RBL VDD" \
        [::siret::decks::device XMW sn WWL WBL VDD $mwModel [dict get $point mw_w_um] [dict get $point mw_l_um]] \
        [::siret::decks::device XMR RBL sn RWL VDD $mrModel [dict get $point mr_w_um] [dict get $point mr_l_um]]]
    foreach {net table} [list sn $sn RBL $rbl] {
        dict for {other farads} $table {
            if {$net eq "RBL" && $other eq "sn"} {
                continue
            }
            if {![dict exists $nodes $other]} {
                Fail REPORT $report "$net couples to $other, which is no port of the cell"
            }
            lappend lines "C${net}_$other $net [dict get $nodes $other] $farads"
        }
    }
    lappend lines ".ends"
    join $lines \n
}

# The write bench at CONDITION with the point's VWWL_ON and cell
proc ::siret::confirm::BenchDeck {bench condition point cell} {
    set text [::siret::spice::slurp $bench "write bench"]
    set lines [split $text \n]
    set levels [lsearch -all -regexp $lines {^\.param vwwl=}]
    if {[llength $levels] != 1} {
        Fail BENCH $bench "expected one \".param vwwl=\" line, found [llength $levels]"
    }
    lset lines [lindex $levels 0] ".param vwwl=[dict get $point vwwl_on_v]"
    join [list [lindex $lines 0] [::siret::spice::header {*}$condition] $cell {*}[lrange $lines 1 end]] \n
}

# RESULT with the transient of ROW at CONDITION kept where it is the
# larger of the row's runs so far
proc ::siret::confirm::KeepLarger {result row condition value} {
    if {![dict exists $result $row] || $value > [lindex [dict get $result $row] 1]} {
        dict set result $row [list $condition $value]
    }
    return $result
}

# The COUNT conditions of the largest figures of {condition figure ...}
proc ::siret::confirm::LargestConditions {figures count} {
    set sorted [lsort -real -decreasing -stride 2 -index 1 $figures]
    lmap {condition figure} [lrange $sorted 0 [expr {2 * $count - 1}]] {set condition}
}
