# Equation core table of a sized cell: couplings, disturb, leakage and retention by corner

package require Tcl 8.6
package require siret::target
package require siret::xschem
package require siret::coupling
package require siret::leakage
package require siret::retention
package provide siret::predict 0.1

namespace eval ::siret::predict {
    namespace export corner worst write_table check_table read_predictions kit_min_length

    variable corners {tt ss ff sf fs}
    variable terminals {WWL WBL RWL RBL VDD ground}
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

proc ::siret::predict::Fail {kind where message} {
    return -code error -errorcode [list SIRET PREDICT $kind] "$where: $message"
}

# Minimum drawn length of the thick-oxide PMOS, from the kit's rule table
proc ::siret::predict::kit_min_length {} {
    package require json
    global env
    set file [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech klayout python sg13g2_pycell_lib sg13g2_tech.json]
    if {[catch {open $file r} channel]} {
        Fail KIT $file "cannot read the kit's rule table"
    }
    set text [read $channel]
    close $channel
    set rules [dict get [::json::json2dict $text] techParams]
    if {![dict exists $rules Gat_a4]} {
        Fail KIT $file "no rule Gat_a4 (minimum thick-oxide PMOS gate length)"
    }
    return [dict get $rules Gat_a4]
}

# Everything predicted at one corner and temperature. Each ngspice run has
# its own folder under FOLDER.
proc ::siret::predict::corner {sizes report corner temperature supply cells folder} {
    set wires [::siret::coupling::wiring $report]
    set rblWiring [::siret::retention::rbl_wiring $report]

    set tables [dict create]
    foreach stored {0 1} level [list 0 $supply] {
        dict set tables $stored [::siret::coupling::table $sizes $report $corner $temperature $supply \
            $level [file join $folder coupling$stored]]
    }

    set sweeps [::siret::leakage::sweep $sizes $corner $temperature $supply [file join $folder leakage]]
    set fits [dict create]
    foreach stored {0 1} {
        dict set fits $stored [::siret::leakage::fit $stored [dict get $sweeps $stored] \
            [file join $folder leakage leakage.txt]]
    }

    # Held levels: the written level, the step over the WWL return and the
    # step of WBL moving to the opposite level, each its swing times its ratio
    set held [::siret::coupling::held $tables $supply]

    set capacitance [list 0 [dict get $tables 0 total] $supply [dict get $tables 1 total]]
    set reads [::siret::retention::read_table $sizes $wires $rblWiring $cells $corner $temperature \
        $supply [file join $folder read]]
    set seconds [::siret::retention::predict $fits $capacitance $held $reads]

    set leakage [dict create]
    foreach stored {0 1} level [list 0 $supply] {
        dict set leakage $stored [::siret::leakage::current [dict get $fits $stored] $level]
    }
    return [dict create corner $corner temperature $temperature tables $tables held $held \
        leakage $leakage retention $seconds]
}

# The entry with the shortest retention; a retention of -1 is longer than
# the longest hold
proc ::siret::predict::worst {results} {
    set worst {}
    foreach result $results {
        set seconds [dict get $result retention]
        if {$seconds < 0} {
            continue
        }
        if {$worst eq {} || $seconds < [dict get $worst retention]} {
            set worst $result
        }
    }
    return $worst
}

proc ::siret::predict::Retention {seconds} {
    if {$seconds < 0} {
        return "over 10 s"
    }
    format %.4g [expr {$seconds * 1e6}]
}

# core.md for people and predicted.txt for the prediction row
proc ::siret::predict::write_table {name sizes results minimum folder} {
    variable terminals
    file mkdir $folder
    set lines [list \
        "<!-- written by siret/siret.tcl predict; do not edit -->" "" \
        "# Equation core of $name" "" \
        "MW [dict get $sizes mw_model] [dict get $sizes mw_w_um]/[dict get $sizes mw_l_um] um, MR [dict get $sizes mr_model] [dict get $sizes mr_w_um]/[dict get $sizes mr_l_um] um, VWWL_ON [dict get $sizes vwwl_on_v] V, SN capacitor [dict get $sizes sn_cap]. Device capacitance from ngspice operating points of the kit's PSP models, wiring from Magic's extraction of the drawn cell." ""]

    lappend lines "## Storage node" "" \
        "| Corner | Temperature (C) | Stored | C_SN (fF) | [join [lmap terminal $terminals {string cat P_ $terminal}] { | }] | C_WWL small signal (fF) | C_WWL large signal (fF) | WWL swing (V) | WWL step (mV) | Held (V) |" \
        "|[string repeat ---| [expr {9 + [llength $terminals]}]]"
    foreach result $results {
        dict for {stored table} [dict get $result tables] {
            set shares [lmap terminal $terminals {format %.4f [dict get $table ratios $terminal]}]
            lappend lines [format "| %s | %s | %s | %.3f | %s | %.4f | %.4f | %.3f | %.1f | %.3f |" \
                [dict get $result corner] [dict get $result temperature] $stored \
                [expr {[dict get $table total] * 1e15}] [join $shares { | }] \
                [expr {[dict get $table wwl_small] * 1e15}] \
                [expr {[dict get $table capacitance WWL] * 1e15}] [dict get $table swing] \
                [expr {[dict get $table disturb] * 1e3}] [dict get $result held $stored]]
        }
    }

    lappend lines "" "## Leakage and retention" "" \
        "| Corner | Temperature (C) | Leakage of a stored 0 at 0 V (fA) | Leakage of a stored 1 at VDD (fA) | Retention (us) |" \
        "|---|---|---|---|---|"
    set data [list "# written by siret/siret.tcl predict; corner, temperature in C, predicted retention in us"]
    foreach result $results {
        lappend lines [format "| %s | %s | %.4g | %.4g | %s |" [dict get $result corner] \
            [dict get $result temperature] [expr {[dict get $result leakage 0] * 1e15}] \
            [expr {[dict get $result leakage 1] * 1e15}] [Retention [dict get $result retention]]]
        set seconds [dict get $result retention]
        lappend data "[dict get $result corner] [dict get $result temperature] [expr {$seconds < 0 ? -1 : $seconds * 1e6}]"
    }

    set worst [worst $results]
    lappend lines ""
    if {$worst eq {}} {
        lappend lines "Retention is over 10 s at every corner."
    } else {
        lappend lines "The shortest retention is [Retention [dict get $worst retention]] us at [dict get $worst corner] and [dict get $worst temperature] C."
    }
    lassign $minimum length seconds
    if {$length == [dict get $sizes mw_l_um]} {
        lappend lines "MW is at the kit's minimum length of $length um, so the retention with MW at its minimum is the one above."
    } else {
        lappend lines "With MW at the kit's minimum length of $length um the shortest retention would be [Retention $seconds] us."
    }

    set channel [open [file join $folder core.md] w]
    puts $channel [join $lines \n]
    close $channel
    set channel [open [file join $folder predicted.txt] w]
    puts $channel [join $data \n]
    close $channel
}

# Cells of a "| a | b |" row into CELLS; 0 for a line that is no row
proc ::siret::predict::Row {line cellsName} {
    upvar 1 $cellsName cells
    if {![regexp {^\|(.*)\|$} [string trim $line] -> inner]} {
        return 0
    }
    set cells [lmap cell [split $inner |] {string trim $cell}]
    return 1
}

# Half a unit of the last decimal of a printed figure
proc ::siret::predict::Half {figure} {
    set point [string first . $figure]
    set decimals [expr {$point < 0 ? 0 : [string length $figure] - $point - 1}]
    expr {0.5 * 10.0 ** -$decimals}
}

# Misses of the storage-node table of a core.md, read back as printed: the
# P_ ratios of a row must sum to 1, and its WWL step must be the swing
# times P_WWL, each within the rounding of the figures printed
proc ::siret::predict::check_table {file} {
    variable terminals
    if {[catch {open $file r} channel]} {
        Fail MISSING $file "cannot read the core table"
    }
    set lines [split [read $channel] \n]
    close $channel

    # Heading, header and rule
    set index [lsearch -exact $lines "## Storage node"]
    if {$index < 0} {
        Fail TABLE $file "no \"## Storage node\" table"
    }
    incr index
    while {$index < [llength $lines] && [string trim [lindex $lines $index]] eq ""} {
        incr index
    }
    set line [lindex $lines $index]
    set number [expr {$index + 1}]
    if {![Row $line header] || [lindex $header 0] ne "Corner"} {
        Fail TABLE $file:$number "expected the header of the storage-node table, found \"$line\""
    }
    set ratioNames [lmap terminal $terminals {string cat P_ $terminal}]
    set columns [dict create]
    foreach name [list {*}$ratioNames "WWL swing (V)" "WWL step (mV)"] {
        set column [lsearch -exact $header $name]
        if {$column < 0} {
            Fail COLUMN $file:$number "the storage-node table has no \"$name\" column"
        }
        dict set columns $name $column
    }
    incr index
    set line [lindex $lines $index]
    set ruleNumber [expr {$index + 1}]
    if {$line ne "|[string repeat ---| [llength $header]]"} {
        Fail TABLE $file:$ruleNumber "expected the rule under the header of [llength $header] columns, found \"$line\""
    }

    # Rows, up to the first blank line
    set misses {}
    set rows 0
    foreach line [lrange $lines [incr index] end] {
        set number [expr {$index + 1}]
        incr index
        if {[string trim $line] eq ""} {
            break
        }
        if {![Row $line row]} {
            Fail CELLS $file:$number "expected a row of the storage-node table, found \"$line\""
        }
        if {[llength $row] != [llength $header]} {
            Fail CELLS $file:$number "expected [llength $header] cells, found [llength $row]"
        }
        foreach cell [lrange $row 1 end] name [lrange $header 1 end] {
            if {![regexp {^[+-]?(0|[1-9][0-9]*)(\.[0-9]+)?$} $cell]} {
                Fail NUMBER $file:$number "\"$cell\" under \"$name\" is not a number"
            }
        }
        incr rows

        # Ratios, each within half a unit of its last decimal
        set sum 0.0
        set bound 0.0
        foreach name $ratioNames {
            set ratio [lindex $row [dict get $columns $name]]
            set sum [expr {$sum + $ratio}]
            set bound [expr {$bound + [Half $ratio]}]
        }
        if {abs($sum - 1) > $bound} {
            lappend misses "$file:$number: the P_ ratios sum to [format %.6g $sum], more than [format %.6g $bound] from 1"
        }

        # Step S mV, swing W V and ratio P are each printed within half a
        # unit of their last decimal (s, w and p). With S = W x P exactly,
        # the printed figures hold |S - W x P| <= s + |W| p + |P| w + w p.
        set step [lindex $row [dict get $columns "WWL step (mV)"]]
        set swing [lindex $row [dict get $columns "WWL swing (V)"]]
        set ratio [lindex $row [dict get $columns P_WWL]]
        set product [expr {$swing * $ratio * 1e3}]
        set bound [expr {[Half $step] + 1e3 * (abs($swing) * [Half $ratio]
            + abs($ratio) * [Half $swing] + [Half $swing] * [Half $ratio])}]
        if {abs($step - $product) > $bound} {
            lappend misses "$file:$number: the WWL step is $step mV, not $swing V x $ratio = [format %.4f $product] mV within [format %.6g $bound] mV"
        }
    }
    if {$rows == 0} {
        Fail EMPTY $file:$ruleNumber "the storage-node table has no rows under its header"
    }
    return $misses
}


# Predicted retention in us by corner and temperature, from predicted.txt
proc ::siret::predict::read_predictions {file} {
    if {![file exists $file]} {
        Fail MISSING $file "no predicted table; run siret/siret.tcl predict first"
    }
    set text [::siret::spice::slurp $file "predicted table"]
    set table [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 3 || ![regexp {^[a-z]+$} [lindex $fields 0]]
                || ![string is double -strict [lindex $fields 1]]
                || ![string is double -strict [lindex $fields 2]]} {
            Fail SYNTAX $file:$number "expected \"CORNER TEMPERATURE RETENTION_US\", found \"$line\""
        }
        lassign $fields corner temperature retention
        set key [list $corner [expr {double($temperature)}]]
        if {[dict exists $table $key]} {
            Fail REPEAT $file:$number "a second prediction at $corner and $temperature C"
        }
        dict set table $key $retention
    }
    if {[dict size $table] == 0} {
        Fail EMPTY $file "no prediction"
    }
    return $table
}
