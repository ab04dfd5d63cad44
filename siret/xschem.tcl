# Gain-cell schematics, symbols and netlists through xschem

package require Tcl 8.6
package provide siret::xschem 0.1

namespace eval ::siret::xschem {
    namespace export sizes schematic check_netlist check_bit check_array array_ports slurp spit replace shown
    namespace export microns header label wire mos symbol pins netlist picture statements

    variable generator siret/xschem.tcl
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable kit ihp-sg13g2
    variable xschemVersion 3.4.7
    variable fileVersion 1.2

    variable required {cell mw_model mw_w_um mw_l_um mr_model mr_w_um mr_l_um}
    variable lengths {mw_w_um mw_l_um mr_w_um mr_l_um}
    variable models {sg13_hv_pmos sg13_lv_pmos}

    variable bitPorts {WWL WBL RWL RBL VDD}

    # Bit-cell symbol pins, in port order
    # Word lines enter from the left, bit lines from the top.
    variable symbolPins {
        WWL {-80 -20 left}
        WBL {-20 -60 top}
        RWL {-80 20 left}
        RBL {20 -60 top}
        VDD {80 20 right}
    }
    variable rows 8
    variable columns 8

    # Spelled out with [0-9] because [string is double] takes hex, octal,
    # nan and inf, and Tcl's \d matches non-ASCII digits.
    variable decimalPattern {^[+-]?([0-9]+(\.[0-9]*)?|\.[0-9]+)([eE][+-]?[0-9]+)?$}
    variable namePattern {^[A-Za-z_][A-Za-z0-9_]*$}
}

proc ::siret::xschem::Fail {kind where message} {
    return -code error -errorcode [list SIRET XSCHEM $kind] "$where: $message"
}

proc ::siret::xschem::slurp {file what} {
    if {[catch {
        set channel [open $file r]
        try {
            fconfigure $channel -encoding utf-8
            set text [read $channel]
        } finally {
            close $channel
        }
    } message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "POSIX"} {
            set message [lindex $code 2]
        }
        Fail READ $file:0 "cannot read $what ($message)"
    }
    return $text
}

proc ::siret::xschem::spit {file text} {
    set channel [open $file w]
    try {
        fconfigure $channel -encoding utf-8 -translation lf
        puts -nonewline $channel $text
    } finally {
        close $channel
    }
}

# FILE written through a temporary file beside it, so that a failed write leaves FILE as it was
proc ::siret::xschem::replace {file text} {
    file mkdir [file dirname $file]
    try {
        spit $file.new $text
        file rename -force $file.new $file
    } on error {message options} {
        file delete $file.new
        return -options $options $message
    }
    return $file
}

# Path as written in generated files
# Inside the project it is relative to the project root, elsewhere only
# the file name, so that no machine path gets into a committed file.
proc ::siret::xschem::shown {file} {
    variable root
    set parts [file split [file normalize $file]]
    set base [file split $root]
    if {[lrange $parts 0 [llength $base]-1] eq $base && [llength $parts] > [llength $base]} {
        return [join [lrange $parts [llength $base] end] /]
    }
    return [file tail $file]
}

