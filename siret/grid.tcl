# Grid of sizes and levels of the 2T search, and the drawn area of its points

package require Tcl 8.6
package provide siret::grid 0.1

namespace eval ::siret::grid {
    namespace export points mw_sizes mr_sizes indices describe cell areas klayout

    variable grid [dict create \
        mw_w_um   {0.30 0.40 0.50} \
        mw_l_um   {0.40 0.52 0.64 0.76 0.88 1.00} \
        mr_w_um   {0.30 0.40 0.50} \
        mr_l_um   {0.13 0.20 0.30} \
        comb_finger_um {1.01 1.13 1.25 1.37 1.49} \
        vwwl_on_v {-0.8 -0.9 -1.0 -1.1 -1.2 -1.3 -1.4 -1.5}]
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

proc ::siret::grid::Fail {kind where message} {
    return -code error -errorcode [list SIRET GRID $kind] "$where: $message"
}

# Points of the grid as dicts, in a fixed order
proc ::siret::grid::points {grid} {
    set points {}
    foreach mwW [dict get $grid mw_w_um] {
        foreach mwL [dict get $grid mw_l_um] {
            foreach mrW [dict get $grid mr_w_um] {
                foreach mrL [dict get $grid mr_l_um] {
                    foreach comb [dict get $grid comb_finger_um] {
                        foreach level [dict get $grid vwwl_on_v] {
                            lappend points [dict create mw_w_um $mwW mw_l_um $mwL mr_w_um $mrW \
                                mr_l_um $mrL comb_finger_um $comb vwwl_on_v $level]
                        }
                    }
                }
            }
        }
    }
    return $points
}

# {width length} pairs of one device in the grid, widths outermost
proc ::siret::grid::Sizes {grid device} {
    set sizes {}
    foreach w [dict get $grid ${device}_w_um] {
        foreach l [dict get $grid ${device}_l_um] {
            lappend sizes [list $w $l]
        }
    }
    return $sizes
}

proc ::siret::grid::mw_sizes {grid} {
    Sizes $grid mw
}

proc ::siret::grid::mr_sizes {grid} {
    Sizes $grid mr
}

# Indices of a point in the grid's lists
proc ::siret::grid::indices {grid point} {
    set mwIndex [lsearch -exact [mw_sizes $grid] [list [dict get $point mw_w_um] [dict get $point mw_l_um]]]
    set mrIndex [lsearch -exact [mr_sizes $grid] [list [dict get $point mr_w_um] [dict get $point mr_l_um]]]
    set k [lsearch -exact [dict get $grid vwwl_on_v] [dict get $point vwwl_on_v]]
    if {$mwIndex < 0 || $mrIndex < 0 || $k < 0} {
        Fail POINT $point "is not a point of the grid"
    }
    list $mwIndex $mrIndex $k
}

# A point as text
proc ::siret::grid::describe {point} {
    format "MW %s/%s um, MR %s/%s um, SN finger %s um, VWWL_ON %s V" [dict get $point mw_w_um] [dict get $point mw_l_um] \
        [dict get $point mr_w_um] [dict get $point mr_l_um] [dict get $point comb_finger_um] [dict get $point vwwl_on_v]
}

# The drawn cell of a point: its four device sizes and SN finger
proc ::siret::grid::cell {point} {
    lmap name {mw_w_um mw_l_um mr_w_um mr_l_um comb_finger_um} {dict get $point $name}
}

# Bits of the drawn array, its area and the drawn SN finger at every MW
# size, MR size and comb length of the grid from the layout generator, as
# {bits N areas {{mwW mwL mrW mrL comb} um2 ...} fingers {{...} um ...}}.
# SIZES is a sizes file that gives the other settings.
proc ::siret::grid::areas {grid sizes folder} {
    file mkdir $folder
    set lines {}
    foreach mw [mw_sizes $grid] {
        foreach mr [mr_sizes $grid] {
            foreach comb [dict get $grid comb_finger_um] {
                lappend lines "$mw $mr $comb"
            }
        }
    }
    set gridFile [file join $folder grid.txt]
    set channel [open $gridFile w]
    puts $channel [join $lines \n]
    close $channel

    set temporary [file join $folder tmp]
    file mkdir $temporary
    if {[catch {klayout area.py $temporary sizes [file normalize $sizes] grid [file normalize $gridFile]} output]} {
        Fail AREA $gridFile "the layout generator refused the grid: [string trim $output]"
    }
    ParseAreas $output $gridFile $lines
}

# Output of the script SCRIPT of layout/ run by KLayout in batch on the
# kit's technology with its variables ARGS (name value ...), its temporary
# files in TEMPORARY, since the kit's PCell library writes them under
# fixed names; an error carries the output
proc ::siret::grid::klayout {script temporary args} {
    global env
    variable root
    set options {}
    foreach {name value} $args {
        lappend options -rd $name=$value
    }
    exec env KLAYOUT_PATH=[file join $env(PDK_ROOT) ihp-sg13g2 libs.tech klayout] \
        TMPDIR=[file normalize $temporary] PDK=ihp-sg13g2 \
        klayout -zz -r [file join $root layout $script] {*}$options 2>@1
}

# Bits and areas from the output of layout/area.py for the grid file
# GRIDFILE of the points LINES
proc ::siret::grid::ParseAreas {output gridFile lines} {
    set outputLines [split [string trim $output] \n]
    if {![regexp {^bits ([1-9][0-9]*)$} [lindex $outputLines 0] -> bits]} {
        Fail AREA "area.py output line 1" "expected the bits of the array, got \"[lindex $outputLines 0]\""
    }
    set table [dict create]
    set fingers [dict create]
    set number 1
    foreach line [lrange $outputLines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 9 || ![string is double -strict [lindex $fields 7]]
                || ![string is double -strict [lindex $fields 8]]} {
            Fail AREA "area.py output line $number" "expected 5 sizes, 2 pitches, a finger and an area, got \"$line\""
        }
        dict set table [lrange $fields 0 4] [lindex $fields 8]
        dict set fingers [lrange $fields 0 4] [lindex $fields 7]
    }
    foreach line $lines {
        if {![dict exists $table $line]} {
            Fail AREA $gridFile "the layout generator gave no area for $line"
        }
    }
    dict create bits $bits areas $table fingers $fingers
}
