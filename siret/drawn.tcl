# Cells of the sizing search, drawn by the layout generator and extracted by our extractor

package require Tcl 8.6
package require siret::spice
package require siret::grid
package require siret::coupling
package require siret::retention
package provide siret::drawn 0.1

namespace eval ::siret::drawn {
    namespace export key reports wiring model modelled wiring_at

    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable sizeNames {mw_w_um mw_l_um mr_w_um mr_l_um comb_finger_um}
    # every file whose change can change a drawn cell or its extraction
    variable sources {layout/bitcell.py layout/cells.py layout/rules.py layout/sizes.py
        extract/capacitance.py extract/tables.py extract/wiring.py}
    variable stamp ""
}

proc ::siret::drawn::Fail {kind where message} {
    return -code error -errorcode [list SIRET DRAWN $kind] "$where: $message"
}

# Folder name of a cell: its device sizes and drawn SN finger
proc ::siret::drawn::key {cell} {
    format "mw%s_%s_mr%s_%s_f%s" [dict get $cell mw_w_um] [dict get $cell mw_l_um] \
        [dict get $cell mr_w_um] [dict get $cell mr_l_um] [dict get $cell comb_finger_um]
}

# Checksums of the generator, the extractor, the kit's rules and PCells, and the versions of
# KLayout and of the klayout module that extracts
proc ::siret::drawn::Stamp {} {
    global env
    variable root
    variable sources
    variable stamp
    if {$stamp ne ""} {
        return $stamp
    }
    set kit [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech]
    set files [lmap source $sources {file join $root $source}]
    lappend files [file join $kit magic ihp-sg13g2-extract.tech]
    lappend files {*}[lsort [glob -nocomplain -directory [file join $kit klayout python sg13g2_pycell_lib] -types f *.py *.json */*.py]]
    if {[catch {exec md5sum {*}$files} sums]} {
        Fail STAMP $root "cannot take the checksums of the generator and the kit: $sums"
    }
    if {[catch {exec klayout -zz -v} version]} {
        Fail STAMP $root "cannot read KLayout's version: $version"
    }
    if {[catch {exec [Python] -c "import klayout; print(klayout.__version__)"} module]} {
        Fail STAMP $root "cannot read the version of the klayout module of [Python]: $module"
    }
    set stamp "[string trim $version]\nklayout module [string trim $module]\n[string map [list $root/ {} $kit/ {}] $sums]"
    return $stamp
}

# A sizes file of CELL: TEMPLATE's text with the cell's sizes put in
proc ::siret::drawn::SizesText {template cell} {
    variable sizeNames
    set text [::siret::spice::slurp $template "sizes template"]
    foreach name $sizeNames {
        if {![regsub -line "^set $name +\\S+$" $text [format "set %-15s %s" $name [dict get $cell $name]] text]} {
            Fail TEMPLATE $template "no line sets $name"
        }
    }
    return $text
}

proc ::siret::drawn::Python {} {
    variable root
    set python [file join $root build venv bin python]
    if {![file executable $python]} {
        Fail PYTHON $python "no such program; make build/venv/.done installs it"
    }
    return $python
}

# The wiring report of each of CELLS (dicts of the five sizes, comb_finger_um
# being the drawn finger), drawn and extracted in a folder of its own under
# FOLDER. A folder whose sizes file and checksums match is kept; the others
# are drawn in one KLayout run and extracted in one Python run, each in a
# scratch folder renamed into place once its report is written.
proc ::siret::drawn::reports {template cells folder} {
    variable root
    file mkdir $folder
    set stamp [Stamp]
    set reports {}
    set drawing {}
    foreach cell $cells {
        set key [key $cell]
        set place [file join $folder $key]
        set text [SizesText $template $cell]
        lappend reports [file join $place report.md]
        if {[file exists [file join $place report.md]] && [Same [file join $place sizes.tcl] $text]
                && [Same [file join $place stamp.txt] $stamp]} {
            continue
        }
        if {[dict exists $drawing $key]} {
            continue
        }
        set scratch [file join $folder $key.part]
        file delete -force $scratch
        file mkdir $scratch
        Write [file join $scratch sizes.tcl] $text
        dict set drawing $key $scratch
    }
    if {[dict size $drawing] == 0} {
        return $reports
    }

    set draws {}
    set extractions {}
    dict for {key scratch} $drawing {
        set scratch [file normalize $scratch]
        lappend draws "[file join $scratch sizes.tcl] [file join $scratch cell.gds]"
        lappend extractions "[file join $scratch sizes.tcl] [file join $scratch cell.gds] [file join $scratch report.md]"
    }
    set work [file normalize [file join $folder run.[pid]]]
    file delete -force $work
    file mkdir [file join $work tmp]
    Write [file join $work draw.txt] [join $draws \n]
    Write [file join $work extract.txt] [join $extractions \n]
    if {[catch {::siret::grid::klayout cells.py [file join $work tmp] list [file join $work draw.txt]} output]} {
        Fail DRAW [file join $work draw.txt] "the layout generator failed: [string trim $output]"
    }
    if {[catch {exec [Python] [file join $root extract wiring.py] cells [file join $work extract.txt] 2>@1} output]} {
        Fail EXTRACT [file join $work extract.txt] "the extractor failed: [string trim $output]"
    }
    dict for {key scratch} $drawing {
        Write [file join $scratch stamp.txt] $stamp
        file delete -force [file join $folder $key]
        file rename $scratch [file join $folder $key]
    }
    file delete -force $work
    return $reports
}

proc ::siret::drawn::Same {file text} {
    if {![file exists $file]} {
        return 0
    }
    expr {[::siret::spice::slurp $file "kept cell"] eq $text}
}

proc ::siret::drawn::Write {file text} {
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
}

# SN wiring by terminal and RBL wiring of one report, as {wires W rbl R report FILE}
proc ::siret::drawn::wiring {report} {
    dict create wires [::siret::coupling::wiring $report] rbl [::siret::retention::rbl_wiring $report] report $report
}

# The wiring model of a grid: reference cells of the grid's smallest
# devices, where every finger from the shortest the generator draws is
# drawn as set, one at each length of FINGERS, and for each other size of
# each device dimension a cell that differs from the smallest devices in
# that size alone, drawn at the finger FINGERS_OF gives it (its key of
# five sizes to the drawn finger). Returns {fingers {finger wiring ...}
# sizes {name {value wiring ...} ...}}, fingers rising, each size cell's
# wiring less the references' at its finger.
proc ::siret::drawn::model {grid fingers fingersOf comb template folder} {
    variable sizeNames
    set fingers [lsort -real -unique $fingers]
    set smallest [dict create]
    foreach name [lrange $sizeNames 0 3] {
        dict set smallest $name [lindex [dict get $grid $name] 0]
    }
    set cells {}
    foreach finger $fingers {
        lappend cells [dict replace $smallest comb_finger_um $finger]
    }
    set others {}
    foreach name [lrange $sizeNames 0 3] {
        foreach value [lrange [dict get $grid $name] 1 end] {
            set sizes [dict replace $smallest $name $value]
            set finger [dict get $fingersOf [list {*}[dict values $sizes] $comb]]
            lappend cells [dict replace $sizes comb_finger_um $finger]
            lappend others $name $value $finger
        }
    }
    set reports [reports $template $cells $folder]

    set references {}
    foreach finger $fingers {
        set reports [lassign $reports report]
        lappend references $finger [wiring $report]
    }
    set corrections [dict create]
    foreach {name value finger} $others report $reports {
        set drawn [wiring $report]
        set base [wiring_at $references $finger]
        set wires [dict create]
        dict for {terminal farads} [dict get $drawn wires] {
            dict set wires $terminal [expr {$farads - [dict get $base wires $terminal]}]
        }
        dict set corrections $name $value [dict create wires $wires rbl [expr {[dict get $drawn rbl] - [dict get $base rbl]}]]
    }
    dict create fingers $references sizes $corrections
}

# Wiring of a cell of the model: the references' at its drawn finger plus
# the difference that each of its sizes made on its own
proc ::siret::drawn::modelled {model cell} {
    set wiring [wiring_at [dict get $model fingers] [dict get $cell comb_finger_um]]
    dict for {name corrections} [dict get $model sizes] {
        set value [dict get $cell $name]
        if {![dict exists $corrections $value]} {
            continue
        }
        set correction [dict get $corrections $value]
        dict for {terminal farads} [dict get $correction wires] {
            dict set wiring wires $terminal [expr {[dict get $wiring wires $terminal] + $farads}]
        }
        dict set wiring rbl [expr {[dict get $wiring rbl] + [dict get $correction rbl]}]
    }
    return $wiring
}

# Wiring at FINGER, each terminal and the RBL wiring linear between the two
# nearest references
proc ::siret::drawn::wiring_at {references finger} {
    set fingers [dict keys $references]
    if {$finger < [lindex $fingers 0] - 1e-9 || $finger > [lindex $fingers end] + 1e-9} {
        Fail RANGE $finger "the SN finger is outside the reference cells, [lindex $fingers 0] to [lindex $fingers end] um"
    }
    set index 0
    while {$index < [llength $fingers] - 2 && $finger > [lindex $fingers [expr {$index + 1}]]} {
        incr index
    }
    set low [lindex $fingers $index]
    set high [lindex $fingers [expr {min($index + 1, [llength $fingers] - 1)}]]
    set weight [expr {$high == $low ? 0.0 : ($finger - $low) / ($high - $low)}]
    set below [dict get $references $low]
    set above [dict get $references $high]
    set wires [dict create]
    dict for {terminal value} [dict get $below wires] {
        dict set wires $terminal [expr {$value + ([dict get $above wires $terminal] - $value) * $weight}]
    }
    set rbl [expr {[dict get $below rbl] + ([dict get $above rbl] - [dict get $below rbl]) * $weight}]
    dict create wires $wires rbl $rbl report ""
}
