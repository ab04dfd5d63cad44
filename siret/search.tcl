# Sizing search of the 2T gain cell over a fixed grid of sizes and levels

package require Tcl 8.6
package require siret::coupling
package require siret::retention
package require siret::predict
package require siret::grid
package require siret::rows
package require siret::tables
package require siret::figures
package require siret::samples
package require siret::confirm
package provide siret::search 0.1

namespace eval ::siret::search {
    namespace export order walk evaluate run write_sizes write_table

    # Topology of the 2T cell with the comb of the present layout
    variable fixed {
        mw_model       sg13_hv_pmos
        mr_model       sg13_lv_pmos
        sn_cap         comb
        comb_layers    {Metal2 Metal3}
        comb_fingers   1
        wbl_layer      Metal4
        rbl_layer      Metal5
        wwl_layer      GatPoly
        rwl_layer      Metal1
        comb_finger_um 1.49
    }

    # candidates taken through mismatch and the transient confirmation
    variable tries 12
    variable areaTries 3
}

proc ::siret::search::Fail {kind where message} {
    return -code error -errorcode [list SIRET SEARCH $kind] "$where: $message"
}

# Order of candidates: smaller area first, then the larger least reach
# to three digits, then the grid order
proc ::siret::search::Compare {a b} {
    set areaA [dict get $a area]
    set areaB [dict get $b area]
    if {abs($areaA - $areaB) > 1e-6} {
        return [expr {$areaA < $areaB ? -1 : 1}]
    }
    set reachA [format %.3g [dict get $a least]]
    set reachB [format %.3g [dict get $b least]]
    if {$reachA != $reachB} {
        return [expr {$reachA > $reachB ? -1 : 1}]
    }
    expr {[dict get $a index] - [dict get $b index]}
}

proc ::siret::search::order {candidates} {
    lsort -command [namespace current]::Compare $candidates
}

# Every point with its area, figures, worst figures and reaches
proc ::siret::search::evaluate {grid tables target wires limits areas} {
    set candidates {}
    set index 0
    foreach point [::siret::grid::points $grid] {
        set key [list [dict get $point mw_w_um] [dict get $point mw_l_um] [dict get $point mr_w_um] [dict get $point mr_l_um]]
        if {![dict exists $areas $key]} {
            Fail AREA $key "no area for this point of the grid"
        }
        set figures [::siret::figures::figures $grid $tables $target $wires $point $limits]
        set worst [::siret::rows::worst $figures]
        lassign [::siret::rows::judge $worst $limits] reaches meets
        set meets [expr {$meets && [dict get $areas $key] <= [dict get $limits area]}]
        lassign [::siret::rows::least $reaches] binding value
        lappend candidates [dict create index $index point $point area [dict get $areas $key] \
            figures $figures worst $worst reaches $reaches meets $meets least $value binding $binding]
        incr index
    }
    return $candidates
}

# Sizing search of a target: the chosen candidate with its worst samples
# and confirmation, the candidates, the best point at each MW length and
# the chosen point with MW at the kit's minimum length
# The grid's decks run in DECKS, where a passed run of the same deck is kept.
proc ::siret::search::run {target limits report sizes bench cellName folder decks workers {grid ""}} {
    variable fixed
    variable tries
    variable areaTries
    if {$grid eq ""} {
        set grid $::siret::grid::grid
    }
    set shortest [lindex [dict get $grid mw_l_um] 0]
    if {$shortest != [::siret::predict::kit_min_length]} {
        Fail GRID $shortest "the grid's shortest MW length is not the kit's minimum"
    }
    set models [list [dict get $fixed mw_model] [dict get $fixed mr_model]]
    set wires [::siret::coupling::wiring $report]
    set rblWiring [::siret::retention::rbl_wiring $report]

    set drawn [::siret::grid::areas $grid $sizes [file join $folder area]]
    set areas [dict get $drawn areas]
    set tables [::siret::tables::tables $grid $target $models $wires $rblWiring $decks $workers 1]
    set candidates [evaluate $grid $tables $target $wires $limits $areas]

    set passing [order [lmap candidate $candidates {
        if {![dict get $candidate meets]} continue
        set candidate
    }]]
    set pool [expr {$passing ne {} ? $passing : $candidates}]
    set complete [list [namespace current]::Try $grid $tables $target $models $wires $limits $report \
        $bench $cellName $folder $workers]
    lassign [walk $pool $complete $tries $areaTries] chosen tried untried reached

    # best point at each MW length, nominal figures
    set lengths [dict create]
    foreach length [dict get $grid mw_l_um] {
        set group [lmap candidate $passing {
            if {[dict get $candidate point mw_l_um] ne $length} continue
            set candidate
        }]
        dict set lengths $length [expr {$group eq {} ? {} : [lindex $group 0]}]
    }

    # chosen point with MW at the kit's minimum length
    set minimum {}
    foreach candidate $candidates {
        set point [dict get $candidate point]
        if {[dict replace [dict get $chosen point] mw_l_um $shortest] eq $point} {
            set minimum $candidate
        }
    }
    dict create chosen $chosen tried $tried untried $untried reached $reached \
        candidates [llength $candidates] passing [llength $passing] lengths $lengths minimum $minimum grid $grid \
        bits [dict get $drawn bits] tries $tries area_tries $areaTries
}

