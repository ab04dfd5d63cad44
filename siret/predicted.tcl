# Predicted table of a sizing search

package require Tcl 8.6
package require siret::grid
package require siret::rows
package require siret::tables
package require siret::samples
package require siret::search
package provide siret::predicted 0.1

namespace eval ::siret::predicted {
    namespace export write_table
}

proc ::siret::predicted::Figure {row figure} {
    set units {retention us write ns read ns disturb mV mr_stress V crossing ns}
    if {$figure == Inf} {
        return [expr {$row eq "retention" ? "over 10 s" : "never"}]
    }
    format [expr {$row eq "mr_stress" ? "%.4f %s" : "%.4g %s"}] $figure [dict get $units $row]
}

# Whether a candidate's worst figure of ROW was worked out: a point that
# misses another row nominally has no retention
proc ::siret::predicted::Worked {candidate row} {
    expr {[dict exists $candidate worst $row] && [lindex [dict get $candidate worst $row] 1] ne ""}
}

# build/NAME/predicted.md of a search
proc ::siret::predicted::write_table {file targetName name result limits} {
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
    set counts [lmap key {mw_w_um mw_l_um mr_w_um mr_l_um comb_finger_um vwwl_on_v} {llength [dict get $grid $key]}]
    set reached [dict get $result reached]

    set lines [list "<!-- written by tclsh siret/siret.tcl size $targetName; do not edit -->" "" \
        "# Predicted table of $name" "" \
        [format "The search walked %d points (%s MW widths, %s MW lengths, %s MR widths, %s MR lengths, %s SN finger lengths and %s levels of VWWL_ON), of which %d meet every row at every condition. %s is chosen, with a %d-bit array of %.2f um2 (%.3f um2 a bit)." \
            [dict get $result candidates] {*}$counts [dict get $result passing] [::siret::grid::describe [::siret::search::drawn_point $chosen]] \
            $bits $area [expr {$area / $bits}]] \
        ""]
    if {[dict exists $chosen modelled]} {
        lappend lines [format "The grid's points are predicted with the wiring of reference cells drawn at their SN finger length. The chosen cell was drawn and extracted, and its figures below come from decks at its own wiring, %.4f fF on SN against %.4f fF modelled, with a nominal least reach of %.3f against %.3f modelled." \
            [expr {[tcl::mathop::+ {*}[dict values [dict get $chosen wires]]] * 1e15}] \
            [expr {[tcl::mathop::+ {*}[dict values [dict get $chosen modelled wires]]] * 1e15}] \
            [dict get $chosen least] [dict get $chosen modelled least]] ""
    }
    set tried [dict get $result tried]
    set walk [expr {$tried == 1 ? "1 candidate was" : "$tried candidates were"}]
    if {$reached} {
        lappend lines "It is the smallest array whose margins reach the targets ($margins of its limit), with the largest least margin among the points of that area. $walk taken through mismatch and the transient confirmation."
    } else {
        lappend lines "No point that was tried reaches every margin ($margins of its limit) with its samples and transients, so the point with the largest least margin is kept. $walk taken through mismatch and the transient confirmation."
    }
    set missed [expr {[dict exists $result missed] ? [dict get $result missed] : {}}]
    if {[llength $missed] > 0} {
        lappend lines "" "These candidates were drawn and extracted first and missed a row nominally on their own wiring, so they were passed over without samples:" "" \
            "| Point | Area (um2) | Least reach, modelled | Rows missed on its own wiring |" "|---|---|---|---|"
        foreach candidate $missed {
            set misses {}
            dict for {row entry} [dict get $candidate worst] {
                if {![Worked $candidate $row]} {
                    continue
                }
                set figure [lindex $entry 1]
                set reach [dict get $candidate reaches $row]
                if {![::siret::rows::meets $row $figure [dict get $limits $row]]
                        || ([dict exists $rows $row gate] && $reach < 1)} {
                    lappend misses "$row [Figure $row $figure] at [::siret::tables::describe [lindex $entry 0]]"
                }
            }
            lappend lines [format "| %s | %.2f | %.3f | %s |" [::siret::grid::describe [::siret::search::drawn_point $candidate]] \
                [dict get $candidate area] [dict get $candidate modelled least] [join $misses ", "]]
        }
    }
    if {[dict exists $result misses] && [llength $missed] >= [dict get $result misses]} {
        lappend lines "" "The walk draws at most [dict get $result misses] candidates that miss on their own wiring, and it stopped there."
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
        if {![Worked $chosen $row]} {
            lappend lines "| $row | | | not worked out | | | | | |"
            continue
        }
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
    lappend lines "" "Read is sampled at the target temperature only, and mr_stress is neither sampled nor confirmed. mr_stress gates the points but takes no part in their least reach." \
        [format "The binding row is %s, with a least reach of %.3f." [dict get $chosen overall_binding] [dict get $chosen overall]]
    set minimum [dict get $result minimum]
    if {$minimum ne {}} {
        set length [dict get $minimum point mw_l_um]
        if {$length == [dict get $point mw_l_um]} {
            lappend lines "MW is at the kit's minimum length of $length um, so the retention with MW at its minimum is the one above."
        } elseif {[Worked $minimum retention]} {
            lassign [dict get $minimum worst retention] condition figure
            lappend lines "With MW at the kit's minimum length of $length um the shortest retention would be [Figure retention $figure] at [::siret::tables::describe $condition]."
        } else {
            lappend lines "With MW at the kit's minimum length of $length um the point misses another row, so its retention was not worked out."
        }
    }

    lappend lines "" "## Every condition, nominal" "" "| Row | Condition | Figure |" "|---|---|---|"
    foreach row {retention write read disturb mr_stress crossing} {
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
        lappend lines [format "| %s | %s | %.3f | %s | %.3f | %s |" $length [::siret::grid::describe [::siret::search::drawn_point $candidate]] \
            [expr {[dict get $candidate area] / $bits}] [Figure retention $figure] [dict get $candidate least] \
            [dict get $candidate binding]]
    }

    lappend lines "" "## Best point at each SN finger length" "" \
        "The smallest array among the points whose SN finger is drawn at each comb length and that meet every row, nominal figures with the reference wiring. Each of these cells was drawn and extracted for its SN wiring." "" \
        "| SN finger (um) | Point | Area a bit (um2) | SN wiring, modelled (fF) | SN wiring, drawn (fF) | Shortest retention | Largest disturb | Least reach | Binding row |" \
        "|---|---|---|---|---|---|---|---|---|"
    dict for {comb candidate} [dict get $result combs] {
        if {$candidate eq {}} {
            lappend lines "| $comb | no point meets every row | | | | | | | |"
            continue
        }
        lassign [dict get $candidate worst retention] - retention
        lassign [dict get $candidate worst disturb] - disturb
        lappend lines [format "| %s | %s | %.3f | %.4f | %.4f | %s | %s | %.3f | %s |" $comb \
            [::siret::grid::describe [::siret::search::drawn_point $candidate]] [expr {[dict get $candidate area] / $bits}] \
            [expr {[tcl::mathop::+ {*}[dict values [dict get $candidate wires]]] * 1e15}] \
            [expr {[tcl::mathop::+ {*}[dict values [dict get $candidate drawn]]] * 1e15}] \
            [Figure retention $retention] [Figure disturb $disturb] [dict get $candidate least] [dict get $candidate binding]]
    }
    file mkdir [file dirname $file]
    set channel [open $file w]
    puts $channel [join $lines \n]
    close $channel
}
