# Sizing search of the 2T gain cell over a fixed grid of sizes and levels

package require Tcl 8.6
package require siret::spice
package require siret::target
package require siret::coupling
package require siret::leakage
package require siret::retention
package require siret::predict
package provide siret::search 0.1

namespace eval ::siret::search {
    namespace export points limits reach meets least worst worst_sample judge order walk areas tables \
        figures evaluate samples confirm run write_sizes write_table

    variable grid [dict create \
        mw_w_um   {0.30 0.40 0.50} \
        mw_l_um   {0.40 0.52 0.64 0.76 0.88 1.00} \
        mr_w_um   {0.30 0.40 0.50} \
        mr_l_um   {0.13 0.20 0.30} \
        vwwl_on_v {-0.8 -0.9 -1.0 -1.1 -1.2 -1.3 -1.4 -1.5}]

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

    # Rows of the specification the search holds, their figure and sense
    variable rows {
        retention {figure retention.t_ret_us sense min margin 1.5}
        write     {figure write.t_write_ns   sense max margin 1.3}
        read      {figure read.t_read_ns     sense max margin 1.3}
        disturb   {figure disturb.dv_wwl_mv  sense max margin 0.8}
    }

    variable corners {tt ss ff sf fs}
    variable temperatures {-40 85}
    variable crossings {1.08 1.32}
    variable samples 40
    variable seed 1

    # write decks: SN capacitance other than MW's own, bracketing the grid
    variable writeCaps {1.5e-15 3.5e-15}
    variable writeEnd 4.5e-9
    # read decks: the levels of the read table and of the read time
    variable readStep 0.1
    variable readLevels {0.0 0.1 0.2 0.3 0.4}
    # candidates taken through mismatch and the transient confirmation
    variable tries 12
    variable areaTries 3
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

proc ::siret::search::Fail {kind where message} {
    return -code error -errorcode [list SIRET SEARCH $kind] "$where: $message"
}

# Points of the grid as dicts, in a fixed order
proc ::siret::search::points {grid} {
    set points {}
    foreach mwW [dict get $grid mw_w_um] {
        foreach mwL [dict get $grid mw_l_um] {
            foreach mrW [dict get $grid mr_w_um] {
                foreach mrL [dict get $grid mr_l_um] {
                    foreach level [dict get $grid vwwl_on_v] {
                        lappend points [dict create mw_w_um $mwW mw_l_um $mwL mr_w_um $mrW \
                            mr_l_um $mrL vwwl_on_v $level]
                    }
                }
            }
        }
    }
    return $points
}

# {width length} pairs of one device in the grid, widths outermost
proc ::siret::search::Sizes {grid device} {
    set sizes {}
    foreach w [dict get $grid ${device}_w_um] {
        foreach l [dict get $grid ${device}_l_um] {
            lappend sizes [list $w $l]
        }
    }
    return $sizes
}

proc ::siret::search::MwSizes {grid} {
    Sizes $grid mw
}

proc ::siret::search::MrSizes {grid} {
    Sizes $grid mr
}

# Limits of the area row and the four rows of the search from the
# specification's limits file: each [[spec]] table's name, figure and its
# min or max
proc ::siret::search::limits {file} {
    variable rows
    set text [::siret::spice::slurp $file "limits file"]
    set found [dict create]
    set current {}
    set number 0
    foreach line [concat [split $text \n] {{[[end]]}}] {
        incr number
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            if {[dict exists $current name]} {
                set name [dict get $current name]
                if {[dict exists $rows $name] || $name eq "area"} {
                    if {[dict exists $found $name]} {
                        Fail LIMITS $file "row $name is given twice"
                    }
                    dict set found $name $current
                }
            }
            set current {}
            continue
        }
        if {[regexp {^name\s*=\s*"([^"]*)"$} $line -> name]} {
            dict set current name $name
        } elseif {[regexp {^(min|max)\s*=\s*(\S+)$} $line -> key value]} {
            if {![regexp {^[+-]?[0-9]+(\.[0-9]*)?([eE][+-]?[0-9]+)?$} $value]} {
                Fail LIMITS $file:$number "$key $value is not a number"
            }
            dict set current $key $value
        } elseif {[regexp {^figure\s*=\s*"([^"]*)"$} $line -> figure]} {
            dict set current figure $figure
        }
    }
    set limits [dict create]
    if {![dict exists $found area] || ![dict exists $found area max]} {
        Fail LIMITS $file "no row area with a max"
    }
    dict set limits area [dict get $found area max]
    dict for {name row} $rows {
        if {![dict exists $found $name]} {
            Fail LIMITS $file "no row $name"
        }
        set spec [dict get $found $name]
        set sense [dict get $row sense]
        if {![dict exists $spec $sense]} {
            Fail LIMITS $file "row $name has no $sense"
        }
        if {![dict exists $spec figure] || [dict get $spec figure] ne [dict get $row figure]} {
            Fail LIMITS $file "row $name does not hold [dict get $row figure]"
        }
        dict set limits $name [dict get $spec $sense]
    }
    return $limits
}

# Reach of a figure against its row: the figure over the bar set by the
# margin (retention), or the bar over the figure (write, read, disturb),
# so that 1 or more reaches the margin. A missing figure reaches nothing.
proc ::siret::search::reach {row figure limit} {
    variable rows
    set margin [dict get $rows $row margin]
    if {$figure eq "" || $figure < 0 || $figure == Inf} {
        if {$row eq "retention" && $figure == Inf} {
            return Inf
        }
        return 0.0
    }
    if {[dict get $rows $row sense] eq "min"} {
        return [expr {$figure / ($limit * $margin)}]
    }
    if {$row eq "disturb"} {
        set bar [expr {$limit * $margin}]
    } else {
        set bar [expr {$limit / $margin}]
    }
    if {$figure == 0} {
        return Inf
    }
    expr {$bar / $figure}
}

# Whether a figure meets its row's limit, without margin
proc ::siret::search::meets {row figure limit} {
    variable rows
    if {$figure eq "" || $figure < 0} {
        return 0
    }
    if {[dict get $rows $row sense] eq "min"} {
        return [expr {$figure >= $limit}]
    }
    expr {$figure != Inf && $figure <= $limit}
}

# The least of a dict of reaches and the row it belongs to; the first
# row wins a tie
proc ::siret::search::least {reaches} {
    set binding {}
    set value Inf
    dict for {row reach} $reaches {
        if {$binding eq {} || $reach < $value} {
            set binding $row
            set value $reach
        }
    }
    list $binding $value
}

