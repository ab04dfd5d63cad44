# ngspice decks of the search's grid and the parsers of their output

package require Tcl 8.6
package require siret::spice
package require siret::leakage
package require siret::grid
package provide siret::decks 0.1

namespace eval ::siret::decks {
    namespace export deck device prints pwl edges sample_wwl devices_deck parse_devices leakage_deck \
        steps_deck parse_steps writes_deck parse_writes read_table_deck parse_read_table read_time_deck \
        parse_read_time

    # levels of the read table and of the read time
    variable readStep 0.1
    variable readLevels {0.0 0.1 0.2 0.3 0.4}
}

# Text of a deck: its title, models and conditions, the supply, the
# NETLIST lines and a control section of CONTROL lines
proc ::siret::decks::deck {title header netlist control} {
    join [list "* $title" $header "Vdd vdd 0 {vdd}" {*}$netlist ".control" {*}$control ".endc" ".end"] \n
}

# Device lines of a kit MOSFET
proc ::siret::decks::device {name d g s b model w l {extra ""}} {
    string trim "$name $d $g $s $b $model w=${w}u l=${l}u pre_layout=0 $extra"
}

# The unselected read devices of a column as one device with a finger
# for each, and the junctions of as many single devices
proc ::siret::decks::Others {name d g s b model w l cells} {
    set count [expr {$cells - 1}]
    set z1 0.34
    set area [format %.6g [expr {$count * $w * $z1}]]
    set perimeter [format %.6g [expr {$count * 2 * ($w + $z1)}]]
    device $name $d $g $s $b $model [format %.6g [expr {$count * $w}]] $l \
        "ng=$count as=${area}p ad=${area}p ps=${perimeter}u pd=${perimeter}u"
}

# Print lines for many names, a few to a line
proc ::siret::decks::prints {names} {
    set lines {}
    for {set index 0} {$index < [llength $names]} {incr index 8} {
        lappend lines "print [join [lrange $names $index [expr {$index + 7}]]]"
    }
    return $lines
}

# Piecewise-linear source of {time level ...}, times in s
proc ::siret::decks::pwl {points} {
    set parts {}
    foreach {time level} $points {
        lappend parts [expr {$time == 0 ? 0 : [format %.6gn [expr {$time * 1e9}]]}] $level
    }
    return "pwl([join $parts])"
}

# 50% points in s of the edges of {time level ...} that fall (SENSE fall)
# or rise (rise)
proc ::siret::decks::edges {points sense} {
    set edges {}
    foreach {time level} [lrange $points 0 end-2] {next high} [lrange $points 2 end] {
        if {$sense eq "fall" ? $high < $level : $high > $level} {
            lappend edges [expr {($time + $next) / 2}]
        }
    }
    return $edges
}

# WWL of the write decks, asserted from the hold level HOLD to LOW
proc ::siret::decks::WriteWwl {hold low} {
    list 0 $hold 0.1e-9 $hold 0.35e-9 $low
}

# WWL of the sample write decks: a write, a return and a second write
proc ::siret::decks::sample_wwl {hold low} {
    list 0 $hold 0.1e-9 $hold 0.35e-9 $low 3e-9 $low 4.25e-9 $hold 6e-9 $hold 6.25e-9 $low
}

# RWL of the read decks, rising to HIGH
proc ::siret::decks::ReadRwl {high} {
    list 0 0 0.2e-9 0 0.45e-9 $high
}

# 50% points of the write and read decks; the levels only set the sense
proc ::siret::decks::WwlHalf {} {
    lindex [edges [WriteWwl 1 0] fall] 0
}

proc ::siret::decks::RwlHalf {} {
    lindex [edges [ReadRwl 1] rise] 0
}

