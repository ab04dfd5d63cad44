# A block's LEF read with the kit's technology LEF and placed alone in a small floorplan, with
# a net on every signal pin so that the detailed router finds each pin's access points.
# Run by tests/openroad_lef.sh, which gives the files in the environment.

set lef $::env(SIRET_LEF)
set macro $::env(SIRET_MACRO)
set schematic $::env(SIRET_SCHEMATIC)

# direction and use of each group of ports
set kinds {WWL {INPUT SIGNAL} RWL {INPUT SIGNAL} WBL {INPUT SIGNAL} RBL {OUTPUT SIGNAL} VDD {INOUT POWER}}

proc fail {message} {
    puts "ERROR: $message"
    exit 1
}

# ports of the schematic's .subckt line of the macro, with its continuations
proc ports {schematic macro} {
    if {[catch {open $schematic r} channel]} {
        fail "$schematic: cannot read the schematic"
    }
    set lines [split [read $channel] \n]
    close $channel
    set found {}
    set inside 0
    foreach line $lines {
        if {[regexp -nocase {^\.subckt\s+(\S+)\s*(.*)$} $line -> name rest]} {
            set inside [expr {$name eq $macro}]
            if {$inside} {
                set found $rest
            }
        } elseif {$inside && [string index $line 0] eq "+"} {
            append found " " [string range $line 1 end]
        } else {
            set inside 0
        }
    }
    if {![llength $found]} {
        fail "$schematic: no .subckt $macro with ports"
    }
    return $found
}

read_lef $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
read_lef $lef

set db [ord::get_db]
set master [$db findMaster $macro]
if {$master eq "NULL" || $master eq ""} {
    fail "$lef: no macro $macro"
}
if {[$master getType] ne "BLOCK"} {
    fail "$macro is a [$master getType], not a BLOCK"
}

# floorplan: the block 20.16 um in from the die's corner, a multiple of every track pitch of
# Metal1 to Metal5
set chip [odb::dbChip_create $db [$db getTech]]
set block [odb::dbBlock_create $chip top]
set micron [$block getDbUnitsPerMicron]
set width [$master getWidth]
set height [$master getHeight]
set margin [expr {round(20.16 * $micron)}]
$block setDieArea [odb::new_Rect 0 0 [expr {$width + 2 * $margin}] [expr {$height + 2 * $margin}]]
set inst [odb::dbInst_create $block $master array]
$inst setLocation $margin $margin
$inst setPlacementStatus FIRM

# pins: the schematic's ports with their direction and use, each on a routing layer and inside
# the block
set expected [lsort [ports $schematic $macro]]
set names [lsort [lmap mterm [$master getMTerms] {$mterm getName}]]
if {$names ne $expected} {
    fail "$macro has the pins $names, but $schematic has the ports $expected"
}
set box [$inst getBBox]
if {[$box xMin] != $margin || [$box yMin] != $margin || [$box xMax] != $margin + $width || [$box yMax] != $margin + $height} {
    fail "$macro placed at $margin $margin covers [$box xMin] [$box yMin] [$box xMax] [$box yMax]"
}
set signals 0
set power 0
set pinShapes {}
foreach mterm [$master getMTerms] {
    set name [$mterm getName]
    set group [regsub {[0-9]+$} $name {}]
    if {![dict exists $kinds $group]} {
        fail "pin $name is of no known group"
    }
    set found [list [$mterm getIoType] [$mterm getSigType]]
    if {$found ne [dict get $kinds $group]} {
        fail "pin $name is $found, expected [dict get $kinds $group]"
    }
    set shapes 0
    foreach mpin [$mterm getMPins] {
        foreach geometry [$mpin getGeometry] {
            set layer [$geometry getTechLayer]
            if {$layer eq "NULL" || [$layer getType] ne "ROUTING"} {
                fail "pin $name has a shape on a layer that is not a routing layer"
            }
            lappend pinShapes [list $name [$layer getName] [$geometry xMin] [$geometry yMin] [$geometry xMax] [$geometry yMax]]
            incr shapes
        }
    }
    if {$shapes == 0} {
        fail "pin $name has no shape"
    }
    set term [$inst findITerm $name]
    set bounds [$term getBBox]
    if {[$bounds xMin] < [$box xMin] || [$bounds yMin] < [$box yMin] || [$bounds xMax] > [$box xMax] || [$bounds yMax] > [$box yMax]} {
        set relative [lmap edge {xMin yMin xMax yMax} {expr {[$bounds $edge] - $margin}}]
        fail "pin $name reaches outside the block: $relative against 0 0 $width $height"
    }
    switch [$mterm getSigType] {
        POWER - GROUND {
            incr power
        }
        default {
            $term connect [odb::dbNet_create $block $name]
            incr signals
        }
    }
}
if {$power == 0} {
    fail "$macro has no supply pin"
}

# obstructions: inside the block, and over no pin of their layer
foreach obstruction [$master getObstructions] {
    set layer [[$obstruction getTechLayer] getName]
    lassign [list [$obstruction xMin] [$obstruction yMin] [$obstruction xMax] [$obstruction yMax]] x0 y0 x1 y1
    if {$x0 < 0 || $y0 < 0 || $x1 > $width || $y1 > $height} {
        fail "an obstruction on $layer at $x0 $y0 $x1 $y1 reaches outside the block"
    }
    foreach shape $pinShapes {
        lassign $shape name pinLayer px0 py0 px1 py1
        if {$pinLayer eq $layer && $x0 < $px1 && $px0 < $x1 && $y0 < $py1 && $py0 < $y1} {
            fail "an obstruction on $layer at $x0 $y0 $x1 $y1 covers pin $name"
        }
    }
}

# access points of every signal pin
make_tracks
pin_access
set obstructions [llength [$master getObstructions]]
puts "placed $macro, [format %g [expr {$width / double($micron)}]] by [format %g [expr {$height / double($micron)}]] um: $signals signal pins, $power supply pins, $obstructions obstructions"