# The walk over CANDIDATES in their order: each candidate whose nominal
# least reach is at least 1 is completed by the command prefix COMPLETE
# (called with the candidate and a run number), at most AREATRIES of one
# area and TRIES in all, until one meets every limit and reaches every
# margin with its samples and transients. Where none does, the rest of
# the tries go to the largest nominal least reaches, and of all completed
# candidates the largest overall least reach is kept, one that meets
# every limit first. Returns {chosen tried untried reached}.
proc ::siret::search::walk {candidates complete tries areaTries} {
    set tried {}
    set perArea [dict create]
    set untried 0
    foreach candidate $candidates {
        if {![dict get $candidate meets] || [dict get $candidate least] < 1} {
            break
        }
        set area [format %.4f [dict get $candidate area]]
        dict incr perArea $area
        if {[llength $tried] >= $tries || [dict get $perArea $area] > $areaTries} {
            incr untried
            continue
        }
        set candidate [{*}$complete $candidate [llength $tried]]
        lappend tried $candidate
        if {[dict get $candidate meets_all] && [dict get $candidate overall] >= 1} {
            return [list $candidate [llength $tried] $untried 1]
        }
    }

    set done [lmap candidate $tried {dict get $candidate index}]
    foreach candidate [lsort -command [namespace current]::ByLeast $candidates] {
        if {[llength $tried] >= $tries} {
            break
        }
        if {[dict get $candidate index] ni $done} {
            lappend tried [{*}$complete $candidate [llength $tried]]
        }
    }
    set ranked [lsort -command [namespace current]::ByOverall $tried]
    foreach candidate $ranked {
        if {[dict get $candidate meets_all]} {
            return [list $candidate [llength $tried] $untried 0]
        }
    }
    list [lindex $ranked 0] [llength $tried] $untried 0
}

# Larger nominal, and larger overall, least reach first, then the grid order
proc ::siret::search::ByLeast {a b} {
    set reachA [format %.3g [dict get $a least]]
    set reachB [format %.3g [dict get $b least]]
    if {$reachA != $reachB} {
        return [expr {$reachA > $reachB ? -1 : 1}]
    }
    expr {[dict get $a index] - [dict get $b index]}
}

proc ::siret::search::ByOverall {a b} {
    set reachA [format %.3g [dict get $a overall]]
    set reachB [format %.3g [dict get $b overall]]
    if {$reachA != $reachB} {
        return [expr {$reachA > $reachB ? -1 : 1}]
    }
    expr {[dict get $a index] - [dict get $b index]}
}

# Complete as the walk calls it, each try in its own folder
proc ::siret::search::Try {grid tables target models wires limits report bench cellName folder workers candidate number} {
    Complete $candidate $grid $tables $target $models $wires $limits $report $bench $cellName \
        [file join $folder tries $number] $workers
}