# Largest of a list {key figure ...}, and smallest, with the key
proc ::siret::search::Largest {pairs} {
    set best {}
    foreach {key figure} $pairs {
        if {$best eq {} || $figure > [lindex $best 1]} {
            set best [list $key $figure]
        }
    }
    return $best
}

proc ::siret::search::Smallest {pairs} {
    set best {}
    foreach {key figure} $pairs {
        if {$best eq {} || $figure < [lindex $best 1]} {
            set best [list $key $figure]
        }
    }
    return $best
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

# Bits of the drawn array and its area at every MW and MR size of the
# grid from the layout generator, as {bits N areas {{mwW mwL mrW mrL} um2
# ...}}. SIZES is a sizes file that gives the other settings.
proc ::siret::search::areas {grid sizes folder} {
    global env
    variable root
    file mkdir $folder
    set lines {}
    foreach mw [MwSizes $grid] {
        foreach mr [MrSizes $grid] {
            lappend lines "$mw $mr"
        }
    }
    set gridFile [file join $folder grid.txt]
    set channel [open $gridFile w]
    puts $channel [join $lines \n]
    close $channel

    set temporary [file join $folder tmp]
    file mkdir $temporary
    set klayout [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech klayout]
    if {[catch {
        exec env KLAYOUT_PATH=$klayout TMPDIR=[file normalize $temporary] PDK=ihp-sg13g2 \
            klayout -zz -r [file join $root layout area.py] -rd sizes=[file normalize $sizes] \
            -rd grid=[file normalize $gridFile] 2>@1
    } output]} {
        Fail AREA $gridFile "the layout generator refused the grid: [string trim $output]"
    }
    ParseAreas $output $gridFile $lines
}

# Bits and areas from the output of layout/area.py for the grid file
# GRIDFILE of the points LINES
proc ::siret::search::ParseAreas {output gridFile lines} {
    set outputLines [split [string trim $output] \n]
    if {![regexp {^bits ([1-9][0-9]*)$} [lindex $outputLines 0] -> bits]} {
        Fail AREA "area.py output line 1" "expected the bits of the array, got \"[lindex $outputLines 0]\""
    }
    set table [dict create]
    set number 1
    foreach line [lrange $outputLines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 7 || ![string is double -strict [lindex $fields 6]]} {
            Fail AREA "area.py output line $number" "expected 4 sizes, 2 pitches and an area, got \"$line\""
        }
        dict set table [lrange $fields 0 3] [lindex $fields 6]
    }
    foreach line $lines {
        if {![dict exists $table $line]} {
            Fail AREA $gridFile "the layout generator gave no area for $line"
        }
    }
    dict create bits $bits areas $table
}

# Text of a deck: its title, models and conditions, the supply, the
# NETLIST lines and a control section of CONTROL lines
proc ::siret::search::Deck {title header netlist control} {
    join [list "* $title" $header "Vdd vdd 0 {vdd}" {*}$netlist ".control" {*}$control ".endc" ".end"] \n
}

# Device lines of a kit MOSFET
proc ::siret::search::Device {name d g s b model w l {extra ""}} {
    string trim "$name $d $g $s $b $model w=${w}u l=${l}u pre_layout=0 $extra"
}

# The unselected read devices of a column as one device with a finger
# for each, and the junctions of as many single devices
proc ::siret::search::Others {name d g s b model w l cells} {
    set count [expr {$cells - 1}]
    set z1 0.34
    set area [format %.6g [expr {$count * $w * $z1}]]
    set perimeter [format %.6g [expr {$count * 2 * ($w + $z1)}]]
    Device $name $d $g $s $b $model [format %.6g [expr {$count * $w}]] $l \
        "ng=$count as=${area}p ad=${area}p ps=${perimeter}u pd=${perimeter}u"
}

# Print lines for many names, a few to a line
proc ::siret::search::Prints {names} {
    set lines {}
    for {set index 0} {$index < [llength $names]} {incr index 8} {
        lappend lines "print [join [lrange $names $index [expr {$index + 7}]]]"
    }
    return $lines
}

# Piecewise-linear source of {time level ...}, times in s
proc ::siret::search::Pwl {points} {
    set parts {}
    foreach {time level} $points {
        lappend parts [expr {$time == 0 ? 0 : [format %.6gn [expr {$time * 1e9}]]}] $level
    }
    return "pwl([join $parts])"
}

# 50% points in s of the edges of {time level ...} that fall (SENSE fall)
# or rise (rise)
proc ::siret::search::Edges {points sense} {
    set edges {}
    foreach {time level} [lrange $points 0 end-2] {next high} [lrange $points 2 end] {
        if {$sense eq "fall" ? $high < $level : $high > $level} {
            lappend edges [expr {($time + $next) / 2}]
        }
    }
    return $edges
}

# WWL of the write decks, asserted from the hold level HOLD to LOW
proc ::siret::search::WriteWwl {hold low} {
    list 0 $hold 0.1e-9 $hold 0.35e-9 $low
}

# WWL of the sample write decks: a write, a return and a second write
proc ::siret::search::SampleWwl {hold low} {
    list 0 $hold 0.1e-9 $hold 0.35e-9 $low 3e-9 $low 4.25e-9 $hold 6e-9 $hold 6.25e-9 $low
}

# RWL of the read decks, rising to HIGH
proc ::siret::search::ReadRwl {high} {
    list 0 0 0.2e-9 0 0.45e-9 $high
}

# 50% points of the write and read decks; the levels only set the sense
proc ::siret::search::WwlHalf {} {
    lindex [Edges [WriteWwl 1 0] fall] 0
}

proc ::siret::search::RwlHalf {} {
    lindex [Edges [ReadRwl 1] rise] 0
}

