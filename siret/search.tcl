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
package require siret::drawn
package provide siret::search 0.1

namespace eval ::siret::search {
    namespace export order walk evaluate run drawn_point write_sizes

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
    }

    # candidates taken through mismatch and the transient confirmation, and
    # candidates passed over after they missed on their own wiring
    variable tries 12
    variable areaTries 3
    variable misses 24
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

# Every point with its area, drawn SN finger, modelled wiring, figures,
# worst figures and reaches. WIRINGS holds the modelled wiring of each
# cell of the grid (four sizes and the drawn finger), and a point's read
# tables lie between those of TABLES, run at the wiring LOWER, and those
# of UPPER, run at the wiring HIGHER, by its SN wiring. Points that draw
# the same cell at the same VWWL_ON share their figures.
proc ::siret::search::evaluate {grid tables upper wirings lower higher target limits areas fingers} {
    set low [tcl::mathop::+ {*}[dict values [dict get $lower wires]]]
    set high [tcl::mathop::+ {*}[dict values [dict get $higher wires]]]
    set byCell [dict create]
    set byPoint [dict create]
    set candidates {}
    set index 0
    foreach point [::siret::grid::points $grid] {
        set key [::siret::grid::cell $point]
        if {![dict exists $areas $key]} {
            Fail AREA $key "no area for this point of the grid"
        }
        set finger [dict get $fingers $key]
        set cell [list {*}[lrange $key 0 3] $finger]
        set same [list {*}$cell [dict get $point vwwl_on_v]]
        if {[dict exists $byPoint $same]} {
            lappend candidates [dict replace [dict get $byPoint $same] index $index point $point]
            incr index
            continue
        }
        if {![dict exists $byCell $cell]} {
            set wires [dict get $wirings $cell wires]
            set weight [expr {$high == $low ? 0.0 : ([tcl::mathop::+ {*}[dict values $wires]] - $low) / ($high - $low)}]
            dict set byCell $cell [list $wires [::siret::tables::between $tables $upper $weight]]
        }
        lassign [dict get $byCell $cell] wires pointTables
        set figures [::siret::figures::figures $grid $pointTables $target $wires $point $limits]
        set candidate [dict merge [dict create index $index point $point area [dict get $areas $key] finger $finger \
            cell $same wires $wires] [Judge $figures [dict get $areas $key] $limits]]
        dict set byPoint $same $candidate
        lappend candidates $candidate
        incr index
    }
    return $candidates
}

# A point's figures judged against the limits and the area row:
# {figures worst reaches meets least binding}
proc ::siret::search::Judge {figures area limits} {
    set worst [::siret::rows::worst $figures]
    lassign [::siret::rows::judge $worst $limits] reaches meets
    lassign [::siret::rows::least $reaches] binding value
    dict create figures $figures worst $worst reaches $reaches \
        meets [expr {$meets && $area <= [dict get $limits area]}] least $value binding $binding
}

# Modelled wiring of every cell of the grid, by its four sizes and drawn
# finger, and the cells of the least and the most SN wiring
proc ::siret::search::Wirings {model fingers} {
    set wirings [dict create]
    set least {}
    set most {}
    dict for {key finger} $fingers {
        set cell [list {*}[lrange $key 0 3] $finger]
        if {[dict exists $wirings $cell]} {
            continue
        }
        set sizes [dict create comb_finger_um $finger]
        foreach name {mw_w_um mw_l_um mr_w_um mr_l_um} value [lrange $key 0 3] {
            dict set sizes $name $value
        }
        set wiring [::siret::drawn::modelled $model $sizes]
        dict set wirings $cell $wiring
        set total [tcl::mathop::+ {*}[dict values [dict get $wiring wires]]]
        # equal totals fall to the cell that sorts first, whatever order area.py gave
        if {$least eq {} || $total < [lindex $least 1] || ($total == [lindex $least 1] && $cell < [lindex $least 0])} {
            set least [list $cell $total]
        }
        if {$most eq {} || $total > [lindex $most 1] || ($total == [lindex $most 1] && $cell < [lindex $most 0])} {
            set most [list $cell $total]
        }
    }
    list $wirings [dict get $wirings [lindex $least 0]] [dict get $wirings [lindex $most 0]]
}