# Device capacitance on SN of every MW and MR size at the two stored
# levels, from one operating point, with SN and WBL at the level as in
# ::siret::coupling::devices
proc ::siret::decks::devices_deck {grid models corner temperature supply hold} {
    lassign $models mwModel mrModel
    set netlist {}
    set control {}
    set names {}
    foreach stored {0 1} level [list 0 $supply] {
        lappend netlist "Vsn$stored sn$stored 0 $level" "Vwbl$stored wbl$stored 0 $level"
        foreach size [::siret::grid::mw_sizes $grid] index [lsearch -all [::siret::grid::mw_sizes $grid] *] {
            set name w${index}s$stored
            set device "@n.x$name.n$mwModel"
            lappend netlist [device X$name sn$stored wwl wbl$stored vdd $mwModel {*}$size]
            lappend control "let ${name}_wwl = abs($device\[cdg\]) + $device\[cgdol\]" \
                "let ${name}_wbl = abs($device\[cds\])" \
                "let ${name}_vdd = abs($device\[cdb\]) + $device\[cjd\]"
            lappend names ${name}_wwl ${name}_wbl ${name}_vdd
        }
        foreach size [::siret::grid::mr_sizes $grid] index [lsearch -all [::siret::grid::mr_sizes $grid] *] {
            set name r${index}s$stored
            set device "@n.x$name.n$mrModel"
            lappend netlist [device X$name rbl sn$stored rwl vdd $mrModel {*}$size]
            lappend control "let ${name}_vdd = abs($device\[cgb\])" \
                "let ${name}_rwl = abs($device\[cgs\]) + $device\[cgsol\]" \
                "let ${name}_rbl = abs($device\[cgd\]) + $device\[cgdol\]" \
                "let ${name}_vth = $device\[vth\]"
            lappend names ${name}_vdd ${name}_rwl ${name}_rbl ${name}_vth
        }
    }
    list [deck "SN device capacitance of the grid's sizes at both stored levels" \
        [::siret::spice::header $corner $temperature $supply] \
        [list "Vwwl wwl 0 $hold" "Vrwl rwl 0 0" "Vrbl rbl 0 0" {*}$netlist] \
        [list "op" {*}$control {*}[prints $names]]] $names
}

# {mw {index stored} {WWL WBL VDD} mr {index stored} {VDD RWL RBL vth}}
proc ::siret::decks::parse_devices {log file names} {
    set found [::siret::spice::values $log $file $names]
    set table [dict create mw {} mr {}]
    dict for {name value} $found {
        regexp {^([wr])([0-9]+)s([01])_([a-z]+)$} $name -> kind index stored terminal
        set key [expr {$kind eq "w" ? "mw" : "mr"}]
        set terminal [expr {$terminal eq "vth" ? "vth" : [string toupper $terminal]}]
        dict set table $key [list $index $stored] $terminal $value
    }
    return $table
}

# Current into SN against the SN level for every MW size with WBL at VDD
# (a stored 0) and at 0 V (a stored 1), and for every MR size, from one DC
# sweep as in ::siret::leakage::sweep
proc ::siret::decks::leakage_deck {grid models corner temperature supply hold} {
    lassign $models mwModel mrModel
    set mws [::siret::grid::mw_sizes $grid]
    set mrs [::siret::grid::mr_sizes $grid]
    set lines {}
    set vectors {}
    set index 0
    foreach size $mws {
        foreach stored {0 1} wbl {vdd 0} {
            set name l${index}s$stored
            lappend lines [device X$name $name wwl $wbl vdd $mwModel {*}$size] "V$name sweep $name 0"
            lappend vectors $name
        }
        incr index
    }
    set index 0
    foreach size $mrs {
        set name g$index
        lappend lines [device X$name rbl $name rwl vdd $mrModel {*}$size] "V$name sweep $name 0"
        lappend vectors $name
        incr index
    }
    set step $::siret::leakage::step
    set lets [lmap name $vectors {string cat "let i_$name = -i(v$name)"}]
    list [deck "SN leakage of the grid's sizes against the SN level" \
        [::siret::spice::header $corner $temperature $supply] [list \
            ".option abstol=1e-16" \
            "Vwwl wwl 0 $hold" \
            "Vrwl rwl 0 0" \
            "Vrbl rbl 0 0" \
            "Vsweep sweep 0 0" \
            {*}$lines] [list \
            "dc Vsweep [expr {-$::siret::leakage::below}] [expr {$supply + $::siret::leakage::above + $step / 2}] $step" \
            {*}$lets \
            "wrdata leakage.txt [join [lmap name $vectors {string cat i_$name}]]"]] $vectors
}

# SN step over the WWL return for every MW size and VWWL_ON at both
# stored levels, SN's other capacitance OTHERS farads to VDD by level and
# WIRED farads of drawn WWL coupling, as in ::siret::coupling::swing_step
proc ::siret::decks::steps_deck {grid models corner temperature supply hold others wired} {
    lassign $models mwModel
    set mws [::siret::grid::mw_sizes $grid]
    set levels [dict get $grid vwwl_on_v]
    set lines {}
    set names {}
    set control {}
    foreach low $levels k [lsearch -all $levels *] {
        lappend lines "Vwwl$k wwl$k 0 pwl(0 $low 2n $low 3.25n $hold)"
    }
    lappend lines "Vwbl0 wbl0 0 0" "Vwbl1 wbl1 0 {vdd}"
    set index 0
    foreach size $mws {
        foreach k [lsearch -all $levels *] {
            foreach stored {0 1} level [list 0 $supply] {
                set name s${index}k${k}s$stored
                lappend lines [device X$name $name wwl$k wbl$stored vdd $mwModel {*}$size] \
                    "Co$name $name vdd [dict get $others $stored]" \
                    "Cw$name $name wwl$k $wired" \
                    ".ic v($name)=$level"
                lappend control "meas tran b_$name find v($name) at=2n" \
                    "meas tran a_$name find v($name) at=6n" \
                    "let d_$name = a_$name - b_$name"
                lappend names d_$name
            }
        }
        incr index
    }
    list [deck "SN step over the WWL return, the grid's MW sizes and VWWL_ON levels" \
        [::siret::spice::header $corner $temperature $supply] $lines [list \
            "tran 20p 6n 0 50p" \
            {*}$control \
            {*}[prints $names]]] $names
}