# Sizes file
# LEVELS names further values that must be there as decimal numbers.
proc ::siret::xschem::sizes {file {levels {}}} {
    variable required
    variable lengths
    variable models
    variable decimalPattern
    variable namePattern

    set values [dict create]
    set lines [dict create]
    set number 0
    foreach line [split [slurp $file "sizes file"] \n] {
        incr number
        set text [string trim $line]
        if {$text eq "" || [string index $text 0] eq "#"} {
            continue
        }

        # We read the file as data and never evaluate it, so substitutions
        # and anything but a plain set are refused.
        if {[regexp {[][$\\;]} $text]} {
            Fail SYNTAX $file:$number "expected a plain \"set NAME VALUE\" without \[, \$, \\ or ;, found \"$text\""
        }
        if {![info complete $text] || [catch {llength $text} count] || $count != 3
                || [lindex $text 0] ne "set"} {
            Fail SYNTAX $file:$number "expected \"set NAME VALUE\", found \"$text\""
        }
        lassign $text - name value
        if {![regexp $namePattern $name]} {
            Fail SYNTAX $file:$number "name \"$name\" is not a plain word"
        }
        if {[dict exists $lines $name]} {
            Fail REPEAT $file:$number "$name set again (first at line [dict get $lines $name])"
        }
        dict set values $name $value
        dict set lines $name $number
    }

    foreach name $required {
        if {![dict exists $values $name]} {
            Fail MISSING $file:[expr {max($number, 1)}] "no value for $name"
        }
    }
    foreach name $lengths {
        set value [dict get $values $name]
        set where $file:[dict get $lines $name]
        if {![regexp $decimalPattern $value]} {
            Fail NUMBER $where "$name $value is not a decimal number"
        }
        if {$value <= 0} {
            Fail RANGE $where "$name $value is not above 0"
        }
    }
    foreach name $levels {
        if {![dict exists $values $name]} {
            Fail MISSING $file:[expr {max($number, 1)}] "no value for $name"
        }
        set value [dict get $values $name]
        if {![regexp $decimalPattern $value]} {
            Fail NUMBER $file:[dict get $lines $name] "$name $value is not a decimal number"
        }
    }
    foreach name {mw_model mr_model} {
        set value [dict get $values $name]
        if {$value ni $models} {
            Fail CHOICE $file:[dict get $lines $name] "$name $value is not [join $models { or }]"
        }
    }
    set cell [dict get $values cell]
    if {![regexp $namePattern $cell]} {
        Fail SYNTAX $file:[dict get $lines cell] "cell \"$cell\" is not a plain word"
    }
    return $values
}

# Micrometres as written on a device
proc ::siret::xschem::microns {value} {
    set text [expr {double($value)}]
    regsub {\.0$} $text {} text
    return ${text}u
}

proc ::siret::xschem::header {name source {by ""}} {
    variable generator
    if {$by eq ""} {
        set by $generator
    }
    variable xschemVersion
    variable fileVersion
    return "v {xschem version=$xschemVersion file_version=$fileVersion\
        * $name: written by $by from $source; do not edit}\n"
}

proc ::siret::xschem::label {x y rotation flip name net} {
    return "C {devices/lab_pin.sym} $x $y $rotation $flip {name=$name lab=$net}\n"
}

proc ::siret::xschem::pin {x y name net} {
    return "C {devices/iopin.sym} $x $y 0 0 {name=$name lab=$net}\n"
}

proc ::siret::xschem::wire {x1 y1 x2 y2 net} {
    return "N $x1 $y1 $x2 $y2 {lab=$net}\n"
}

# Kit MOSFET with its pins drawn out to labels
# The kit symbols have G at (-20,0) and B at (20,0), and the PMOS has S at
# (20,-30) and D at (20,30), the NMOS the other way round. An empty net
# leaves that pin for a wire drawn by the caller.
proc ::siret::xschem::mos {x y name model w l drain gate source bulk} {
    if {[string match *nmos $model]} {
        lassign [list $source $drain] drain source
    }
    set text "C {sg13g2_pr/$model.sym} $x $y 0 0 {name=$name\nw=[microns $w]\nl=[microns $l]\nng=1\nm=1\nmodel=$model\nspiceprefix=X\n}\n"
    if {$gate ne ""} {
        append text [wire [expr {$x - 100}] $y [expr {$x - 20}] $y $gate]
        append text [label [expr {$x - 100}] $y 0 0 ${name}_g $gate]
    }
    append text [wire [expr {$x + 20}] [expr {$y - 100}] [expr {$x + 20}] [expr {$y - 30}] $source]
    append text [label [expr {$x + 20}] [expr {$y - 100}] 0 1 ${name}_s $source]
    append text [wire [expr {$x + 20}] $y [expr {$x + 80}] $y $bulk]
    append text [label [expr {$x + 80}] $y 0 1 ${name}_b $bulk]
    if {$drain ne ""} {
        append text [wire [expr {$x + 20}] [expr {$y + 30}] [expr {$x + 20}] [expr {$y + 100}] $drain]
        append text [label [expr {$x + 20}] [expr {$y + 100}] 2 0 ${name}_d $drain]
    }
    return $text
}