# Device capacitance on SN of every MW and MR size at the two stored
# levels, from one operating point, with SN and WBL at the level as in
# ::siret::coupling::devices
proc ::siret::search::DevicesDeck {grid models corner temperature supply hold} {
    lassign $models mwModel mrModel
    set netlist {}
    set control {}
    set names {}
    foreach stored {0 1} level [list 0 $supply] {
        lappend netlist "Vsn$stored sn$stored 0 $level" "Vwbl$stored wbl$stored 0 $level"
        foreach size [MwSizes $grid] index [lsearch -all [MwSizes $grid] *] {
            set name w${index}s$stored
            set device "@n.x$name.n$mwModel"
            lappend netlist [Device X$name sn$stored wwl wbl$stored vdd $mwModel {*}$size]
            lappend control "let ${name}_wwl = abs($device\[cdg\]) + $device\[cgdol\]" \
                "let ${name}_wbl = abs($device\[cds\])" \
                "let ${name}_vdd = abs($device\[cdb\]) + $device\[cjd\]"
            lappend names ${name}_wwl ${name}_wbl ${name}_vdd
        }
        foreach size [MrSizes $grid] index [lsearch -all [MrSizes $grid] *] {
            set name r${index}s$stored
            set device "@n.x$name.n$mrModel"
            lappend netlist [Device X$name rbl sn$stored rwl vdd $mrModel {*}$size]
            lappend control "let ${name}_vdd = abs($device\[cgb\])" \
                "let ${name}_rwl = abs($device\[cgs\]) + $device\[cgsol\]" \
                "let ${name}_rbl = abs($device\[cgd\]) + $device\[cgdol\]" \
                "let ${name}_vth = $device\[vth\]"
            lappend names ${name}_vdd ${name}_rwl ${name}_rbl ${name}_vth
        }
    }
    list [Deck "SN device capacitance of the grid's sizes at both stored levels" \
        [::siret::spice::header $corner $temperature $supply] \
        [list "Vwwl wwl 0 $hold" "Vrwl rwl 0 0" "Vrbl rbl 0 0" {*}$netlist] \
        [list "op" {*}$control {*}[Prints $names]]] $names
}