# {index k stored} to the step in V
proc ::siret::decks::parse_steps {log file names} {
    set found [::siret::spice::values $log $file $names]
    set table [dict create]
    dict for {name value} $found {
        regexp {^d_s([0-9]+)k([0-9]+)s([01])$} $name -> index k stored
        dict set table [list $index $k $stored] $value
    }
    return $table
}

# Write of 0 and of 1 for every MW size and VWWL_ON, with SN's other
# capacitance at each of CAPS farads to VDD and WIRED farads to WWL. WWL
# asserts with a 0.2 ns edge; the time runs from its 50% point until SN
# has covered 90% of the way, or is -1 where SN never gets there.
proc ::siret::decks::writes_deck {grid models corner temperature supply hold caps wired end} {
    lassign $models mwModel
    set mws [::siret::grid::mw_sizes $grid]
    set levels [dict get $grid vwwl_on_v]
    set lines {}
    set control {}
    set names {}
    foreach low $levels k [lsearch -all $levels *] {
        lappend lines "Vwwl$k wwl$k 0 [pwl [WriteWwl $hold $low]]"
    }
    lappend lines "Vwbl0 wbl0 0 0" "Vwbl1 wbl1 0 {vdd}"
    set index 0
    foreach size $mws {
        foreach k [lsearch -all $levels *] {
            foreach cap $caps c [lsearch -all $caps *] {
                foreach written {0 1} start [list $supply 0] {
                    set name t${index}k${k}c${c}d$written
                    lappend lines [device X$name $name wwl$k wbl$written vdd $mwModel {*}$size] \
                        "Co$name $name vdd $cap" \
                        "Cw$name $name wwl$k $wired" \
                        ".ic v($name)=$start"
                    if {$written == 0} {
                        set threshold [expr {0.1 * $supply}]
                        lappend control "if vecmin(v($name)) lt $threshold" \
                            "  meas tran x_$name when v($name)=$threshold fall=1"
                    } else {
                        set threshold [expr {0.9 * $supply}]
                        lappend control "if vecmax(v($name)) gt $threshold" \
                            "  meas tran x_$name when v($name)=$threshold rise=1"
                    }
                    lappend control "else" "  let x_$name = -1" "end"
                    lappend names x_$name
                }
            }
        }
        incr index
    }
    list [deck "write of 0 and 1, the grid's MW sizes and VWWL_ON levels" \
        [::siret::spice::header $corner $temperature $supply] $lines [list \
            "tran 20p $end 0 50p" \
            {*}$control \
            {*}[prints $names]]] $names
}

# {index k c written} to the write time in s, or -1
proc ::siret::decks::parse_writes {log file names} {
    set found [::siret::spice::values $log $file $names]
    set table [dict create]
    dict for {name value} $found {
        regexp {^x_t([0-9]+)k([0-9]+)c([0-9]+)d([01])$} $name -> index k c written
        if {$value >= 0} {
            set value [expr {$value - [WwlHalf]}]
        }
        dict set table [list $index $k $c $written] $value
    }
    return $table
}

# A read column NAME: the cell read, its SN floating from LEVEL on MR,
# the wiring WIRES and REST farads to VDD, the other cells with their SN
# on node GATE, the pre-discharge device and the RBL wiring, RBL from 0 V
proc ::siret::decks::Column {name gate level model size cells wires rblWiring rest} {
    list [device XR$name $name n$name rwl vdd $model {*}$size] \
        [Others XO$name $name $gate 0 vdd $model {*}$size $cells] \
        "XP$name $name 0 0 0 sg13_lv_nmos w=0.5u l=0.13u" \
        "Cb$name $name 0 [expr {$cells * $rblWiring}]" \
        "Cr$name n$name rwl [dict get $wires RWL]" \
        "Cq$name n$name $name [dict get $wires RBL]" \
        "Cv$name n$name vdd $rest" \
        ".ic v(n$name)=$level v($name)=0"
}