# Bit-cell schematic
proc ::siret::xschem::BitSchematic {values source} {
    variable bitPorts
    set cell [dict get $values cell]_bit

    set text [header $cell $source]
    append text "G {}\nK {}\nV {}\nS {}\nE {}\n"
    append text "T {$cell} -380 -320 0 0 0.5 0.5 {}\n"
    append text "T {MW writes WBL onto SN, MR reads SN onto RBL.\nThe SN capacitor is a metal comb in the layout, so it is not drawn here.}\
        -380 -270 0 0 0.25 0.25 {}\n"

    set y -200
    set index 0
    foreach port $bitPorts {
        append text [pin -380 $y p[incr index] $port]
        incr y 30
    }

    # SN runs as a wire from the MW drain to the MR gate
    append text [mos -100 0 MW [dict get $values mw_model] \
        [dict get $values mw_w_um] [dict get $values mw_l_um] "" WWL WBL VDD]
    append text [wire -80 30 -80 100 SN]
    append text [wire -80 100 100 100 SN]
    append text [wire 100 0 100 100 SN]
    append text [wire 100 0 180 0 SN]
    append text [label 100 100 0 0 sn SN]
    append text [mos 200 0 MR [dict get $values mr_model] \
        [dict get $values mr_w_um] [dict get $values mr_l_um] RBL "" RWL VDD]
    return $text
}

proc ::siret::xschem::BitSymbol {values source} {
    variable symbolPins
    symbol [dict get $values cell]_bit $source $symbolPins {-60 -40 60 40}
}

# Symbol of PINS {name {x y side} ...} in port order on a box {x1 y1 x2 y2}
proc ::siret::xschem::symbol {name source pins box} {
    lassign $box x1 y1 x2 y2

    set text [header $name $source]
    append text "G {}\nK {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=X1\"\n}\n"
    append text "V {}\nS {}\nE {}\n"

    # Body
    append text "L 4 $x1 $y1 $x2 $y1 {}\nL 4 $x2 $y1 $x2 $y2 {}\n"
    append text "L 4 $x1 $y2 $x2 $y2 {}\nL 4 $x1 $y1 $x1 $y2 {}\n"

    # Pin stubs, pins and pin names
    set stubs {}
    set boxes {}
    set names {}
    dict for {pin place} $pins {
        lassign $place x y side
        switch -- $side {
            left {
                lappend stubs "L 4 $x $y $x1 $y {}"
                lappend names "T {$pin} [expr {$x1 + 5}] [expr {$y - 6}] 0 0 0.2 0.2 {}"
            }
            right {
                lappend stubs "L 4 $x2 $y $x $y {}"
                lappend names "T {$pin} [expr {$x2 - 5}] [expr {$y - 6}] 0 1 0.2 0.2 {}"
            }
            top {
                lappend stubs "L 4 $x $y $x $y1 {}"
                lappend names "T {$pin} [expr {$x + 6}] [expr {$y1 + 5}] 1 0 0.2 0.2 {}"
            }
            bottom {
                lappend stubs "L 4 $x $y2 $x $y {}"
                lappend names "T {$pin} [expr {$x - 12}] [expr {$y2 - 20}] 0 0 0.2 0.2 {}"
            }
        }
        lappend boxes [format "B 5 %g %g %g %g {name=%s dir=inout}" \
            [expr {$x - 2.5}] [expr {$y - 2.5}] [expr {$x + 2.5}] [expr {$y + 2.5}] $pin]
    }
    append text [join $stubs \n]\n [join $boxes \n]\n [join $names \n]\n
    append text "T {@name} $x1 [expr {$y2 + 5}] 0 0 0.25 0.25 {}\n"
    append text "T {@symname} $x1 [expr {$y2 + 22}] 0 0 0.25 0.25 {}\n"
    return $text
}

