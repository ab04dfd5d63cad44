# Storage-node leakage of the 2T cell, fitted per corner

package require Tcl 8.6
package require siret::spice
package provide siret::leakage 0.1

namespace eval ::siret::leakage {
    namespace export sweep read_sweep read_columns fit current

    variable step 0.05
    variable below 0.1
    variable above 0.3
}

proc ::siret::leakage::Fail {kind where message} {
    return -code error -errorcode [list SIRET LEAKAGE $kind] "$where: $message"
}

# Current into SN against the SN level, from a DC sweep of SN between
# BELOW under 0 V and ABOVE over VDD, with WBL at VDD (a stored 0 rising)
# and at 0 V (a stored 1 falling). Every device on SN is in the run, gate
# and junction currents included. The currents are well below a
# picoampere at the slow corner, so the current tolerance is lowered
# from ngspice's 1 pA. Returns {0 {V I ...} 1 {V I ...}}.
proc ::siret::leakage::sweep {sizes corner temperature supply folder} {
    variable step
    variable below
    variable above
    dict with sizes {
        set cell [list \
            "XMW0 sn0 wwl vdd vdd $mw_model w=${mw_w_um}u l=${mw_l_um}u pre_layout=0" \
            "XMR0 rbl sn0 rwl vdd $mr_model w=${mr_w_um}u l=${mr_l_um}u pre_layout=0" \
            "XMW1 sn1 wwl 0 vdd $mw_model w=${mw_w_um}u l=${mw_l_um}u pre_layout=0" \
            "XMR1 rbl sn1 rwl vdd $mr_model w=${mr_w_um}u l=${mr_l_um}u pre_layout=0"]
    }
    set deck [join [list \
        "* SN leakage against the SN level" \
        [::siret::spice::header $corner $temperature $supply] \
        ".option abstol=1e-16" \
        "Vdd vdd 0 {vdd}" \
        "Vwwl wwl 0 [dict get $sizes vwwl_hold_v]" \
        "Vrwl rwl 0 0" \
        "Vrbl rbl 0 0" \
        {*}$cell \
        "Vsweep sweep 0 0" \
        "Vin0 sweep sn0 0" \
        "Vin1 sweep sn1 0" \
        ".control" \
        "dc Vsweep [expr {-$below}] [expr {$supply + $above + $step / 2}] $step" \
        "let into0 = -i(vin0)" \
        "let into1 = -i(vin1)" \
        "wrdata leakage.txt into0 into1" \
        ".endc" \
        ".end"] \n]
    ::siret::spice::run $folder $deck
    read_sweep [file join $folder leakage.txt] $supply
}

# Rows of a sweep that wrdata wrote, each level beside each vector, checked
# against the levels the sweep runs through: {0 {V I ...} 1 {V I ...}}
proc ::siret::leakage::read_sweep {file supply} {
    read_columns $file {0 1} $supply
}

# The same for a sweep of the vectors NAMES in that order: {name {V I ...} ...}
proc ::siret::leakage::read_columns {file names supply} {
    variable step
    variable below
    variable above
    set sweeps [dict create]
    foreach name $names {
        dict set sweeps $name {}
    }
    set expected [expr {int(round(($supply + $above + $below) / $step)) + 1}]
    set rows [::siret::spice::table $file [expr {2 * [llength $names]}]]
    if {[llength $rows] != $expected} {
        Fail COUNT $file "[llength $rows] points, expected $expected from [expr {-$below}] V to [expr {$supply + $above}] V"
    }
    set number 0
    foreach row $rows {
        set level0 [expr {-$below + $number * $step}]
        incr number
        set levels [lmap {level current} $row {set level}]
        foreach level $levels {
            if {abs($level - $level0) > 1e-6} {
                set noun [expr {[llength $levels] == 1 ? "level" : "levels"}]
                Fail LEVEL $file:$number "SN $noun [join $levels { and }] where the sweep puts [format %.2f $level0] V"
            }
        }
        foreach name $names {level current} $row {
            dict lappend sweeps $name [lindex $levels 0] $current
        }
    }
    return $sweeps
}

# Monotonic piecewise-linear fit of log10 of the current that moves a
# stored level towards the opposite one: into SN for a 0, out of SN for a
# 1. A point that breaks the monotonic trend is raised to its neighbour's
# current, which can only shorten the predicted retention. The table ends
# where the current no longer flows that way. Returns {levels logs raised}.
proc ::siret::leakage::fit {stored points where} {
    if {$stored ni {0 1}} {
        Fail STORED $where "stored level $stored is not 0 or 1"
    }
    set sign [expr {$stored == 0 ? 1.0 : -1.0}]
    set levels {}
    set currents {}
    foreach {level current} $points {
        lappend levels $level
        lappend currents [expr {$sign * $current}]
    }
    if {[llength $levels] < 2} {
        Fail COUNT $where "fewer than two points"
    }

    # A stored 0 leaks less as it rises, a stored 1 less as it falls, so
    # the running largest current is taken from the far end of its travel
    set indices [lsort -integer -decreasing [lsearch -all $levels *]]
    if {$stored == 1} {
        set indices [lreverse $indices]
    }
    set envelope -Inf
    set raised 0
    foreach index $indices {
        set current [lindex $currents $index]
        if {$current < $envelope} {
            incr raised
            lset currents $index $envelope
        } else {
            set envelope $current
        }
    }

    set kept {}
    set logs {}
    foreach level $levels current $currents {
        if {$current <= 0} {
            continue
        }
        lappend kept $level
        lappend logs [expr {log10($current)}]
    }
    if {[llength $kept] < 2} {
        Fail SIGN $where "the current of a stored $stored flows the wrong way at almost every level"
    }
    return [list $kept $logs $raised]
}

# Current of a fitted table at LEVEL, or 0 outside it. The levels run one
# way, rising or falling.
proc ::siret::leakage::current {table level} {
    lassign $table levels logs
    set count [llength $levels]
    set first [lindex $levels 0]
    set last [lindex $levels end]
    if {$level < min($first, $last) || $level > max($first, $last)} {
        return 0.0
    }
    if {$count < 2} {
        return [expr {10 ** [lindex $logs 0]}]
    }

    # first segment whose far end is at or past LEVEL, by bisection
    set sense [expr {$last >= $first ? 1.0 : -1.0}]
    set low 1
    set high [expr {$count - 1}]
    while {$low < $high} {
        set middle [expr {($low + $high) / 2}]
        if {$sense * ([lindex $levels $middle] - $level) < 0} {
            set low [expr {$middle + 1}]
        } else {
            set high $middle
        }
    }
    set start [lindex $levels [expr {$low - 1}]]
    set span [expr {[lindex $levels $low] - $start}]
    set weight [expr {$span == 0 ? 0.0 : ($level - $start) / $span}]
    set log [expr {[lindex $logs [expr {$low - 1}]] * (1 - $weight) + [lindex $logs $low] * $weight}]
    return [expr {10 ** $log}]
}