# {mw {index stored} {WWL WBL VDD} mr {index stored} {VDD RWL RBL vth}}
proc ::siret::search::ParseDevices {log file names} {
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
proc ::siret::search::LeakageDeck {grid models corner temperature supply hold} {
    lassign $models mwModel mrModel
    set mws [MwSizes $grid]
    set mrs [MrSizes $grid]
    set lines {}
    set vectors {}
    set index 0
    foreach size $mws {
        foreach stored {0 1} wbl {vdd 0} {
            set name l${index}s$stored
            lappend lines [Device X$name $name wwl $wbl vdd $mwModel {*}$size] "V$name sweep $name 0"
            lappend vectors $name
        }
        incr index
    }
    set index 0
    foreach size $mrs {
        set name g$index
        lappend lines [Device X$name rbl $name rwl vdd $mrModel {*}$size] "V$name sweep $name 0"
        lappend vectors $name
        incr index
    }
    set step $::siret::leakage::step
    set lets [lmap name $vectors {string cat "let i_$name = -i(v$name)"}]
    list [Deck "SN leakage of the grid's sizes against the SN level" \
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
proc ::siret::search::StepsDeck {grid models corner temperature supply hold others wired} {
    lassign $models mwModel
    set mws [MwSizes $grid]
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
                lappend lines [Device X$name $name wwl$k wbl$stored vdd $mwModel {*}$size] \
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
    list [Deck "SN step over the WWL return, the grid's MW sizes and VWWL_ON levels" \
        [::siret::spice::header $corner $temperature $supply] $lines [list \
            "tran 20p 6n 0 50p" \
            {*}$control \
            {*}[Prints $names]]] $names
}

# {index k stored} to the step in V
proc ::siret::search::ParseSteps {log file names} {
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
proc ::siret::search::WritesDeck {grid models corner temperature supply hold caps wired end} {
    lassign $models mwModel
    set mws [MwSizes $grid]
    set levels [dict get $grid vwwl_on_v]
    set lines {}
    set control {}
    set names {}
    foreach low $levels k [lsearch -all $levels *] {
        lappend lines "Vwwl$k wwl$k 0 [Pwl [WriteWwl $hold $low]]"
    }
    lappend lines "Vwbl0 wbl0 0 0" "Vwbl1 wbl1 0 {vdd}"
    set index 0
    foreach size $mws {
        foreach k [lsearch -all $levels *] {
            foreach cap $caps c [lsearch -all $caps *] {
                foreach written {0 1} start [list $supply 0] {
                    set name t${index}k${k}c${c}d$written
                    lappend lines [Device X$name $name wwl$k wbl$written vdd $mwModel {*}$size] \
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
    list [Deck "write of 0 and 1, the grid's MW sizes and VWWL_ON levels" \
        [::siret::spice::header $corner $temperature $supply] $lines [list \
            "tran 20p $end 0 50p" \
            {*}$control \
            {*}[Prints $names]]] $names
}

# {index k c written} to the write time in s, or -1
proc ::siret::search::ParseWrites {log file names} {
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
proc ::siret::search::Column {name gate level model size cells wires rblWiring rest} {
    list [Device XR$name $name n$name rwl vdd $model {*}$size] \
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
proc ::siret::search::Rest {wires mwCap} {
    expr {[tcl::mathop::+ {*}[dict values $wires]] - [dict get $wires RWL] - [dict get $wires RBL] + $mwCap}
}

# A read deck: RWL rises with a 0.2 ns edge and the run ends 5.2 ns after
# its 50% point
proc ::siret::search::ReadDeck {title corner temperature supply lines control names} {
    list [Deck $title [::siret::spice::header $corner $temperature $supply] \
        [list "Vrwl rwl 0 [Pwl [ReadRwl "{vdd}"]]" {*}$lines] \
        [list "tran 20p [expr {[RwlHalf] + 5.2e-9}] 0 50p" {*}$control {*}[Prints $names]]] $names
}

# RBL 5 ns after RWL's 50% point against the SN of the cell read, for
# every MR size, the other cells of the column holding the same level, as
# in ::siret::retention::read_table. The SN read floats on MR, its wiring
# WIRES and MW's capacitance MWCAP to VDD.
proc ::siret::search::ReadTableDeck {grid models corner temperature supply wires rblWiring mwCap cells} {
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
    foreach size [MrSizes $grid] {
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
proc ::siret::search::ParseReadTable {log file names} {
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
proc ::siret::search::ReadTimeDeck {grid models corner temperature supply wires rblWiring mwCap cells} {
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
    foreach size [MrSizes $grid] {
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
proc ::siret::search::ParseReadTime {log file names} {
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

# SN step over the WWL return of COUNT mismatch samples of one MW, each
# sample written to 0 and then, after an alter of WBL, to 1 through its
# own MW before the return, so that its two steps are the same device.
# SN's linear load OTHERS is the mean of both stored levels.
proc ::siret::search::SampleStepsDeck {models mw low corner temperature supply hold others wired seed count} {
    lassign $models mwModel
    set lines {}
    set runs {0 {} 1 {}}
    for {set k 0} {$k < $count} {incr k} {
        lappend lines [Device XS$k n$k wwl wbl vdd $mwModel {*}$mw] "Co$k n$k vdd $others" \
            "Cw$k n$k wwl $wired" ".ic v(n$k)=0"
        foreach stored {0 1} {
            dict lappend runs $stored "meas tran b${stored}_$k find v(n$k) at=5n" \
                "meas tran a${stored}_$k find v(n$k) at=9n" "let d${stored}_$k = a${stored}_$k - b${stored}_$k"
        }
    }
    set names {}
    foreach stored {0 1} {
        for {set k 0} {$k < $count} {incr k} {
            lappend names d${stored}_$k
        }
    }
    list [Deck "SN step over the WWL return after a write, 40 mismatch samples" \
        [::siret::spice::header $corner $temperature $supply $seed] [list \
            "Vwwl wwl 0 pwl(0 $hold 0.1n $hold 0.35n $low 5n $low 6.25n $hold)" \
            "Vwbl wbl 0 0" \
            {*}$lines] [list \
            "tran 20p 9n 0 50p" \
            {*}[dict get $runs 0] \
            {*}[Prints [lrange $names 0 [expr {$count - 1}]]] \
            "alter vwbl dc=$supply" \
            "tran 20p 9n 0 50p" \
            {*}[dict get $runs 1] \
            {*}[Prints [lrange $names $count end]]]] $names
}

# Write of 1 and then of 0 into COUNT mismatch samples of one MW, as the
# write bench writes them, on SN's linear load CAP. Times run from each
# WWL assertion's 50% point, or are -1 where SN never gets there.
proc ::siret::search::SampleWritesDeck {models mw low corner temperature supply hold cap wired seed count} {
    lassign $models mwModel
    set high [expr {0.9 * $supply}]
    set near [expr {0.1 * $supply}]
    set wwl [SampleWwl $hold $low]
    lassign [Edges $wwl fall] first second
    lassign [lmap index {4 6 10 12} {lindex $wwl $index}] asserted released again reasserted
    set lines {}
    set control {}
    set names {}
    for {set k 0} {$k < $count} {incr k} {
        lappend lines [Device XT$k t$k wwl wbl vdd $mwModel {*}$mw] "Co$k t$k vdd $cap" \
            "Cw$k t$k wwl $wired" ".ic v(t$k)=0"
        lappend control "meas tran p1_$k max v(t$k) from=$asserted to=$released" \
            "if p1_$k gt $high" "  meas tran x1_$k when v(t$k)=$high rise=1" \
            "  let y1_$k = x1_$k - $first" "else" "  let y1_$k = -1" "end" \
            "meas tran p0_$k min v(t$k) from=$reasserted to=10.5n" \
            "if p0_$k lt $near" "  meas tran x0_$k when v(t$k)=$near fall=1 from=$again" \
            "  let y0_$k = x0_$k - $second" "else" "  let y0_$k = -1" "end"
        lappend names y1_$k y0_$k
    }
    list [Deck "write of 1 and then of 0, 40 mismatch samples" \
        [::siret::spice::header $corner $temperature $supply $seed] [list \
            "Vwwl wwl 0 [Pwl $wwl]" \
            "Vwbl wbl 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)" \
            {*}$lines] [list \
            "tran 20p 10.5n 0 50p" \
            {*}$control \
            {*}[Prints $names]]] $names
}

# Leakage of 40 samples of one MW and one MR size at the typical corner:
# an operating point for MR's threshold, then the sweep with WBL at VDD
# (a stored 0) and at 0 V (a stored 1), so that each sample's 0 and 1 are
# the same devices
proc ::siret::search::SampleLeakageDeck {models mw mr temperature supply hold seed count} {
    lassign $models mwModel mrModel
    set lines {}
    set names {}
    set vths {}
    set thresholds {}
    for {set k 0} {$k < $count} {incr k} {
        lappend lines [Device XM$k m$k wwl wbl vdd $mwModel {*}$mw] "Vm$k sweep m$k 0" \
            [Device XN$k rbl n$k rwl vdd $mrModel {*}$mr] "Vn$k sweep n$k 0"
        lappend names m$k n$k
        lappend vths "let vth_n$k = @n.xn$k.n$mrModel\[vth\]"
        lappend thresholds vth_n$k
    }
    set step $::siret::leakage::step
    set sweep "dc Vsweep [expr {-$::siret::leakage::below}] [expr {$supply + $::siret::leakage::above + $step / 2}] $step"
    set lets [lmap name $names {string cat "let i_$name = -i(v$name)"}]
    set vectors [join [lmap name $names {string cat i_$name}]]
    list [Deck "SN leakage of 40 mismatch samples against the SN level" \
        [::siret::spice::header tt $temperature $supply $seed] [list \
            ".option abstol=1e-16" \
            "Vwwl wwl 0 $hold" \
            "Vwbl wbl 0 {vdd}" \
            "Vrwl rwl 0 0" \
            "Vrbl rbl 0 0" \
            "Vsweep sweep 0 0" \
            {*}$lines] [list \
            "op" \
            {*}$vths \
            {*}[Prints $thresholds] \
            $sweep {*}$lets "wrdata leakage0.txt $vectors" \
            "alter vwbl dc=0" \
            $sweep {*}$lets "wrdata leakage1.txt $vectors"]] $names
}

# Conditions {corner temperature supply} of each kind of deck
proc ::siret::search::Conditions {target} {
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

proc ::siret::search::Folder {folder kind condition} {
    file join $folder $kind [join $condition _]
}

# SN's linear capacitance in the step and write decks of one condition,
# by stored level: the wiring but WWL's and the middle MR size's device
# capacitance
proc ::siret::search::StepOthers {grid devices wires} {
    set middle [expr {[llength [MrSizes $grid]] / 2}]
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
proc ::siret::search::WriteLoad {devices wires mrIndex} {
    set load [expr {[tcl::mathop::+ {*}[dict values $wires]] - [dict get $wires WWL]}]
    foreach level {0 1} {
        set mr [dict get $devices mr [list $mrIndex $level]]
        set load [expr {$load + ([dict get $mr VDD] + [dict get $mr RWL] + [dict get $mr RBL]) / 2}]
    }
    return $load
}

# MW's capacitance on SN at its smallest size, the mean of both levels
proc ::siret::search::MwCap {devices} {
    set total 0.0
    foreach stored {0 1} {
        set mw [dict get $devices mw [list 0 $stored]]
        set total [expr {$total + [dict get $mw WWL] + [dict get $mw WBL] + [dict get $mw VDD]}]
    }
    expr {$total / 2}
}

# Every deck of the grid, run WORKERS at a time, and their tables:
# {devices {condition table} leakage ... steps ... writes ... reads ... times ...}
proc ::siret::search::tables {grid target models wires rblWiring folder workers {reuse 0}} {
    variable writeCaps
    variable writeEnd
    set supply [dict get $target supply]
    set cells [dict get $target bitline_cells]
    set conditions [Conditions $target]
    set wired [dict get $wires WWL]

    # operating points first, since the other decks take capacitance from them
    set runs {}
    set names {}
    foreach condition [dict get $conditions devices] {
        lassign [DevicesDeck $grid $models {*}$condition $supply] deck vectors
        lappend runs [Folder $folder devices $condition] $deck
        lappend names $vectors
    }
    set tables [dict create]
    foreach log [::siret::spice::run_all $runs $workers $reuse] condition [dict get $conditions devices] vectors $names {
        dict set tables devices $condition [ParseDevices $log [file join [Folder $folder devices $condition] run.log] $vectors]
    }

    set runs {}
    set parsers {}
    foreach condition [dict get $conditions leakage] {
        lassign [LeakageDeck $grid $models {*}$condition $supply] deck vectors
        set where [Folder $folder leakage $condition]
        lappend runs $where $deck
        lappend parsers [list leakage $condition [list ::siret::leakage::read_columns [file join $where leakage.txt] $vectors [lindex $condition 2]]]
    }
    foreach condition [dict get $conditions steps] {
        set devices [dict get $tables devices $condition]
        lassign [StepsDeck $grid $models {*}$condition $supply [StepOthers $grid $devices $wires] $wired] deck vectors
        set where [Folder $folder steps $condition]
        lappend runs $where $deck
        lappend parsers [list steps $condition [list ParseSteps @log [file join $where run.log] $vectors]]
    }
    foreach condition [dict get $conditions writes] {
        lassign [WritesDeck $grid $models {*}$condition $supply $writeCaps $wired $writeEnd] deck vectors
        set where [Folder $folder writes $condition]
        lappend runs $where $deck
        lappend parsers [list writes $condition [list ParseWrites @log [file join $where run.log] $vectors]]
    }
    foreach condition [dict get $conditions reads] {
        set mwCap [MwCap [dict get $tables devices $condition]]
        lassign [ReadTableDeck $grid $models {*}$condition $wires $rblWiring $mwCap $cells] deck vectors
        set where [Folder $folder reads $condition]
        lappend runs $where $deck
        lappend parsers [list reads $condition [list ParseReadTable @log [file join $where run.log] $vectors]]
    }
    foreach condition [dict get $conditions times] {
        set mwCap [MwCap [dict get $tables devices $condition]]
        lassign [ReadTimeDeck $grid $models {*}$condition $wires $rblWiring $mwCap $cells] deck vectors
        set where [Folder $folder times $condition]
        lappend runs $where $deck
        lappend parsers [list times $condition [list ParseReadTime @log [file join $where run.log] $vectors]]
    }
    foreach log [::siret::spice::run_all $runs $workers $reuse] parser $parsers {
        lassign $parser kind condition command
        dict set tables $kind $condition [{*}[lmap word $command {expr {$word eq "@log" ? $log : $word}}]]
    }
    return $tables
}

# Indices of a point in the grid's lists
proc ::siret::search::Indices {grid point} {
    set mwIndex [lsearch -exact [MwSizes $grid] [list [dict get $point mw_w_um] [dict get $point mw_l_um]]]
    set mrIndex [lsearch -exact [MrSizes $grid] [list [dict get $point mr_w_um] [dict get $point mr_l_um]]]
    set k [lsearch -exact [dict get $grid vwwl_on_v] [dict get $point vwwl_on_v]]
    if {$mwIndex < 0 || $mrIndex < 0 || $k < 0} {
        Fail POINT $point "is not a point of the grid"
    }
    list $mwIndex $mrIndex $k
}

# Device capacitance on SN of MW MWDEVICE and MR MRDEVICE, by terminal
proc ::siret::search::DeviceCaps {mwDevice mrDevice} {
    dict create \
        WWL [dict get $mwDevice WWL] \
        WBL [dict get $mwDevice WBL] \
        VDD [expr {[dict get $mwDevice VDD] + [dict get $mrDevice VDD]}] \
        RWL [dict get $mrDevice RWL] \
        RBL [dict get $mrDevice RBL] \
        ground 0.0
}

# Coupling table of one stored level from the devices, the wiring and the
# step STEP that the step deck simulated with OTHERS farads besides MW's
# own. The large-signal C_WWL of the deck is carried over to the point.
proc ::siret::search::Coupling {wires mwDevice mrDevice others step swing level} {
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

# Linear interpolation in {x y ...} with rising x, or "" outside it
proc ::siret::search::Between {points x} {
    if {$x < [lindex $points 0] || $x > [lindex $points end-1]} {
        return ""
    }
    ::siret::retention::Interpolate $points $x
}

# Figures of one point: disturb and held levels at every step condition,
# write at every write condition, read at every read condition and
# retention at every corner of the target temperature. Each is
# {condition figure ...}; a write or read that never happens is Inf, a
# retention over the longest hold is Inf. With LIMITS, the retention of a
# point that misses another row is left out.
proc ::siret::search::figures {grid tables target wires point {limits ""}} {
    variable writeCaps
    lassign [Indices $grid $point] mwIndex mrIndex k
    set supply [dict get $target supply]
    set hold $supply
    set swing [expr {$hold - [dict get $point vwwl_on_v]}]
    set result [dict create disturb {} write {} read {} retention {} crossing {}]
    set couplings [dict create]

    # disturb and held levels
    dict for {condition steps} [dict get $tables steps] {
        set devices [dict get $tables devices $condition]
        set others [StepOthers $grid $devices $wires]
        set stored [dict create]
        foreach level {0 1} value [list 0 $supply] {
            set mwDevice [dict get $devices mw [list $mwIndex $level]]
            set mrDevice [dict get $devices mr [list $mrIndex $level]]
            dict set stored $level [Coupling $wires $mwDevice $mrDevice [dict get $others $level] \
                [dict get $steps [list $mwIndex $k $level]] $swing $value]
        }
        dict set couplings $condition $stored
        dict lappend result disturb $condition [expr {[Disturb $stored] * 1e3}]
    }

    # write, with SN's capacitance other than MW's between the two of the deck
    lassign $writeCaps low high
    dict for {condition writes} [dict get $tables writes] {
        set load [WriteLoad [dict get $tables devices $condition] $wires $mrIndex]
        set weight [expr {($load - $low) / ($high - $low)}]
        set times {}
        foreach written {0 1} {
            set fast [dict get $writes [list $mwIndex $k 0 $written]]
            set slow [dict get $writes [list $mwIndex $k 1 $written]]
            lappend times [expr {$fast < 0 || $slow < 0 ? -1 : $fast + ($slow - $fast) * $weight}]
        }
        set row [expr {[lindex $condition 2] == $supply ? "write" : "crossing"}]
        dict lappend result $row $condition [expr {[Slower {*}$times] * 1e9}]
    }

    # read of the held 0
    dict for {condition times} [dict get $tables times] {
        set held [::siret::coupling::held [dict get $couplings $condition] $supply]
        dict lappend result read $condition [ReadTime $times $mrIndex [dict get $held 0]]
    }

    if {$limits ne ""} {
        dict for {row entry} [worst [dict remove $result retention]] {
            if {![meets $row [lindex $entry 1] [dict get $limits $row]]} {
                return $result
            }
        }
    }

    # retention at each corner of the target temperature
    dict for {condition reads} [dict get $tables reads] {
        set leakage [dict get $tables leakage $condition]
        set coupling [dict get $couplings $condition]
        set seconds [Retention [dict get $leakage l${mwIndex}s0] [dict get $leakage l${mwIndex}s1] \
            [dict get $leakage g$mrIndex] $coupling [dict get $reads $mrIndex] $supply "$condition"]
        dict lappend result retention $condition [expr {$seconds < 0 ? Inf : $seconds * 1e6}]
    }
    return $result
}

# The larger disturb in V of the coupling tables of the two stored levels
proc ::siret::search::Disturb {tables} {
    set largest 0.0
    dict for {level table} $tables {
        set largest [expr {max($largest, [dict get $table disturb])}]
    }
    return $largest
}

# The slower of a write of 0 and of 1 in s, or Inf where either never
# gets there (-1)
proc ::siret::search::Slower {zero one} {
    if {$zero < 0 || $one < 0} {
        return Inf
    }
    expr {max($zero, $one)}
}

# Worst of {sample figure ...} by the sense of ROW: {sample figure}
proc ::siret::search::WorstOf {row figures} {
    variable rows
    if {[dict get $rows $row sense] eq "min"} {
        return [Smallest $figures]
    }
    Largest $figures
}

# RESULT with the transient of ROW at CONDITION kept where it is the
# larger of the row's runs so far
proc ::siret::search::KeepLarger {result row condition value} {
    if {![dict exists $result $row] || $value > [lindex [dict get $result $row] 1]} {
        dict set result $row [list $condition $value]
    }
    return $result
}

# The COUNT conditions of the largest figures of {condition figure ...}
proc ::siret::search::LargestConditions {figures count} {
    set sorted [lsort -real -decreasing -stride 2 -index 1 $figures]
    lmap {condition figure} [lrange $sorted 0 [expr {2 * $count - 1}]] {set condition}
}

# Read time in ns of a held 0 at LEVEL, the slower of the others holding
# 1 and 0, or Inf where RBL never rises 100 mV or LEVEL is off the table
proc ::siret::search::ReadTime {times mrIndex level} {
    variable readLevels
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

# Retention in seconds from the MW leakage with WBL at VDD (ZERO) and at
# 0 V (ONE), the MR leakage GATE, both coupling tables and the read table
proc ::siret::search::Retention {zero one gate coupling reads supply where} {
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

# Worst of each row over its conditions: {row {condition figure}}
proc ::siret::search::worst {figures} {
    variable rows
    set worst [dict create]
    dict for {row entries} $figures {
        if {![dict exists $rows $row]} {
            continue
        }
        if {[dict get $rows $row sense] eq "min"} {
            dict set worst $row [Smallest $entries]
        } else {
            dict set worst $row [Largest $entries]
        }
    }
    return $worst
}

# Reaches of a point's worst figures, and whether every row meets its limit
proc ::siret::search::judge {worst limits} {
    set reaches [dict create]
    set meets 1
    dict for {row entry} $worst {
        lassign $entry condition figure
        dict set reaches $row [reach $row $figure [dict get $limits $row]]
        if {![meets $row $figure [dict get $limits $row]]} {
            set meets 0
        }
    }
    list $reaches $meets
}

# Worst of the 40 mismatch samples of a point: retention and read at the
# typical corner and the target temperature, disturb at the typical corner
# and write at the slow one at the row temperatures. Each deck draws its
# own samples. The retention and read of a sample take its leakage and MR
# threshold from one deck, and its held levels from the nominal step.
proc ::siret::search::samples {grid tables target models wires point folder workers} {
    variable samples
    variable seed
    variable temperatures
    set supply [dict get $target supply]
    set hot [dict get $target temperature]
    lassign [Indices $grid $point] mwIndex mrIndex k
    set swing [expr {$supply - [dict get $point vwwl_on_v]}]

    # every table the samples take, before any run
    set typical [list tt $hot $supply]
    set needed [list devices $typical leakage $typical reads $typical times $typical]
    foreach temperature [lsort -real -unique [concat $temperatures $hot]] {
        lappend needed devices [list tt $temperature $supply] steps [list tt $temperature $supply]
    }
    foreach temperature $temperatures {
        lappend needed devices [list ss $temperature $supply]
    }
    foreach {kind condition} $needed {
        if {![dict exists $tables $kind $condition]} {
            Fail TABLE [Condition $condition] "no $kind table of the grid for the samples of [Describe $point]"
        }
    }

    set mw [list [dict get $point mw_w_um] [dict get $point mw_l_um]]
    set mr [list [dict get $point mr_w_um] [dict get $point mr_l_um]]
    set wired [dict get $wires WWL]

    set runs {}
    set jobs {}
    lassign [SampleLeakageDeck $models $mw $mr $hot $supply $supply $seed $samples] deck names
    set where [file join $folder leakage]
    lappend runs $where $deck
    lappend jobs [list leakage $where $names]
    foreach temperature [lsort -real -unique [concat $temperatures $hot]] {
        set condition [list tt $temperature $supply]
        set others [StepOthers $grid [dict get $tables devices $condition] $wires]
        set mean [expr {([dict get $others 0] + [dict get $others 1]) / 2}]
        lassign [SampleStepsDeck $models $mw [dict get $point vwwl_on_v] tt $temperature $supply $supply \
            $mean $wired $seed $samples] deck names
        set where [file join $folder steps_$temperature]
        lappend runs $where $deck
        lappend jobs [list steps $where $names $condition]
    }
    foreach temperature $temperatures {
        set condition [list ss $temperature $supply]
        set cap [WriteLoad [dict get $tables devices $condition] $wires $mrIndex]
        lassign [SampleWritesDeck $models $mw [dict get $point vwwl_on_v] ss $temperature $supply $supply \
            $cap $wired $seed $samples] deck names
        set where [file join $folder writes_$temperature]
        lappend runs $where $deck
        lappend jobs [list writes $where $names $condition]
    }
    set logs [::siret::spice::run_all $runs $workers]

    set result [dict create retention {} read {} disturb {} write {}]
    foreach log $logs job $jobs {
        lassign $job kind where names condition
        set file [file join $where run.log]
        switch -- $kind {
            leakage {
                set vths [::siret::spice::values $log $file [lmap name [lsearch -all -inline $names n*] {string cat vth_$name}]]
                set zero [::siret::leakage::read_columns [file join $where leakage0.txt] $names $supply]
                set one [::siret::leakage::read_columns [file join $where leakage1.txt] $names $supply]
                set nominal [dict get $tables devices [list tt $hot $supply] mr [list $mrIndex 0] vth]
                set coupling [dict create]
                set devices [dict get $tables devices [list tt $hot $supply]]
                set others [StepOthers $grid $devices $wires]
                foreach level {0 1} value [list 0 $supply] {
                    dict set coupling $level [Coupling $wires [dict get $devices mw [list $mwIndex $level]] \
                        [dict get $devices mr [list $mrIndex $level]] [dict get $others $level] \
                        [dict get $tables steps [list tt $hot $supply] [list $mwIndex $k $level]] $swing $value]
                }
                set reads [dict get $tables reads [list tt $hot $supply] $mrIndex]
                set figures {}
                for {set sample 0} {$sample < $samples} {incr sample} {
                    # a weaker MR reads a level as if SN were higher by its threshold shift
                    set shift [expr {[dict get $vths vth_n$sample] - $nominal}]
                    set shifted {}
                    foreach {level rbl} $reads {
                        lappend shifted [expr {$level - $shift}] $rbl
                    }
                    set seconds [Retention [dict get $zero m$sample] [dict get $one m$sample] \
                        [dict get $zero n$sample] $coupling $shifted $supply "$where sample [expr {$sample + 1}]"]
                    lappend figures [expr {$sample + 1}] [expr {$seconds < 0 ? Inf : $seconds * 1e6}]
                }
                dict lappend result retention [list tt $hot $supply] [WorstOf retention $figures]

                # read of the held 0 with the same threshold shift
                set times [dict get $tables times [list tt $hot $supply]]
                set held0 [dict get [::siret::coupling::held $coupling $supply] 0]
                set figures {}
                for {set sample 0} {$sample < $samples} {incr sample} {
                    set shift [expr {[dict get $vths vth_n$sample] - $nominal}]
                    lappend figures [expr {$sample + 1}] [ReadTime $times $mrIndex [expr {$held0 + $shift}]]
                }
                dict lappend result read [list tt $hot $supply] [WorstOf read $figures]
            }
            steps {
                set steps [::siret::spice::values $log $file $names]
                set devices [dict get $tables devices $condition]
                set others [StepOthers $grid $devices $wires]
                set mean [expr {([dict get $others 0] + [dict get $others 1]) / 2}]
                set figures {}
                for {set sample 0} {$sample < $samples} {incr sample} {
                    set stored [dict create]
                    foreach level {0 1} value [list 0 $supply] {
                        dict set stored $level [Coupling $wires [dict get $devices mw [list $mwIndex $level]] \
                            [dict get $devices mr [list $mrIndex $level]] $mean \
                            [dict get $steps d${level}_$sample] $swing $value]
                    }
                    lappend figures [expr {$sample + 1}] [expr {[Disturb $stored] * 1e3}]
                }
                dict lappend result disturb $condition [WorstOf disturb $figures]
            }
            writes {
                set writes [::siret::spice::values $log $file $names]
                set figures {}
                for {set sample 0} {$sample < $samples} {incr sample} {
                    set slowest [Slower [dict get $writes y0_$sample] [dict get $writes y1_$sample]]
                    lappend figures [expr {$sample + 1}] [expr {$slowest * 1e9}]
                }
                dict lappend result write $condition [WorstOf write $figures]
            }
        }
    }
    return $result
}

# Worst sample of each row over its conditions: {row {condition sample figure}}
proc ::siret::search::worst_sample {samples} {
    variable rows
    set worst [dict create]
    dict for {row entries} $samples {
        set best {}
        foreach {condition entry} $entries {
            lassign $entry sample figure
            set worse [expr {$best eq {} || ([dict get $rows $row sense] eq "min"
                ? $figure < [lindex $best 2] : $figure > [lindex $best 2])}]
            if {$worse} {
                set best [list $condition $sample $figure]
            }
        }
        dict set worst $row $best
    }
    return $worst
}

# Cell netlist of a point for the confirmation: the devices at the point
# and the drawn wiring of the storage-node report, lumped
proc ::siret::search::CellNetlist {name models point report} {
    lassign $models mwModel mrModel
    lassign [::siret::coupling::report_table $report sn] sn
    lassign [::siret::coupling::report_table $report RBL] rbl
    set nodes {VDD VDD RWL RWL RBL RBL WBL WBL WWL WWL untied_substrate 0 sn sn}
    set lines [list "* $name at the search's point, wiring lumped from the storage-node report" \
        ".subckt $name WWL WBL RWL RBL VDD" \
        [Device XMW sn WWL WBL VDD $mwModel [dict get $point mw_w_um] [dict get $point mw_l_um]] \
        [Device XMR RBL sn RWL VDD $mrModel [dict get $point mr_w_um] [dict get $point mr_l_um]]]
    foreach {net table} [list sn $sn RBL $rbl] {
        dict for {other farads} $table {
            if {$net eq "RBL" && $other eq "sn"} {
                continue
            }
            if {![dict exists $nodes $other]} {
                Fail REPORT $report "$net couples to $other, which is no port of the cell"
            }
            lappend lines "C${net}_$other $net [dict get $nodes $other] $farads"
        }
    }
    lappend lines ".ends"
    join $lines \n
}

# The write bench at CONDITION with the point's VWWL_ON and cell
proc ::siret::search::BenchDeck {bench condition point cell} {
    set text [::siret::spice::slurp $bench "write bench"]
    set lines [split $text \n]
    set levels [lsearch -all -regexp $lines {^\.param vwwl=}]
    if {[llength $levels] != 1} {
        Fail BENCH $bench "expected one \".param vwwl=\" line, found [llength $levels]"
    }
    lset lines [lindex $levels 0] ".param vwwl=[dict get $point vwwl_on_v]"
    join [list [lindex $lines 0] [::siret::spice::header {*}$condition] $cell {*}[lrange $lines 1 end]] \n
}

# Write and disturb of the point from the write bench: the write at each
# of its row's conditions, the disturb at the two of its largest predicted
# step. {write {condition figure} disturb ...}, the worse of each row's runs.
proc ::siret::search::confirm {bench cell point figures folder workers} {
    set runs {}
    set kinds {}
    foreach {condition figure} [dict get $figures write] {
        lappend kinds write $condition t_write_ns
    }
    foreach condition [LargestConditions [dict get $figures disturb] 2] {
        lappend kinds disturb $condition dv_wwl_mv
    }
    foreach {row condition figure} $kinds {
        lappend runs [file join $folder ${row}_[join $condition _]] [BenchDeck $bench $condition $point $cell]
    }
    set result [dict create]
    foreach log [::siret::spice::run_all $runs $workers] {row condition figure} $kinds {
        set file [file join $folder ${row}_[join $condition _] run.log]
        set value [dict get [::siret::spice::values $log $file $figure] $figure]
        set result [KeepLarger $result $row $condition $value]
    }
    return $result
}

# Every point with its area, figures, worst figures and reaches
proc ::siret::search::evaluate {grid tables target wires limits areas} {
    set candidates {}
    set index 0
    foreach point [points $grid] {
        set key [list [dict get $point mw_w_um] [dict get $point mw_l_um] [dict get $point mr_w_um] [dict get $point mr_l_um]]
        if {![dict exists $areas $key]} {
            Fail AREA $key "no area for this point of the grid"
        }
        set figures [figures $grid $tables $target $wires $point $limits]
        set worst [worst $figures]
        lassign [judge $worst $limits] reaches meets
        set meets [expr {$meets && [dict get $areas $key] <= [dict get $limits area]}]
        lassign [least $reaches] binding value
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
        set grid $::siret::search::grid
    }
    set shortest [lindex [dict get $grid mw_l_um] 0]
    if {$shortest != [::siret::predict::kit_min_length]} {
        Fail GRID $shortest "the grid's shortest MW length is not the kit's minimum"
    }
    set models [list [dict get $fixed mw_model] [dict get $fixed mr_model]]
    set wires [::siret::coupling::wiring $report]
    set rblWiring [::siret::retention::rbl_wiring $report]

    set drawn [areas $grid $sizes [file join $folder area]]
    set areas [dict get $drawn areas]
    set tables [tables $grid $target $models $wires $rblWiring $decks $workers 1]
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
    set samples [samples $grid $tables $target $models $wires $point [file join $folder samples] $workers]
    set worstSample [worst_sample $samples]
    set reaches [dict get $candidate reaches]
    set meets [dict get $candidate meets]
    dict for {row entry} $worstSample {
        set figure [lindex $entry 2]
        dict set candidate sample_reaches $row [reach $row $figure [dict get $limits $row]]
        set meets [expr {$meets && [meets $row $figure [dict get $limits $row]]}]
    }
    set cell [CellNetlist $cellName $models $point $report]
    set confirmed [confirm $bench $cell $point [dict get $candidate figures] [file join $folder confirm] $workers]
    dict for {row entry} $confirmed {
        set figure [lindex $entry 1]
        dict set candidate confirm_reaches $row [reach $row $figure [dict get $limits $row]]
        set meets [expr {$meets && [meets $row $figure [dict get $limits $row]]}]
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
    lassign [least $all] binding value
    dict set candidate samples $worstSample
    dict set candidate confirmed $confirmed
    dict set candidate overall $value
    dict set candidate overall_binding $binding
    dict set candidate all_reaches $all
    return $candidate
}

proc ::siret::search::Condition {condition} {
    lassign $condition corner temperature supply
    return "$corner, $temperature C, $supply V"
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

proc ::siret::search::Describe {point} {
    format "MW %s/%s um, MR %s/%s um, VWWL_ON %s V" [dict get $point mw_w_um] [dict get $point mw_l_um] \
        [dict get $point mr_w_um] [dict get $point mr_l_um] [dict get $point vwwl_on_v]
}

# build/NAME/predicted.md of a search
proc ::siret::search::write_table {file targetName name result limits} {
    variable rows
    variable samples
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
            [dict get $result candidates] {*}$counts [dict get $result passing] [Describe $point] $bits $area \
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
            set sampleAt "sample $sample, [Condition $sampleCondition]"
        }
        set transient ""
        if {[dict exists $chosen confirmed $row]} {
            lassign [dict get $chosen confirmed $row] confirmCondition value
            set transient "[Figure $row $value] at [Condition $confirmCondition]"
        }
        lappend lines [format "| %s | %s %s | %s | %s | %s | %s | %s | %s | %.3f |" $row $sense [Figure $row $limit] \
            [Figure $row $bar] [Figure $row $figure] [Condition $condition] $sampleFigure $sampleAt $transient \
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
            lappend lines "With MW at the kit's minimum length of $length um the shortest retention would be [Figure retention $figure] at [Condition $condition]."
        }
    }

    lappend lines "" "## Every condition, nominal" "" "| Row | Condition | Figure |" "|---|---|---|"
    foreach row {retention write read disturb crossing} {
        foreach {condition figure} [dict get $chosen figures $row] {
            lappend lines "| $row | [Condition $condition] | [Figure $row $figure] |"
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
        lappend lines [format "| %s | %s | %.3f | %s | %.3f | %s |" $length [Describe [dict get $candidate point]] \
            [expr {[dict get $candidate area] / $bits}] [Figure retention $figure] [dict get $candidate least] \
            [dict get $candidate binding]]
    }
    file mkdir [file dirname $file]
    set channel [open $file w]
    puts $channel [join $lines \n]
    close $channel
}