# Symbol pins of the array: word lines on the left, bit lines on the
# right, VDD below
proc ::siret::xschem::ArrayPins {} {
    set pins [dict create]
    foreach port [array_ports] {
        if {[regexp {^([A-Z]+)([0-9]+)$} $port -> group line]} {
            set x [expr {$group in {WWL RWL} ? -140 : 140}]
            set y [expr {($group in {WWL WBL} ? -170 : 30) + 20 * $line}]
            dict set pins $port [list $x $y [expr {$x < 0 ? "left" : "right"}]]
        } else {
            dict set pins $port {0 220 bottom}
        }
    }
    return $pins
}

proc ::siret::xschem::ArraySymbol {values source} {
    symbol [dict get $values cell]_array8 $source [ArrayPins] {-120 -200 120 200}
}

# Symbol pins of the bit cell (bit) or the array (array8)
proc ::siret::xschem::pins {kind} {
    variable symbolPins
    switch -- $kind {
        bit {return $symbolPins}
        array8 {return [ArrayPins]}
    }
    Fail USAGE pins "no symbol $kind, expected bit or array8"
}

# Array schematic
proc ::siret::xschem::ArraySchematic {values source} {
    variable rows
    variable columns
    variable symbolPins
    set cell [dict get $values cell]
    set name ${cell}_array8

    set text [header $name $source]
    append text "G {}\nK {}\nV {}\nS {}\nE {}\n"
    append text "T {$name: ${rows} rows by $columns columns of ${cell}_bit} -760 -420 0 0 0.5 0.5 {}\n"

    # Ports, a column per line group and VDD below
    set left [dict create WWL -760 RWL -650 WBL -540 RBL -430]
    set index 0
    foreach port [array_ports] {
        if {[regexp {^([A-Z]+)([0-9]+)$} $port -> group line]} {
            append text [pin [dict get $left $group] [expr {$line * 30 - 300}] p[incr index] $port]
        } else {
            append text [pin -760 [expr {max($rows, $columns) * 30 - 260}] p[incr index] $port]
        }
    }

    # Cells, each pin labelled with its row or column line
    set label 0
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set x [expr {$column * 320}]
            set y [expr {$row * 220 - 240}]
            append text "C {${cell}_bit.sym} $x $y 0 0 {name=Xr${row}c$column}\n"
            dict for {pin place} $symbolPins {
                lassign $place dx dy side
                switch -- $pin {
                    WWL - RWL {set net $pin$row}
                    WBL - RBL {set net $pin$column}
                    default {set net $pin}
                }
                set rotation [dict get {left {0 0} right {0 1} top {1 0}} $side]
                append text [label [expr {$x + $dx}] [expr {$y + $dy}] {*}$rotation l[incr label] $net]
            }
        }
    }
    return $text
}

proc ::siret::xschem::array_ports {} {
    variable rows
    variable columns
    set ports {}
    foreach {group count} [list WWL $rows RWL $rows WBL $columns RBL $columns] {
        for {set index 0} {$index < $count} {incr index} {
            lappend ports $group$index
        }
    }
    lappend ports VDD
}

