# Conditions of the grid's decks, their runs and the tables they give

package require Tcl 8.6
package require siret::spice
package require siret::leakage
package require siret::grid
package require siret::decks
package provide siret::tables 0.1

namespace eval ::siret::tables {
    namespace export tables read_tables between describe step_others write_load

    variable corners {tt ss ff sf fs}
    variable temperatures {-40 85}
    variable crossings {1.08 1.32}

    # write decks: SN capacitance other than MW's own, bracketing the grid
    variable writeCaps {1.5e-15 3.5e-15}
    variable writeEnd 4.5e-9
}

# Conditions {corner temperature supply} of each kind of deck
proc ::siret::tables::Conditions {target} {
    variable corners
    variable temperatures
    variable crossings
    set supply [dict get $target supply]
    set hot [dict get $target temperature]
    set rowTemperatures [lsort -real -unique [concat $temperatures $hot]]
    set conditions [dict create devices {} leakage {} steps {} writes {} reads {} times {}]
    foreach corner $corners {
        foreach temperature $rowTemperatures {
            dict lappend conditions devices [list $corner $temperature $supply]
            dict lappend conditions steps [list $corner $temperature $supply]
        }
        foreach temperature $rowTemperatures {
            dict lappend conditions times [list $corner $temperature $supply]
        }
        dict lappend conditions leakage [list $corner $hot $supply]
        dict lappend conditions reads [list $corner $hot $supply]
    }
    foreach temperature $temperatures {
        foreach level [concat $supply $crossings] {
            dict lappend conditions writes [list ss $temperature $level]
            if {$level != $supply} {
                dict lappend conditions devices [list ss $temperature $level]
            }
        }
    }
    return $conditions
}

# A condition as text
proc ::siret::tables::describe {condition} {
    lassign $condition corner temperature supply
    return "$corner, $temperature C, $supply V"
}

proc ::siret::tables::Folder {folder kind condition} {
    file join $folder $kind [join $condition _]
}

# SN's linear capacitance in the step and write decks of one condition,
# by stored level: the wiring but WWL's and the middle MR size's device
# capacitance
proc ::siret::tables::step_others {grid devices wires} {
    set middle [expr {[llength [::siret::grid::mr_sizes $grid]] / 2}]
    set wiring [expr {[tcl::mathop::+ {*}[dict values $wires]] - [dict get $wires WWL]}]
    set others [dict create]
    foreach stored {0 1} {
        set mr [dict get $devices mr [list $middle $stored]]
        dict set others $stored [expr {$wiring + [dict get $mr VDD] + [dict get $mr RWL] + [dict get $mr RBL]}]
    }
    return $others
}

# SN's capacitance in a write other than MW's own and the drawn WWL
# coupling: the other wiring and MR's capacitance, the mean of both levels
proc ::siret::tables::write_load {devices wires mrIndex} {
    set load [expr {[tcl::mathop::+ {*}[dict values $wires]] - [dict get $wires WWL]}]
    foreach level {0 1} {
        set mr [dict get $devices mr [list $mrIndex $level]]
        set load [expr {$load + ([dict get $mr VDD] + [dict get $mr RWL] + [dict get $mr RBL]) / 2}]
    }
    return $load
}

# MW's capacitance on SN at its smallest size, the mean of both levels
proc ::siret::tables::MwCap {devices} {
    set total 0.0
    foreach stored {0 1} {
        set mw [dict get $devices mw [list 0 $stored]]
        set total [expr {$total + [dict get $mw WWL] + [dict get $mw WBL] + [dict get $mw VDD]}]
    }
    expr {$total / 2}
}