# Worst samples, the transient confirmation and the overall least reach
proc ::siret::search::Complete {candidate grid tables target models wires limits report bench cellName folder workers} {
    set point [dict get $candidate point]
    set samples [::siret::samples::samples $grid $tables $target $models $wires $point [file join $folder samples] $workers]
    set worstSample [::siret::rows::worst_sample $samples]
    set reaches [dict get $candidate reaches]
    set meets [dict get $candidate meets]
    dict for {row entry} $worstSample {
        set figure [lindex $entry 2]
        dict set candidate sample_reaches $row [::siret::rows::reach $row $figure [dict get $limits $row]]
        set meets [expr {$meets && [::siret::rows::meets $row $figure [dict get $limits $row]]}]
    }
    set cell [::siret::confirm::cell_netlist $cellName $models $point $report]
    set confirmed [::siret::confirm::confirm $bench $cell $point [dict get $candidate figures] [file join $folder confirm] $workers]
    dict for {row entry} $confirmed {
        set figure [lindex $entry 1]
        dict set candidate confirm_reaches $row [::siret::rows::reach $row $figure [dict get $limits $row]]
        set meets [expr {$meets && [::siret::rows::meets $row $figure [dict get $limits $row]]}]
    }
    dict set candidate meets_all $meets
    set all [dict create]
    dict for {row value} $reaches {
        dict set all $row $value
    }
    foreach part {sample_reaches confirm_reaches} {
        dict for {row value} [dict get $candidate $part] {
            dict set all $row [expr {min([dict get $all $row], $value)}]
        }
    }
    lassign [::siret::rows::least $all] binding value
    dict set candidate samples $worstSample
    dict set candidate confirmed $confirmed
    dict set candidate overall $value
    dict set candidate overall_binding $binding
    dict set candidate all_reaches $all
    return $candidate
}

proc ::siret::search::Figure {row figure} {
    set units {retention us write ns read ns disturb mV crossing ns}
    if {$figure == Inf} {
        return [expr {$row eq "retention" ? "over 10 s" : "never"}]
    }
    format "%.4g %s" $figure [dict get $units $row]
}

# sizes/NAME.tcl of the chosen point
proc ::siret::search::write_sizes {file targetName name point supply} {
    variable fixed
    set values [dict merge $fixed $point [dict create vwwl_hold_v $supply]]
    set line {apply {{values key} {format "set %-15s %s" $key [dict get $values $key]}}}
    set lines [list \
        "# Written by tclsh siret/siret.tcl size $targetName; do not edit" \
        "" \
        [format "set %-15s %s" cell $name] \
        "" "# write device" \
        [{*}$line $values mw_model] [{*}$line $values mw_w_um] [{*}$line $values mw_l_um] \
        "" "# read device" \
        [{*}$line $values mr_model] [{*}$line $values mr_w_um] [{*}$line $values mr_l_um] \
        "" "# write wordline levels" \
        [{*}$line $values vwwl_on_v] [{*}$line $values vwwl_hold_v] \
        "" "# storage-node capacitor: metal comb, one SN finger a layer between VDD lines" \
        [{*}$line $values sn_cap] [format "set %-15s {%s}" comb_layers [dict get $values comb_layers]] \
        [{*}$line $values comb_fingers] \
        "" "# bit lines and word lines" \
        [{*}$line $values wbl_layer] [{*}$line $values rbl_layer] [{*}$line $values wwl_layer] \
        [{*}$line $values rwl_layer] \
        "" "# length of the SN finger on Metal3; the generator derives the pitch from it and the sizes" \
        [{*}$line $values comb_finger_um]]
    file mkdir [file dirname $file]
    set channel [open $file w]
    puts $channel [join $lines \n]
    close $channel
}