# Netlist statements
# Checks every physical line, then joins + continuations and returns
# {line words} pairs for all lines that are not comments. The first line
# must name BY, this file by default.
proc ::siret::xschem::statements {file {by ""}} {
    variable generator
    if {$by eq ""} {
        set by $generator
    }

    set lines [split [slurp $file netlist] \n]
    if {[lindex $lines end] eq ""} {
        set lines [lrange $lines 0 end-1]
    }
    if {![llength $lines]} {
        Fail GENERATOR $file:1 "expected a first comment naming $by, found an empty file"
    }
    set first [lindex $lines 0]
    if {[string index $first 0] ne "*" || [string first $by $first] < 0} {
        Fail GENERATOR $file:1 "expected a first comment naming $by, found \"$first\""
    }

    set statements {}
    set number 0
    foreach line $lines {
        incr number
        if {[string first "IS MISSING" $line] >= 0} {
            Fail MISSING $file:$number "xschem reports a missing symbol: [string trim $line]"
        }
        # A slash before a digit, a bracket or a space is a division in a
        # control line.
        foreach token [split $line " \t=\"'"] {
            if {[regexp {^/[^0-9( ]} $token]
                    || [regexp {/(opt|home|tmp|root|work)/} $token]} {
                Fail PATH $file:$number "absolute path $token, expected none"
            }
        }

        set text [string trim $line]
        if {$text eq "" || [string index $text 0] eq "*"} {
            continue
        }
        if {[string index $text 0] eq "+"} {
            if {![llength $statements]} {
                Fail SYNTAX $file:$number "continuation line with no line before it"
            }
            set words [lindex $statements end 1]
            lappend words {*}[regexp -all -inline {\S+} [string range $text 1 end]]
            lset statements end 1 $words
            continue
        }
        lappend statements [list $number [regexp -all -inline {\S+} $text]]
    }
    return [list $statements $number]
}

# Subcircuits by name: line, ports, elements and the line of .ends
proc ::siret::xschem::Parse {file} {
    lassign [statements $file] statements last

    set subckts [dict create]
    set open ""
    foreach statement $statements {
        lassign $statement number words
        set head [lindex $words 0]
        switch -glob -- [string tolower $head] {
            .subckt {
                set name [lindex $words 1]
                if {$open ne ""} {
                    Fail NESTED $file:$number ".subckt $name inside .subckt $open\
                        (opened at line [dict get $subckts $open line]), expected .ends first"
                }
                if {$name eq ""} {
                    Fail SYNTAX $file:$number ".subckt with no name"
                }
                if {[dict exists $subckts $name]} {
                    Fail REPEAT $file:$number "second .subckt $name (first at line\
                        [dict get $subckts $name line]), expected one"
                }
                dict set subckts $name [dict create line $number \
                    ports [lrange $words 2 end] elements {} ends {}]
                set open $name
            }
            .ends {
                if {$open eq ""} {
                    Fail SYNTAX $file:$number ".ends with no open .subckt"
                }
                if {[llength $words] > 1 && [lindex $words 1] ne $open} {
                    Fail SYNTAX $file:$number ".ends [lindex $words 1] closes .subckt $open"
                }
                dict set subckts $open ends $number
                set open ""
            }
            .end {
                if {$open ne ""} {
                    Fail OPEN $file:$number ".end inside .subckt $open, expected .ends first"
                }
            }
            .* {
                Fail SYNTAX $file:$number "unexpected control line $head"
            }
            {[a-z]*} {
                if {$open eq ""} {
                    Fail SYNTAX $file:$number "element $head outside any .subckt"
                }
                dict with subckts $open {
                    lappend elements [list $number $words]
                }
            }
            default {
                Fail SYNTAX $file:$number "cannot parse \"[join $words]\""
            }
        }
    }
    if {$open ne ""} {
        Fail OPEN $file:[dict get $subckts $open line] ".subckt $open is not closed by .ends"
    }
    dict set subckts {} last $last
    return $subckts
}

# Netlist check
# Returns the subcircuits as Parse gives them.
proc ::siret::xschem::check_netlist {file top ports {children {}}} {
    set subckts [Parse $file]
    set last [dict get $subckts {} last]
    dict unset subckts {}

    set expected [dict create $top $ports {*}$children]
    dict for {name subckt} $subckts {
        if {![dict exists $expected $name]} {
            Fail EXTRA $file:[dict get $subckt line] "unexpected .subckt $name,\
                expected only [join [dict keys $expected] { and }]"
        }
    }
    dict for {name want} $expected {
        if {![dict exists $subckts $name]} {
            Fail ABSENT $file:$last "no .subckt $name"
        }
        set have [dict get $subckts $name ports]
        if {$have ne $want} {
            Fail PORTS $file:[dict get $subckts $name line] ".subckt $name has ports\
                \"[join $have]\", expected \"[join $want]\""
        }
    }
    return $subckts
}

# Length on a device line, in micrometres
proc ::siret::xschem::Length {text} {
    variable decimalPattern
    set scale [dict create u 1.0 n 1e-3 {} 1e6]
    if {![regexp {^(.*?)([un]?)$} $text -> number unit]
            || ![regexp $decimalPattern $number]} {
        return ""
    }
    expr {$number * [dict get $scale $unit]}
}

proc ::siret::xschem::Same {a b} {
    expr {abs($a - $b) <= 1e-9 * max(abs($a), abs($b))}
}

# Kit devices of the bit cell against the sizes
# xschem writes the kit's lvs_format, M@name, so MW comes out as MMW.
proc ::siret::xschem::Devices {file cell subckt values} {
    set expected [dict create \
        MMW [list {SN WWL WBL VDD} mw] \
        MMR [list {RBL SN RWL VDD} mr]]

    set seen [dict create]
    foreach element [dict get $subckt elements] {
        lassign $element number words
        set name [lindex $words 0]
        set where $file:$number
        if {![dict exists $expected $name]} {
            Fail DEVICE $where "unexpected device $name in .subckt $cell,\
                expected [join [dict keys $expected] { and }]"
        }
        if {[dict exists $seen $name]} {
            Fail REPEAT $where "second device $name (first at line [dict get $seen $name])"
        }
        dict set seen $name $number

        lassign [dict get $expected $name] nets prefix
        set have [lrange $words 1 4]
        if {$have ne $nets} {
            Fail NETS $where "$name connects \"[join $have]\", expected \"[join $nets]\" (d g s b)"
        }
        set model [dict get $values ${prefix}_model]
        if {[lindex $words 5] ne $model} {
            Fail MODEL $where "$name model [lindex $words 5], expected $model (${prefix}_model in the sizes)"
        }

        set parameters [dict create]
        foreach word [lrange $words 6 end] {
            if {![regexp {^([a-z]+)=(.+)$} $word -> key value]} {
                Fail SYNTAX $where "$name parameter \"$word\" is not KEY=VALUE"
            }
            dict set parameters $key $value
        }
        if {[lsort [dict keys $parameters]] ne {l m ng w}} {
            Fail PARAMETERS $where "$name has parameters\
                \"[join [dict keys $parameters]]\", expected \"w l ng m\""
        }
        foreach key {w l} {
            set size [dict get $values ${prefix}_${key}_um]
            set value [Length [dict get $parameters $key]]
            if {$value eq "" || ![Same $value $size]} {
                Fail SIZE $where "$name $key=[dict get $parameters $key],\
                    expected $key=[microns $size] (${prefix}_${key}_um $size in the sizes)"
            }
        }
        foreach key {ng m} {
            if {[dict get $parameters $key] ne "1"} {
                Fail SIZE $where "$name $key=[dict get $parameters $key], expected $key=1"
            }
        }
    }
    dict for {name -} $expected {
        if {![dict exists $seen $name]} {
            Fail ABSENT $file:[dict get $subckt ends] "no device $name in .subckt $cell"
        }
    }
}

# Bit-cell netlist check
proc ::siret::xschem::check_bit {file values} {
    variable bitPorts
    set cell [dict get $values cell]_bit
    set subckts [check_netlist $file $cell $bitPorts]
    Devices $file $cell [dict get $subckts $cell] $values
    return $subckts
}

# Array netlist check
# Every cell is its own instance line: an m= on our subcircuit is refused,
# since ngspice can drop it without a word.
proc ::siret::xschem::check_array {file values} {
    variable bitPorts
    variable rows
    variable columns
    set cell [dict get $values cell]
    set bit ${cell}_bit
    set top ${cell}_array8

    set subckts [check_netlist $file $top [array_ports] [list $bit $bitPorts]]
    Devices $file $bit [dict get $subckts $bit] $values

    set seen [dict create]
    foreach element [dict get $subckts $top elements] {
        lassign $element number words
        set name [lindex $words 0]
        set where $file:$number
        if {![regexp {^Xr(0|[1-9][0-9]*)c(0|[1-9][0-9]*)$} $name -> row column]
                || $row >= $rows || $column >= $columns} {
            Fail INSTANCE $where "unexpected element $name in .subckt $top,\
                expected Xr<row>c<column> with row below $rows and column below $columns"
        }
        if {[dict exists $seen $name]} {
            Fail REPEAT $where "second instance $name (first at line [dict get $seen $name])"
        }
        dict set seen $name $number
        foreach word [lrange $words 1 end] {
            if {[string first = $word] >= 0} {
                Fail MULTIPLIER $where "$name has $word, expected none: repeat the instance instead"
            }
        }
        set want [list $name WWL$row WBL$column RWL$row RBL$column VDD $bit]
        if {$words ne $want} {
            Fail NETS $where "found \"[join $words]\", expected \"[join $want]\""
        }
    }
    set count [dict size $seen]
    if {$count != $rows * $columns} {
        Fail COUNT $file:[dict get $subckts $top ends] "found $count instances of $bit\
            in .subckt $top, expected [expr {$rows * $columns}]"
    }
    return $subckts
}

# One xschem netlist run in its own folder
# SETTINGS are Tcl run after the project's rc, such as the switches that
# netlist a testbench as a top level.
proc ::siret::xschem::netlist {run schematic cells {settings {}}} {
    set name [file rootname [file tail $schematic]]
    set netlist [file join $run $name.spice]
    Run $run $schematic $cells $settings -n -s -q -x --netlist_path $run --netlist_filename $name.spice
    if {![file exists $netlist] || [file size $netlist] == 0} {
        Fail TOOL $schematic:0 "xschem wrote no netlist $netlist"
    }
    return $netlist
}

# SVG picture of a schematic on white, written by xschem in batch
proc ::siret::xschem::picture {run schematic cells file} {
    file delete $file
    Run $run $schematic $cells {set dark_colorscheme 0} -q -x --svg --plotfile [file normalize $file]
    if {![file exists $file] || [file size $file] == 0} {
        Fail TOOL $schematic:0 "xschem wrote no picture $file"
    }
    return $file
}

# xschem in batch, in a folder of its own
# xschem can exit 1 without output when HOME has no .xschem folder, and
# its exit status misses some faults, so we give it a fresh HOME and also
# read its log.
proc ::siret::xschem::Run {run schematic cells settings args} {
    variable root
    variable kit

    set executable [auto_execok xschem]
    if {$executable eq ""} {
        Fail TOOL xschem "not found on PATH"
    }
    file delete -force $run
    file mkdir [file join $run home .xschem]
    set log [file join $run xschem.log]
    set output [file join $run xschem.out]

    set command [list env HOME=[file join $run home] PWD=$run PDK=$kit \
        timeout 300 {*}$executable {*}$args \
        --rcfile [file join $root xschemrc] \
        --preinit [list set siret_cells $cells] \
        --tcl [string trim "set undo_type memory; $settings" "; "] \
        -l $log $schematic]
    set here [pwd]
    cd $run
    try {
        set status 0
        if {[catch {exec {*}$command < /dev/null >& $output} message options]} {
            set code [dict get $options -errorcode]
            if {[lindex $code 0] ne "CHILDSTATUS"} {
                Fail TOOL $schematic:0 "xschem did not run ($message)"
            }
            set status [lindex $code 2]
        }
    } finally {
        cd $here
    }

    if {[file exists $log]} {
        set number 0
        foreach line [split [slurp $log "xschem log"] \n] {
            incr number
            if {[regexp -nocase {^\s*(warning|error)\M|symbol not found|is missing} $line]} {
                Fail TOOL $log:$number "xschem: [string trim $line]"
            }
        }
    }
    if {$status == 124} {
        Fail TOOL $schematic:0 "xschem did not finish in 300 s"
    }
    if {$status != 0} {
        Fail TOOL $schematic:0 "xschem exited $status (see $log and $output)"
    }
}

# Committed netlist from xschem's
# xschem's first line names the schematic by its absolute path; we put the
# generator there and write the staged cells folder as cells/.
proc ::siret::xschem::Commit {raw file name source cells} {
    variable generator
    set lines [split [slurp $raw "xschem netlist"] \n]
    if {![string match "\\*\\* sch_path: *" [lindex $lines 0]]} {
        Fail TOOL $raw:1 "expected xschem's \"** sch_path:\" line, found \"[lindex $lines 0]\""
    }
    lset lines 0 "* $name: written by $generator from $source; do not edit"
    set map [list $cells/ cells/]
    if {[info exists ::env(PDK_ROOT)]} {
        lappend map [file normalize $::env(PDK_ROOT)]/ {$PDK_ROOT/}
    }
    spit $file [string map $map [join $lines \n]]
}

# Schematics, symbol and checked netlists of one sizes file
# Everything is built and checked in the build folder first, and only then
# copied into the cells folder, so a failed run leaves the committed files.
proc ::siret::xschem::schematic {file args} {
    variable root
    variable kit

    set options [dict create -cells [file join $root cells] -build [file join $root build xschem]]
    foreach {option value} $args {
        if {![dict exists $options $option]} {
            Fail USAGE schematic "unknown option \"$option\", expected -cells or -build"
        }
        dict set options $option $value
    }
    if {[llength $args] % 2} {
        Fail USAGE schematic "option [lindex $args end] has no value"
    }
    set cells [file normalize [dict get $options -cells]]

    set values [sizes $file]
    set source [shown $file]
    set cell [dict get $values cell]

    if {![info exists ::env(PDK_ROOT)]} {
        Fail KIT PDK_ROOT "not set, expected the folder holding $kit"
    }
    foreach key {mw_model mr_model} {
        set symbol [file join $::env(PDK_ROOT) $kit libs.tech xschem sg13g2_pr [dict get $values $key].sym]
        if {![file exists $symbol]} {
            Fail KIT $symbol "not found, expected the kit symbol for $key"
        }
    }

    # Stage
    set build [file join [file normalize [dict get $options -build]] $cell]
    set stage [file join $build cells]
    file delete -force $build
    file mkdir $stage
    spit [file join $stage ${cell}_bit.sch] [BitSchematic $values $source]
    spit [file join $stage ${cell}_bit.sym] [BitSymbol $values $source]
    spit [file join $stage ${cell}_array8.sym] [ArraySymbol $values $source]
    spit [file join $stage ${cell}_array8.sch] [ArraySchematic $values $source]

    # Netlist and check
    foreach {name check} [list ${cell}_bit check_bit ${cell}_array8 check_array] {
        set raw [netlist [file join $build $name] [file join $stage $name.sch] $stage]
        set netlist [file join $stage $name.spice]
        Commit $raw $netlist $name $source $stage
        $check $netlist $values
    }

    # Install
    file mkdir $cells
    set written {}
    foreach name [list ${cell}_bit.sch ${cell}_bit.sym ${cell}_array8.sch ${cell}_array8.sym \
            ${cell}_bit.spice ${cell}_array8.spice] {
        set target [file join $cells $name]
        file copy -force [file join $stage $name] $target.new
        file rename -force $target.new $target
        lappend written [shown $target]
    }
    return $written
}

# Command line
# The cells folder defaults to the project's cells/.
proc ::siret::xschem::main {arguments} {
    set usage "usage: tclsh siret/xschem.tcl schematic SIZES ?CELLS?"
    set arguments [lassign $arguments command file cells]
    if {$command ne "schematic" || $file eq "" || [llength $arguments]} {
        Fail USAGE xschem.tcl $usage
    }
    set options {}
    if {$cells ne ""} {
        lappend options -cells $cells
    }
    foreach written [schematic $file {*}$options] {
        puts $written
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::siret::xschem::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
    exit 0
}