# Sizing search of a target: the chosen candidate with its worst samples
# and confirmation, the candidates, the best point at each MW length and
# at each SN finger length, and the chosen point with MW at the kit's
# minimum length. The grid's decks run in DECKS, where a passed run of the
# same deck is kept, and its cells are drawn in DECKS/cells.
proc ::siret::search::run {target limits sizes bench cellName folder decks workers {grid ""}} {
    variable tries
    variable areaTries
    variable misses
    variable fixed
    if {$grid eq ""} {
        set grid $::siret::grid::grid
    }
    set shortest [lindex [dict get $grid mw_l_um] 0]
    if {$shortest != [::siret::predict::kit_min_length]} {
        Fail GRID $shortest "the grid's shortest MW length is not the kit's minimum"
    }
    set models [list [dict get $fixed mw_model] [dict get $fixed mr_model]]
    set drawn [::siret::grid::areas $grid $sizes [file join $folder area]]
    set areas [dict get $drawn areas]
    set fingers [dict get $drawn fingers]

    # reference cells at the grid's smallest devices, where each comb length is drawn as set
    set smallest [list [lindex [dict get $grid mw_w_um] 0] $shortest [lindex [dict get $grid mr_w_um] 0] \
        [lindex [dict get $grid mr_l_um] 0]]
    foreach comb [dict get $grid comb_finger_um] {
        set finger [dict get $fingers [list {*}$smallest $comb]]
        if {abs($finger - $comb) > 1e-6} {
            Fail GRID $comb "the generator draws the SN finger of the grid's smallest devices at $finger um, not at this comb length"
        }
    }
    set longest [tcl::mathfunc::max {*}[dict values $fingers]]
    set cells [file join $decks cells]
    set model [::siret::drawn::model $grid [concat [dict get $grid comb_finger_um] $longest] $fingers \
        [lindex [dict get $grid comb_finger_um] end] $sizes $cells]
    lassign [Wirings $model $fingers] wirings lower upper

    set tables [::siret::tables::tables $grid $target $models [dict get $lower wires] [dict get $lower rbl] $decks $workers 1]
    set upperReads [::siret::tables::read_tables $grid $target $models [dict get $upper wires] [dict get $upper rbl] \
        [dict get $tables devices] [file join $decks upper] $workers 1]
    set candidates [evaluate $grid $tables $upperReads $wirings $lower $upper $target $limits $areas $fingers]

    set passing [order [lmap candidate $candidates {
        if {![dict get $candidate meets]} continue
        set candidate
    }]]
    set pool [expr {$passing ne {} ? $passing : $candidates}]
    set complete [list [namespace current]::Try $grid $target $models $limits $sizes $bench $cellName $folder \
        $cells $workers]
    lassign [walk $pool $complete $tries $areaTries $misses] chosen tried untried reached missed

    # best point at each MW length, nominal figures
    set lengths [dict create]
    foreach length [dict get $grid mw_l_um] {
        set group [lmap candidate $passing {
            if {[dict get $candidate point mw_l_um] ne $length} continue
            set candidate
        }]
        dict set lengths $length [expr {$group eq {} ? {} : [lindex $group 0]}]
    }

    # best point drawn at each comb length, nominal figures, and its cell drawn and extracted
    set combs [dict create]
    set best {}
    foreach comb [dict get $grid comb_finger_um] {
        set found {}
        foreach candidate $passing {
            if {abs([dict get $candidate finger] - $comb) < 1e-6} {
                set found $candidate
                break
            }
        }
        dict set combs $comb $found
        if {$found ne {}} {
            lappend best [DrawnCell $found]
        }
    }
    set reports [::siret::drawn::reports $sizes $best $cells]
    dict for {comb found} $combs {
        if {$found ne {}} {
            set reports [lassign $reports report]
            dict set combs $comb drawn [dict get [::siret::drawn::wiring $report] wires]
        }
    }

    # chosen point with MW at the kit's minimum length
    set minimum {}
    foreach candidate $candidates {
        set point [dict get $candidate point]
        if {[dict replace [dict get $chosen point] mw_l_um $shortest] eq $point} {
            set minimum $candidate
        }
    }
    dict create chosen $chosen tried $tried untried $untried reached $reached missed $missed \
        candidates [llength $candidates] passing [llength $passing] lengths $lengths combs $combs minimum $minimum \
        grid $grid bits [dict get $drawn bits] tries $tries area_tries $areaTries misses $misses
}

