# Retention of the 2T cell from the leakage fit, the coupling table and a read table

package require Tcl 8.6
package require siret::spice
package require siret::leakage
package provide siret::retention 0.1

namespace eval ::siret::retention {
    namespace export read_table rbl_wiring hold_times predict interpolate

    variable step 0.05
    variable sense 0.1
    variable longest 10.0
    variable integrationSteps 400
}

proc ::siret::retention::Fail {kind where message} {
    return -code error -errorcode [list SIRET RETENTION $kind] "$where: $message"
}

# Wiring capacitance of RBL in one cell, in farads: the total of the
# "| RBL to | fF |" table of the storage-node report
proc ::siret::retention::rbl_wiring {report} {
    package require siret::coupling
    lindex [::siret::coupling::report_table $report RBL] 1
}

# RBL 5 ns after the 50% point of RWL against the SN of the cell read, on
# a column of CELLS cells whose other cells hold the same level, as in the
# retention bench. The SN read starts at its level and then floats on its
# devices and its wiring WIRES (terminal to farads), so that RWL's rise
# couples into it as in the cell. One transient holds a column for every
# SN level. Returns {level rbl ...}.
proc ::siret::retention::read_table {sizes wires rblWiring cells corner temperature supply folder} {
    variable step
    set lines {}
    set levels {}
    set rest [expr {[tcl::mathop::+ {*}[dict values $wires]] - [dict get $wires RWL] - [dict get $wires RBL]}]
    set count [expr {int(round(($supply + 0.3) / $step)) + 1}]
    for {set index 0} {$index < $count} {incr index} {
        set level [format %.3f [expr {$index * $step}]]
        lappend levels $level
        lappend lines "Vsn$index sn$index 0 $level"
        lappend lines "Xpre$index rbl$index pre 0 0 sg13_lv_nmos w=0.5u l=0.13u"
        lappend lines "Crbl$index rbl$index 0 [expr {$cells * $rblWiring}]"
        lappend lines "Cread${index}_rwl read$index rwl [dict get $wires RWL]"
        lappend lines "Cread${index}_rbl read$index rbl$index [dict get $wires RBL]"
        lappend lines "Cread${index}_rest read$index vdd $rest"
        lappend lines ".ic v(read$index)=$level"
        dict with sizes {
            lappend lines "XW$index read$index wwl vdd vdd $mw_model w=${mw_w_um}u l=${mw_l_um}u pre_layout=0"
            lappend lines "XR${index}_0 rbl$index read$index rwl vdd $mr_model w=${mr_w_um}u l=${mr_l_um}u pre_layout=0"
            for {set row 1} {$row < $cells} {incr row} {
                lappend lines "XR${index}_$row rbl$index sn$index 0 vdd $mr_model w=${mr_w_um}u l=${mr_l_um}u pre_layout=0"
            }
        }
    }
    set probes {}
    set names {}
    for {set index 0} {$index < $count} {incr index} {
        lappend probes "meas tran rbl$index find v(rbl$index) at=6.125n"
        lappend names rbl$index
    }
    lappend probes "print $names"
    set deck [join [list \
        "* RBL 5 ns into a read against SN" \
        [::siret::spice::header $corner $temperature $supply] \
        "Vdd vdd 0 {vdd}" \
        "Vwwl wwl 0 [dict get $sizes vwwl_hold_v]" \
        "Vpre pre 0 pwl(0 {vdd} 0.8n {vdd} 0.9n 0)" \
        "Vrwl rwl 0 pwl(0 0 1n 0 1.25n {vdd})" \
        {*}$lines \
        ".control" \
        "tran 10p 6.5n 0 20p" \
        {*}$probes \
        ".endc" \
        ".end"] \n]
    set log [::siret::spice::run $folder $deck]
    set found [::siret::spice::values $log [file join $folder run.log] $names]
    set table {}
    foreach level $levels name $names {
        lappend table $level [dict get $found $name]
    }
    return $table
}

# Index of the first pair of a flat {a b ...} list whose element SLOT
# (0 or 1) is at or above VALUE, by bisection over a rising SLOT
proc ::siret::retention::FirstAtOrAbove {pairs slot value} {
    set low 0
    set high [expr {[llength $pairs] / 2 - 1}]
    while {$low < $high} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $pairs [expr {2 * $middle + $slot}]] < $value} {
            set low [expr {$middle + 1}]
        } else {
            set high $middle
        }
    }
    return $low
}