# build/NAME/predicted.md of a search
proc ::siret::search::write_table {file targetName name result limits} {
    variable ::siret::rows::rows
    variable ::siret::samples::samples
    set bits [dict get $result bits]
    set margins [join [lmap row [dict keys $rows] {
        format "%s %sx" $row [dict get $rows $row margin]
    }] ", "]
    set chosen [dict get $result chosen]
    set grid [dict get $result grid]
    set point [dict get $chosen point]
    set area [dict get $chosen area]
    set counts [lmap key {mw_w_um mw_l_um mr_w_um mr_l_um vwwl_on_v} {llength [dict get $grid $key]}]
    set reached [dict get $result reached]

    set lines [list "<!-- written by tclsh siret/siret.tcl size $targetName; do not edit -->" "" \
        "# Predicted table of $name" "" \
        [format "The search walked %d points (%s MW widths, %s MW lengths, %s MR widths, %s MR lengths and %s levels of VWWL_ON), of which %d meet every row at every condition. %s is chosen, with a %d-bit array of %.2f um2 (%.3f um2 a bit)." \
            [dict get $result candidates] {*}$counts [dict get $result passing] [::siret::grid::describe $point] $bits $area \
            [expr {$area / $bits}]] \
        ""]
    set tried [dict get $result tried]
    set walk [expr {$tried == 1 ? "1 candidate was" : "$tried candidates were"}]
    if {$reached} {
        lappend lines "It is the smallest array whose margins reach the targets ($margins of its limit), with the largest least margin among the points of that area. $walk taken through mismatch and the transient confirmation."
    } else {
        lappend lines "No point that was tried reaches every margin ($margins of its limit) with its samples and transients, so the point with the largest least margin is kept. $walk taken through mismatch and the transient confirmation."
    }
    set untried [dict get $result untried]
    if {$untried > 0} {
        lappend lines "" "The walk takes at most [dict get $result area_tries] points of one area and [dict get $result tries] in all, so $untried points that reach their margins nominally were not tried."
    }
    if {![dict get $chosen meets_all]} {
        lappend lines "" "The kept point misses a row with its samples or transients, so the search writes no sizes file."
    }
    lappend lines "" [format "The array area is %.2f um2 against the area row's %s um2." $area [dict get $limits area]]
    lappend lines "" \
        "A reach of 1 is exactly the margin: it is the figure over the margin's bar for retention, and the bar over the figure for the others." "" \
        "| Row | Limit | Bar with margin | Nominal worst | At | Worst of $samples samples | At | Transient | Reach |" \
        "|---|---|---|---|---|---|---|---|---|"
    foreach row [dict keys $rows] {
        lassign [dict get $chosen worst $row] condition figure
        set limit [dict get $limits $row]
        set margin [dict get $rows $row margin]
        set bar [expr {$row eq "retention" ? $limit * $margin : ($row eq "disturb" ? $limit * $margin : $limit / $margin)}]
        set sense [expr {[dict get $rows $row sense] eq "min" ? "at least" : "at most"}]
        set sampleFigure "not sampled"
        set sampleAt ""
        if {[dict exists $chosen samples $row]} {
            lassign [dict get $chosen samples $row] sampleCondition sample value
            set sampleFigure [Figure $row $value]
            set sampleAt "sample $sample, [::siret::tables::describe $sampleCondition]"
        }
        set transient ""
        if {[dict exists $chosen confirmed $row]} {
            lassign [dict get $chosen confirmed $row] confirmCondition value
            set transient "[Figure $row $value] at [::siret::tables::describe $confirmCondition]"
        }
        lappend lines [format "| %s | %s %s | %s | %s | %s | %s | %s | %s | %.3f |" $row $sense [Figure $row $limit] \
            [Figure $row $bar] [Figure $row $figure] [::siret::tables::describe $condition] $sampleFigure $sampleAt $transient \
            [dict get $chosen all_reaches $row]]
    }
    lappend lines "" "Read is sampled at the target temperature only." [format "The binding row is %s, with a least reach of %.3f." \
        [dict get $chosen overall_binding] [dict get $chosen overall]]
    set minimum [dict get $result minimum]
    if {$minimum ne {}} {
        set length [dict get $minimum point mw_l_um]
        lassign [dict get $minimum worst retention] condition figure
        if {$length == [dict get $point mw_l_um]} {
            lappend lines "MW is at the kit's minimum length of $length um, so the retention with MW at its minimum is the one above."
        } else {
            lappend lines "With MW at the kit's minimum length of $length um the shortest retention would be [Figure retention $figure] at [::siret::tables::describe $condition]."
        }
    }

    lappend lines "" "## Every condition, nominal" "" "| Row | Condition | Figure |" "|---|---|---|"
    foreach row {retention write read disturb crossing} {
        foreach {condition figure} [dict get $chosen figures $row] {
            lappend lines "| $row | [::siret::tables::describe $condition] | [Figure $row $figure] |"
        }
    }
    lappend lines "" "The crossing rows are the write at the slow corner and the supplies of the crossing study. They gate nothing here."

    lappend lines "" "## Best point at each MW length" "" \
        "The smallest array among the points of each MW length that meet every row, nominal figures only." "" \
        "| MW length (um) | Point | Area a bit (um2) | Shortest retention | Least reach | Binding row |" "|---|---|---|---|---|---|"
    dict for {length candidate} [dict get $result lengths] {
        if {$candidate eq {}} {
            lappend lines "| $length | no point meets every row | | | | |"
            continue
        }
        lassign [dict get $candidate worst retention] condition figure
        lappend lines [format "| %s | %s | %.3f | %s | %.3f | %s |" $length [::siret::grid::describe [dict get $candidate point]] \
            [expr {[dict get $candidate area] / $bits}] [Figure retention $figure] [dict get $candidate least] \
            [dict get $candidate binding]]
    }
    file mkdir [file dirname $file]
    set channel [open $file w]
    puts $channel [join $lines \n]
    close $channel
}