# The cell a candidate draws: its device sizes and its drawn SN finger
proc ::siret::search::DrawnCell {candidate} {
    dict replace [dict filter [dict get $candidate point] key mw_* mr_*] comb_finger_um [dict get $candidate finger]
}

# A candidate's point with the SN finger as drawn, as the sizes file gives it
proc ::siret::search::drawn_point {candidate} {
    dict merge [dict get $candidate point] [DrawnCell $candidate]
}

# The walk over CANDIDATES in their order: each candidate whose nominal
# least reach is at least 1 is completed by the command prefix COMPLETE
# (called with the candidate and a run number), at most AREATRIES of one
# area and TRIES in all, until one meets every limit and reaches every
# margin with its samples and transients. A completion that misses a row
# nominally on its drawn wiring ("completed" 0) spends no try, though at
# most MISSES of them are drawn, and a candidate that draws the same cell
# at the same level as one already completed is passed over. Where none
# reaches, the rest of the tries go to the largest nominal least reaches,
# and of the candidates that ran their samples (of those that missed on
# their own wiring where none did) the largest overall least reach is
# kept, one that meets every limit first. Returns {chosen tried untried
# reached missed}, MISSED being the completions that missed on their
# drawn wiring, in the order they came.
proc ::siret::search::walk {candidates complete tries areaTries {misses Inf}} {
    set tried {}
    set count 0
    set passed 0
    set seen {}
    set perArea [dict create]
    set untried 0
    foreach candidate $candidates {
        if {![dict get $candidate meets] || [dict get $candidate least] < 1} {
            break
        }
        if {[dict exists $candidate cell] && [dict get $candidate cell] in $seen} {
            continue
        }
        set area [format %.4f [dict get $candidate area]]
        if {$count >= $tries || ([dict exists $perArea $area] && [dict get $perArea $area] >= $areaTries)} {
            incr untried
            continue
        }
        set candidate [{*}$complete $candidate [llength $tried]]
        lappend tried $candidate
        if {[dict exists $candidate cell]} {
            lappend seen [dict get $candidate cell]
        }
        if {[dict exists $candidate completed] && ![dict get $candidate completed]} {
            if {[incr passed] >= $misses} {
                break
            }
            continue
        }
        incr count
        dict incr perArea $area
        if {[dict get $candidate meets_all] && [dict get $candidate overall] >= 1} {
            return [list $candidate $count $untried 1 [Missed $tried]]
        }
    }

    set done [lmap candidate $tried {dict get $candidate index}]
    foreach candidate [lsort -command [namespace current]::ByLeast $candidates] {
        if {$count >= $tries || $passed >= $misses} {
            break
        }
        if {[dict get $candidate index] in $done} {
            continue
        }
        if {[dict exists $candidate cell]} {
            if {[dict get $candidate cell] in $seen} {
                continue
            }
            lappend seen [dict get $candidate cell]
        }
        set candidate [{*}$complete $candidate [llength $tried]]
        lappend tried $candidate
        if {![dict exists $candidate completed] || [dict get $candidate completed]} {
            incr count
        } else {
            incr passed
        }
    }
    set missed [Missed $tried]
    set completed [lmap candidate $tried {
        if {[dict exists $candidate completed] && ![dict get $candidate completed]} continue
        set candidate
    }]
    set ranked [lsort -command [namespace current]::ByOverall [expr {$completed ne {} ? $completed : $tried}]]
    foreach candidate $ranked {
        if {[dict get $candidate meets_all]} {
            return [list $candidate $count $untried 0 $missed]
        }
    }
    list [lindex $ranked 0] $count $untried 0 $missed
}

