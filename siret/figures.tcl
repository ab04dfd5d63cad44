# Figures of one point of the grid from the tables

package require Tcl 8.6
package require siret::coupling
package require siret::leakage
package require siret::retention
package require siret::grid
package require siret::decks
package require siret::tables
package require siret::rows
package provide siret::figures 0.1

namespace eval ::siret::figures {
    namespace export figures levels coupling disturb stress slower read_time retention
}

proc ::siret::figures::Fail {kind where message} {
    return -code error -errorcode [list SIRET FIGURES $kind] "$where: $message"
}

# Figures of one point: disturb and held levels at every step condition,
# write at every write condition, read at every read condition and
# retention at every corner of the target temperature. Each is
# {condition figure ...}; a write or read that never happens is Inf, a
# retention over the longest hold is Inf. With LIMITS, the retention of a
# point that misses another row is left out.
proc ::siret::figures::figures {grid tables target wires point {limits ""}} {
    lassign [::siret::grid::indices $grid $point] mwIndex mrIndex k
    set supply [dict get $target supply]
    set hold $supply
    set swing [expr {$hold - [dict get $point vwwl_on_v]}]
    set result [dict create disturb {} mr_stress {} write {} read {} retention {} crossing {}]
    set couplings [dict create]
    set stressSupply [dict get $::siret::rows::rows mr_stress supply]

    # disturb, held levels and MR's gate stress
    foreach condition [dict keys [dict get $tables steps]] {
        set stored [levels $grid $tables $wires $condition $mwIndex $mrIndex $k $swing $supply]
        dict set couplings $condition $stored
        dict lappend result disturb $condition [expr {[disturb $stored] * 1e3}]
        lassign $condition corner temperature
        dict lappend result mr_stress [list $corner $temperature $stressSupply] \
            [stress [dict get $stored 1] $swing $supply $stressSupply]
    }

    # write, with SN's capacitance other than MW's between the two of the deck
    dict for {condition writes} [dict get $tables writes] {
        set load [::siret::tables::write_load [dict get $tables devices $condition] $wires $mrIndex]
        set weight [write_weight $load $point]
        set times {}
        foreach written {0 1} {
            set fast [dict get $writes [list $mwIndex $k 0 $written]]
            set slow [dict get $writes [list $mwIndex $k 1 $written]]
            lappend times [expr {$fast < 0 || $slow < 0 ? -1 : $fast + ($slow - $fast) * $weight}]
        }
        set row [expr {[lindex $condition 2] == $supply ? "write" : "crossing"}]
        dict lappend result $row $condition [expr {[slower {*}$times] * 1e9}]
    }

    # read of the held 0
    dict for {condition times} [dict get $tables times] {
        set held [::siret::coupling::held [dict get $couplings $condition] $supply]
        dict lappend result read $condition [read_time $times $mrIndex [dict get $held 0]]
    }

    if {$limits ne ""} {
        dict for {row entry} [::siret::rows::worst [dict remove $result retention]] {
            if {![::siret::rows::meets $row [lindex $entry 1] [dict get $limits $row]]} {
                return $result
            }
        }
    }

    # retention at each corner of the target temperature
    dict for {condition reads} [dict get $tables reads] {
        set leakage [dict get $tables leakage $condition]
        set coupling [dict get $couplings $condition]
        set seconds [retention [dict get $leakage l${mwIndex}s0] [dict get $leakage l${mwIndex}s1] \
            [dict get $leakage g$mrIndex] $coupling [dict get $reads $mrIndex] $supply "$condition"]
        dict lappend result retention $condition [expr {$seconds < 0 ? Inf : $seconds * 1e6}]
    }
    return $result
}

# Coupling tables of both stored levels of a point at one condition of
# the step decks, with the point's wiring WIRES: {0 table 1 table}. The
# decks may have simulated another wiring; its C_WWL carries over.
proc ::siret::figures::levels {grid tables wires condition mwIndex mrIndex k swing supply} {
    set devices [dict get $tables devices $condition]
    set others [dict get $tables step_others $condition]
    set stored [dict create]
    foreach level {0 1} value [list 0 $supply] {
        set mwDevice [dict get $devices mw [list $mwIndex $level]]
        set mrDevice [dict get $devices mr [list $mrIndex $level]]
        dict set stored $level [coupling $wires $mwDevice $mrDevice [dict get $others $level] \
            [dict get $tables steps $condition [list $mwIndex $k $level]] $swing $value]
    }
    return $stored
}