# The other element at VALUE of SLOT, linear between pairs INDEX - 1 and
# INDEX, or that of the first pair at INDEX 0
proc ::siret::retention::Segment {pairs index slot value} {
    set other [expr {1 - $slot}]
    if {$index == 0} {
        return [lindex $pairs $other]
    }
    set at [lindex $pairs [expr {2 * $index + $slot}]]
    set result [lindex $pairs [expr {2 * $index + $other}]]
    set before [lindex $pairs [expr {2 * $index - 2 + $slot}]]
    set start [lindex $pairs [expr {2 * $index - 2 + $other}]]
    expr {$start + ($result - $start) * ($value - $before) / ($at - $before)}
}

# Linear interpolation in a flat {x y ...} list with rising x, held flat
# beyond both ends
proc ::siret::retention::interpolate {points x} {
    if {$x < [lindex $points 0]} {
        return [lindex $points 1]
    }
    if {$x > [lindex $points end-1]} {
        return [lindex $points end]
    }
    Segment $points [FirstAtOrAbove $points 0 $x] 0 $x
}

# Time for the leakage to carry a stored level from START towards the
# opposite one, on a grid of levels: t(V) = integral of C(V) / I(V) dV.
# CAPACITANCE is {level farads ...}. Returns {level seconds ...} up to
# where the current stops.
proc ::siret::retention::hold_times {table capacitance start stored} {
    variable integrationSteps
    variable longest
    set direction [expr {$stored == 0 ? 1.0 : -1.0}]
    lassign $table levels
    set end [expr {$stored == 0 ? max([lindex $levels 0], [lindex $levels end])
                                : min([lindex $levels 0], [lindex $levels end])}]
    if {($end - $start) * $direction <= 0} {
        return [list $start 0.0]
    }
    set width [expr {($end - $start) / $integrationSteps}]
    set times [list $start 0.0]
    set elapsed 0.0
    set level $start
    set rate [Rate $table $capacitance $level]
    for {set index 1} {$index <= $integrationSteps} {incr index} {
        set next [expr {$start + $index * $width}]
        set nextRate [Rate $table $capacitance $next]
        if {$rate <= 0 || $nextRate <= 0} {
            break
        }
        # 1/rate is exponential in V here, so the mean of the two ends
        # is taken in log space
        set elapsed [expr {$elapsed + abs($width) / sqrt($rate * $nextRate)}]
        lappend times $next $elapsed
        if {$elapsed > 10 * $longest} {
            break
        }
        set level $next
        set rate $nextRate
    }
    return $times
}

# dV/dt of SN at LEVEL, in V/s
proc ::siret::retention::Rate {table capacitance level} {
    set current [::siret::leakage::current $table $level]
    expr {$current / [interpolate $capacitance $level]}
}

# SN level after TIME from a {level seconds ...} list, or the last level
proc ::siret::retention::LevelAt {times time} {
    if {$time > [lindex $times end]} {
        return [lindex $times end-1]
    }
    Segment $times [FirstAtOrAbove $times 1 $time] 1 $time
}

# Hold time at which the RBL of the 0 falls within the sense margin of the
# RBL of the 1, each level decaying from its held value. Returns seconds,
# 0 where the held levels fail within a nanosecond, or -1 where the
# difference stays above the margin up to the longest hold.
proc ::siret::retention::predict {fits capacitance held reads} {
    variable sense
    variable longest
    set times0 [hold_times [dict get $fits 0] $capacitance [dict get $held 0] 0]
    set times1 [hold_times [dict get $fits 1] $capacitance [dict get $held 1] 1]
    set difference [list apply {{times0 times1 reads time} {
        set level0 [::siret::retention::LevelAt $times0 $time]
        set level1 [::siret::retention::LevelAt $times1 $time]
        expr {[::siret::retention::interpolate $reads $level0] - [::siret::retention::interpolate $reads $level1]}
    }} $times0 $times1 $reads]

    if {[{*}$difference 0.0] < $sense} {
        return 0.0
    }
    if {[{*}$difference $longest] >= $sense} {
        return -1
    }

    # bisection in log time from 1 ns
    set pass 1e-9
    set fail $longest
    if {[{*}$difference $pass] < $sense} {
        return 0.0
    }
    for {set index 0} {$index < 40} {incr index} {
        set middle [expr {sqrt($pass * $fail)}]
        if {[{*}$difference $middle] >= $sense} {
            set pass $middle
        } else {
            set fail $middle
        }
    }
    return $pass
}