proc ::siret::search::Missed {tried} {
    lmap candidate $tried {
        if {![dict exists $candidate completed] || [dict get $candidate completed]} continue
        set candidate
    }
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
proc ::siret::search::Try {grid target models limits sizes bench cellName folder cells workers candidate number} {
    Complete $candidate $grid $target $models $limits $sizes $bench $cellName [file join $folder tries $number] \
        $cells $workers
}

# The candidate's cell drawn and extracted, its figures again from decks
# at that wiring, and where it still meets every row nominally, its worst
# samples, the transient confirmation and the overall least reach
proc ::siret::search::Complete {candidate grid target models limits sizes bench cellName folder cells workers} {
    set cell [DrawnCell $candidate]
    set report [lindex [::siret::drawn::reports $sizes [list $cell] $cells] 0]
    set wiring [::siret::drawn::wiring $report]
    set wires [dict get $wiring wires]

    # decks of the drawn cell alone, at every VWWL_ON level of the grid
    set own [dict create]
    foreach name {mw_w_um mw_l_um mr_w_um mr_l_um comb_finger_um} {
        dict set own $name [list [dict get $cell $name]]
    }
    dict set own vwwl_on_v [dict get $grid vwwl_on_v]
    set tables [::siret::tables::tables $own $target $models $wires [dict get $wiring rbl] \
        [file join $cells [::siret::drawn::key $cell] decks] $workers 1]
    set point [dict merge [dict get $candidate point] $cell]
    set figures [::siret::figures::figures $own $tables $target $wires $point $limits]
    dict set candidate modelled [dict create least [dict get $candidate least] wires [dict get $candidate wires]]
    set candidate [dict merge $candidate [Judge $figures [dict get $candidate area] $limits] \
        [dict create wires $wires report $report samples {} confirmed {} sample_reaches {} confirm_reaches {}]]
    if {![dict get $candidate meets]} {
        return [Unsampled $candidate]
    }
    set reaches [dict get $candidate reaches]
    set meets 1

    set samples [::siret::samples::samples $own $tables $target $models $wires $point [file join $folder samples] $workers]
    set worstSample [::siret::rows::worst_sample $samples]
    dict for {row entry} $worstSample {
        set figure [lindex $entry 2]
        dict set candidate sample_reaches $row [::siret::rows::reach $row $figure [dict get $limits $row]]
        set meets [expr {$meets && [::siret::rows::meets $row $figure [dict get $limits $row]]}]
    }
    set netlist [::siret::confirm::cell_netlist $cellName $models $point $report]
    set confirmed [::siret::confirm::confirm $bench $netlist $point $figures [file join $folder confirm] $workers]
    dict for {row entry} $confirmed {
        set figure [lindex $entry 1]
        dict set candidate confirm_reaches $row [::siret::rows::reach $row $figure [dict get $limits $row]]
        set meets [expr {$meets && [::siret::rows::meets $row $figure [dict get $limits $row]]}]
    }
    dict set candidate meets_all $meets
    set all [Merge $reaches [dict get $candidate sample_reaches] [dict get $candidate confirm_reaches]]
    lassign [::siret::rows::least $all] binding value
    dict set candidate samples $worstSample
    dict set candidate confirmed $confirmed
    dict set candidate overall $value
    dict set candidate overall_binding $binding
    dict set candidate all_reaches $all
    dict set candidate completed 1
    return $candidate
}

# A candidate that missed a row nominally on its own wiring: no samples,
# and its nominal reaches stand as its overall ones
proc ::siret::search::Unsampled {candidate} {
    dict replace $candidate completed 0 meets_all 0 overall [dict get $candidate least] \
        overall_binding [dict get $candidate binding] all_reaches [dict get $candidate reaches]
}

# The least reach of each row of REACHES and of each dict of reaches after it
proc ::siret::search::Merge {reaches args} {
    foreach part $args {
        dict for {row value} $part {
            dict set reaches $row [expr {min([dict get $reaches $row], $value)}]
        }
    }
    return $reaches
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