# Coupling table of one stored level from the devices, the wiring and the
# step STEP that the step deck simulated with OTHERS farads besides MW's
# own. The large-signal C_WWL of the deck is carried over to the point.
proc ::siret::figures::coupling {wires mwDevice mrDevice others step swing level} {
    set devices [DeviceCaps $mwDevice $mrDevice]
    if {$step <= 0 || $step >= $swing} {
        Fail STEP SN "stepped [format %.4g [expr {$step * 1e3}]] mV over a $swing V WWL return"
    }
    set simulated [expr {$others + [dict get $mwDevice WBL] + [dict get $mwDevice VDD]}]
    set large [expr {$simulated * $step / ($swing - $step)}]
    set rest 0.0
    foreach terminal {WBL RWL RBL VDD ground} {
        set rest [expr {$rest + [dict get $wires $terminal] + [dict get $devices $terminal]}]
    }
    set pointStep [expr {$swing * $large / ($large + $rest)}]
    ::siret::coupling::combine $wires $devices $pointStep $swing $level
}

# Device capacitance on SN of MW MWDEVICE and MR MRDEVICE, by terminal
proc ::siret::figures::DeviceCaps {mwDevice mrDevice} {
    dict create \
        WWL [dict get $mwDevice WWL] \
        WBL [dict get $mwDevice WBL] \
        VDD [expr {[dict get $mwDevice VDD] + [dict get $mrDevice VDD]}] \
        RWL [dict get $mrDevice RWL] \
        RBL [dict get $mrDevice RBL] \
        ground 0.0
}

# Share of the way from the write decks' lower SN load to their upper one
# of a point's LOAD, which must lie between them
proc ::siret::figures::write_weight {load point} {
    lassign $::siret::tables::writeCaps low high
    set weight [expr {($load - $low) / ($high - $low)}]
    if {$weight < 0 || $weight > 1} {
        Fail LOAD [::siret::grid::describe $point] [format "SN's write load of %.4g fF is outside the write decks' %.4g to %.4g fF" \
            [expr {$load * 1e15}] [expr {$low * 1e15}] [expr {$high * 1e15}]]
    }
    return $weight
}

# MR's gate stress in V: SN of a held 1 at the supply HIGH after a long
# read of a 0 has charged its RBL to HIGH, from the coupling table of a
# stored 1 at SUPPLY. The WWL step grows with the swing, WBL is back at
# VDD, and RBL's rise couples in by P_RBL.
proc ::siret::figures::stress {table swing supply high} {
    set step [expr {[dict get $table step] * ($high - $supply + $swing) / $swing}]
    expr {$high + $step + [dict get $table ratios RBL] * $high}
}

# The larger disturb in V of the coupling tables of the two stored levels
proc ::siret::figures::disturb {tables} {
    set largest 0.0
    dict for {level table} $tables {
        set largest [expr {max($largest, [dict get $table disturb])}]
    }
    return $largest
}

# The slower of a write of 0 and of 1 in s, or Inf where either never
# gets there (-1)
proc ::siret::figures::slower {zero one} {
    if {$zero < 0 || $one < 0} {
        return Inf
    }
    expr {max($zero, $one)}
}

# Read time in ns of a held 0 at LEVEL, the slower of the others holding
# 1 and 0, or Inf where RBL never rises 100 mV or LEVEL is off the table
proc ::siret::figures::read_time {times mrIndex level} {
    variable ::siret::decks::readLevels
    set slowest 0.0
    foreach others {1 0} {
        set points {}
        foreach value $readLevels v [lsearch -all $readLevels *] {
            set time [dict get $times [list $mrIndex $v $others]]
            lappend points $value [expr {$time < 0 ? Inf : $time}]
        }
        # a level next to a read that never happens reads never
        set index 0
        while {$index < [llength $readLevels] - 1 && $level > [lindex $readLevels [expr {$index + 1}]]} {
            incr index
        }
        if {[lindex $points [expr {2 * $index + 1}]] == Inf || [lindex $points [expr {2 * $index + 3}]] == Inf} {
            return Inf
        }
        set time [Between $points $level]
        if {$time eq ""} {
            return Inf
        }
        set slowest [expr {max($slowest, $time)}]
    }
    expr {$slowest * 1e9}
}

# Linear interpolation in {x y ...} with rising x, or "" outside it
proc ::siret::figures::Between {points x} {
    if {$x < [lindex $points 0] || $x > [lindex $points end-1]} {
        return ""
    }
    ::siret::retention::interpolate $points $x
}

# Retention in seconds from the MW leakage with WBL at VDD (ZERO) and at
# 0 V (ONE), the MR leakage GATE, both coupling tables and the read table
proc ::siret::figures::retention {zero one gate coupling reads supply where} {
    set fits [dict create]
    foreach stored {0 1} mw [list $zero $one] {
        set points {}
        foreach {level current} $mw {- gateCurrent} $gate {
            lappend points $level [expr {$current + $gateCurrent}]
        }
        dict set fits $stored [::siret::leakage::fit $stored $points $where]
    }
    set capacitance [list 0 [dict get $coupling 0 total] $supply [dict get $coupling 1 total]]
    ::siret::retention::predict $fits $capacitance [::siret::coupling::held $coupling $supply] $reads
}