# SN's capacitance to VDD in a read column: the wiring but RWL's and
# RBL's, and MW's capacitance MWCAP
proc ::siret::decks::Rest {wires mwCap} {
    expr {[tcl::mathop::+ {*}[dict values $wires]] - [dict get $wires RWL] - [dict get $wires RBL] + $mwCap}
}

# A read deck: RWL rises with a 0.2 ns edge and the run ends 5.2 ns after
# its 50% point
proc ::siret::decks::ReadDeck {title corner temperature supply lines control names} {
    list [deck $title [::siret::spice::header $corner $temperature $supply] \
        [list "Vrwl rwl 0 [pwl [ReadRwl "{vdd}"]]" {*}$lines] \
        [list "tran 20p [expr {[RwlHalf] + 5.2e-9}] 0 50p" {*}$control {*}[prints $names]]] $names
}

# RBL 5 ns after RWL's 50% point against the SN of the cell read, for
# every MR size, the other cells of the column holding the same level, as
# in ::siret::retention::read_table. The SN read floats on MR, its wiring
# WIRES and MW's capacitance MWCAP to VDD.
proc ::siret::decks::read_table_deck {grid models corner temperature supply wires rblWiring mwCap cells} {
    variable readStep
    lassign $models mwModel mrModel
    set rest [Rest $wires $mwCap]
    set count [expr {int(round(($supply + 0.3) / $readStep)) + 1}]
    set lines {}
    set control {}
    set names {}
    for {set v 0} {$v < $count} {incr v} {
        lappend lines "Vo$v o$v 0 [format %.3f [expr {$v * $readStep}]]"
    }
    set index 0
    foreach size [::siret::grid::mr_sizes $grid] {
        for {set v 0} {$v < $count} {incr v} {
            set level [format %.3f [expr {$v * $readStep}]]
            set name q${index}v$v
            lappend lines {*}[Column $name o$v $level $mrModel $size $cells $wires $rblWiring $rest]
            lappend control "meas tran r_$name find v($name) at=[expr {[RwlHalf] + 5e-9}]"
            lappend names r_$name
        }
        incr index
    }
    ReadDeck "RBL 5 ns into a read against SN, the grid's MR sizes" $corner $temperature $supply $lines $control $names
}

# MR index to {level rbl ...}
proc ::siret::decks::parse_read_table {log file names} {
    variable readStep
    set found [::siret::spice::values $log $file $names]
    set table [dict create]
    foreach name $names {
        regexp {^r_q([0-9]+)v([0-9]+)$} $name -> index v
        dict lappend table $index [format %.3f [expr {$v * $readStep}]] [dict get $found $name]
    }
    return $table
}

# Read time of a stored 0 on a column of CELLS cells for every MR size and
# SN level of LEVELS, the other cells holding 1 (others 1) or the same 0
# (others 0), from RWL's 50% point until RBL has risen 100 mV, or -1
proc ::siret::decks::read_time_deck {grid models corner temperature supply wires rblWiring mwCap cells} {
    variable readLevels
    lassign $models mwModel mrModel
    set rest [Rest $wires $mwCap]
    set lines [list "Vhigh high 0 {vdd}"]
    set control {}
    set names {}
    foreach level $readLevels v [lsearch -all $readLevels *] {
        lappend lines "Vo$v o$v 0 $level"
    }
    set index 0
    foreach size [::siret::grid::mr_sizes $grid] {
        foreach level $readLevels v [lsearch -all $readLevels *] {
            foreach others {1 0} gate [list high o$v] {
                set name p${index}v${v}o$others
                lappend lines {*}[Column $name $gate $level $mrModel $size $cells $wires $rblWiring $rest]
                lappend control "if vecmax(v($name)) gt 0.1" \
                    "  meas tran y_$name when v($name)=0.1 rise=1" \
                    "else" "  let y_$name = -1" "end"
                lappend names y_$name
            }
        }
        incr index
    }
    ReadDeck "read time of a stored 0, the grid's MR sizes" $corner $temperature $supply $lines $control $names
}

# {index v others} to the read time in s, or -1
proc ::siret::decks::parse_read_time {log file names} {
    set found [::siret::spice::values $log $file $names]
    set table [dict create]
    dict for {name value} $found {
        regexp {^y_p([0-9]+)v([0-9]+)o([01])$} $name -> index v others
        if {$value >= 0} {
            set value [expr {$value - [RwlHalf]}]
        }
        dict set table [list $index $v $others] $value
    }
    return $table
}