# Every deck of the grid, run WORKERS at a time, and their tables:
# {devices {condition table} leakage ... steps ... writes ... reads ... times ...
# step_others ...}, step_others being the SN capacitance that each step deck
# simulated besides MW's own, by stored level
proc ::siret::tables::tables {grid target models wires rblWiring folder workers {reuse 0}} {
    variable writeCaps
    variable writeEnd
    set supply [dict get $target supply]
    set conditions [Conditions $target]
    set wired [dict get $wires WWL]

    # operating points first, since the other decks take capacitance from them
    set runs {}
    set names {}
    foreach condition [dict get $conditions devices] {
        lassign [::siret::decks::devices_deck $grid $models {*}$condition $supply] deck vectors
        lappend runs [Folder $folder devices $condition] $deck
        lappend names $vectors
    }
    set tables [dict create]
    foreach log [::siret::spice::run_all $runs $workers $reuse] condition [dict get $conditions devices] vectors $names {
        dict set tables devices $condition [::siret::decks::parse_devices $log [file join [Folder $folder devices $condition] run.log] $vectors]
    }

    set runs {}
    set parsers {}
    foreach condition [dict get $conditions leakage] {
        lassign [::siret::decks::leakage_deck $grid $models {*}$condition $supply] deck vectors
        set where [Folder $folder leakage $condition]
        lappend runs $where $deck
        lappend parsers [list leakage $condition [list ::siret::leakage::read_columns [file join $where leakage.txt] $vectors [lindex $condition 2]]]
    }
    foreach condition [dict get $conditions steps] {
        set others [step_others $grid [dict get $tables devices $condition] $wires]
        dict set tables step_others $condition $others
        lassign [::siret::decks::steps_deck $grid $models {*}$condition $supply $others $wired] deck vectors
        set where [Folder $folder steps $condition]
        lappend runs $where $deck
        lappend parsers [list steps $condition [list ::siret::decks::parse_steps @log [file join $where run.log] $vectors]]
    }
    foreach condition [dict get $conditions writes] {
        lassign [::siret::decks::writes_deck $grid $models {*}$condition $supply $writeCaps $wired $writeEnd] deck vectors
        set where [Folder $folder writes $condition]
        lappend runs $where $deck
        lappend parsers [list writes $condition [list ::siret::decks::parse_writes @log [file join $where run.log] $vectors]]
    }
    lassign [ReadRuns $grid $target $models $wires $rblWiring [dict get $tables devices] $folder] readRuns readParsers
    lappend runs {*}$readRuns
    lappend parsers {*}$readParsers
    foreach log [::siret::spice::run_all $runs $workers $reuse] parser $parsers {
        lassign $parser kind condition command
        dict set tables $kind $condition [{*}[lmap word $command {expr {$word eq "@log" ? $log : $word}}]]
    }
    return $tables
}

# Runs and parsers of the read table and read time decks at the wiring
# WIRES and RBLWIRING, MW's capacitance taken from DEVICES
proc ::siret::tables::ReadRuns {grid target models wires rblWiring devices folder} {
    set cells [dict get $target bitline_cells]
    set conditions [Conditions $target]
    set runs {}
    set parsers {}
    foreach {kind build parse} {reads read_table_deck parse_read_table times read_time_deck parse_read_time} {
        foreach condition [dict get $conditions $kind] {
            set mwCap [MwCap [dict get $devices $condition]]
            lassign [::siret::decks::$build $grid $models {*}$condition $wires $rblWiring $mwCap $cells] deck vectors
            set where [Folder $folder $kind $condition]
            lappend runs $where $deck
            lappend parsers [list $kind $condition [list ::siret::decks::$parse @log [file join $where run.log] $vectors]]
        }
    }
    list $runs $parsers
}

# The read table and read time decks alone, at another wiring: {reads ... times ...}
proc ::siret::tables::read_tables {grid target models wires rblWiring devices folder workers {reuse 0}} {
    lassign [ReadRuns $grid $target $models $wires $rblWiring $devices $folder] runs parsers
    set tables [dict create]
    foreach log [::siret::spice::run_all $runs $workers $reuse] parser $parsers {
        lassign $parser kind condition command
        dict set tables $kind $condition [{*}[lmap word $command {expr {$word eq "@log" ? $log : $word}}]]
    }
    return $tables
}

# TABLES with its read tables taken WEIGHT of the way from its own to those
# of UPPER, {reads ... times ...} at another wiring. A read time that never
# happens (-1) on either side never happens between them.
proc ::siret::tables::between {tables upper weight} {
    if {$weight < -1e-9 || $weight > 1 + 1e-9} {
        return -code error -errorcode {SIRET TABLES WEIGHT} \
            "read tables: weight [format %.4g $weight] is outside the two wirings that were simulated"
    }
    if {$weight <= 1e-9} {
        return $tables
    }
    set exact [expr {$weight >= 1 - 1e-9}]
    dict for {condition table} [dict get $tables reads] {
        set mixed [dict create]
        dict for {index points} $table {
            set other [dict get $upper reads $condition $index]
            dict set mixed $index [lmap {level rbl} $points {level2 rbl2} $other {
                if {$level != $level2} {
                    return -code error -errorcode {SIRET TABLES LEVELS} \
                        "read tables of [describe $condition]: levels $level and $level2 differ"
                }
                list $level [expr {$exact ? $rbl2 : $rbl + ($rbl2 - $rbl) * $weight}]
            }]
            dict set mixed $index [concat {*}[dict get $mixed $index]]
        }
        dict set tables reads $condition $mixed
    }
    dict for {condition table} [dict get $tables times] {
        set mixed [dict create]
        dict for {key time} $table {
            set other [dict get $upper times $condition $key]
            if {$exact} {
                dict set mixed $key $other
            } elseif {$time < 0 || $other < 0} {
                dict set mixed $key -1
            } else {
                dict set mixed $key [expr {$time + ($other - $time) * $weight}]
            }
        }
        dict set tables times $condition $mixed
    }
    return $tables
}
