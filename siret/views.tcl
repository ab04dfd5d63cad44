# Behavioural Verilog of the sized array, and the pattern deck's stimulus for it

package require Tcl 8.6
package require siret::target
package require siret::xschem
package provide siret::views 0.1

namespace eval ::siret::views {
    namespace export verilog stimulus

    # Port groups of the array, with direction and use
    variable groups {
        WWL {input  "write wordlines, low to write"}
        RWL {input  "read wordlines, high to read"}
        WBL {input  "write bit lines"}
        RBL {output "read bit lines, pre-discharged"}
    }

    # Pattern deck sources, with the port and the node each drives
    # Vd<c> reaches WBL<c> through two inverters, so WBL follows it.
    variable sources {
        d   {WBL d}
        wwl {WWL wwl}
        rwl {RWL rwl}
    }

    # Seconds to nanoseconds of each SPICE scale suffix
    variable scales {f 1e-6 p 1e-3 n 1 u 1e3 m 1e6 {} 1e9}
    variable timePattern {^([0-9]+(\.[0-9]*)?|\.[0-9]+)([eE][+-]?[0-9]+)?([fpnum]?)$}
    variable decimalPattern {^[+-]?([0-9]+(\.[0-9]*)?|\.[0-9]+)([eE][+-]?[0-9]+)?$}
}

proc ::siret::views::Fail {kind where message} {
    return -code error -errorcode [list SIRET VIEWS $kind] "$where: $message"
}

# Line of KEY in a target file that the reader has taken
proc ::siret::views::KeyLine {file key} {
    set number 0
    foreach line [split [::siret::xschem::slurp $file "target file"] \n] {
        incr number
        if {[lindex [regexp -inline {^\s*(\S+)} $line] 1] eq $key} {
            return $number
        }
    }
    return 0
}

# Module text
proc ::siret::views::Module {name retention source ports} {
    variable groups

    # Port table, one group a line
    set members [dict create]
    foreach port $ports {
        if {[regexp {^([A-Z]+)([0-9]+)$} $port -> group]} {
            dict lappend members $group $port
        }
    }
    set declarations {}
    set last [lindex [dict keys $members] end]
    dict for {group names} $members {
        lappend declarations "[format %-6s [lindex [dict get $groups $group] 0]]\
            [join $names {, }][expr {$group eq $last ? {} : {,}}]"
    }
    set width [tcl::mathfunc::max {*}[lmap declaration $declarations {string length $declaration}]]
    set portTable [join [lmap declaration $declarations group [dict keys $members] {
        format "    %-*s  // %s" $width $declaration [lindex [dict get $groups $group] 1]
    }] \n]

    # Bundles, lowest index on the right
    set bundles [dict create]
    dict for {group names} $members {
        dict set bundles $group [join [lreverse $names] {, }]
    }
    set rows [llength [dict get $members WWL]]
    set columns [llength [dict get $members WBL]]

    string map [list @NAME@ $name @RETENTION@ $retention @SOURCE@ $source @PORTS@ $portTable \
        @WWL@ [dict get $bundles WWL] @RWL@ [dict get $bundles RWL] @WBL@ [dict get $bundles WBL] \
        @RBL@ [dict get $bundles RBL] @ROWS@ $rows @COLUMNS@ $columns \
        @ROWTOP@ [expr {$rows - 1}] @COLUMNTOP@ [expr {$columns - 1}] \
        @BITTOP@ [expr {$rows * $columns - 1}] @BITS@ [expr {$rows * $columns}]] {`timescale 1ns/1ps

// Behavioural model of the @ROWS@x@COLUMNS@ gain-cell array, for logic simulation with the
// ports of its layout. A row takes the write bit lines while its write wordline is low,
// unless VDD has been down since the wordline was last high, and each bit then holds for
// RETENTION_US after the write ends and reads X from then on until it is written again.
// A read puts the inverse of each bit of the one selected row on the read bit lines, and
// whatever the cells would not settle reads X, as does a column whose write bit line moves
// or is not driven during the read. Writes and reads take no time here, and RBL reads 0
// between reads, as the periphery's pre-discharge holds it.
module @NAME@ #(
    parameter real RETENTION_US = @RETENTION@  // retention_us of @SOURCE@
) (
@PORTS@
`ifdef USE_POWER_PINS
  , inout  VDD
`endif
);

    // Bundles, indexed by row or column
    wire [@ROWTOP@:0] wwl = {@WWL@};
    wire [@ROWTOP@:0] rwl = {@RWL@};
    wire [@COLUMNTOP@:0] wbl = {@WBL@};
    reg  [@COLUMNTOP@:0] rbl;
    assign {@RBL@} = rbl;

`ifdef USE_POWER_PINS
    wire power = VDD;
`else
    wire power = 1'b1;
`endif

    // Cells, row r in bits[@COLUMNS@*r +: @COLUMNS@]
    reg [@BITTOP@:0] bits = @BITS@'bx;

    initial
        if (!(RETENTION_US > 0.0)) begin
            $display("%m: RETENTION_US = %f, expected a positive retention", RETENTION_US);
            $finish;
        end

    // Write and retention
    // Every change of a WWL starts a new generation of its row, and a return to 1 sends
    // that generation to expired after the retention. The row turns X only if its WWL has
    // not moved since, so a rewrite cancels the pending timer and starts its own. The timer
    // lands 1 ps early, so that a read at exactly the retention already sees X.
    genvar r;
    generate
        for (r = 0; r < @ROWS@; r = r + 1) begin : row
            integer generation = 0;
            integer expired = 0;

            always @(wwl[r]) begin
                generation = generation + 1;
                if (wwl[r] === 1'b1)
                    expired <= #(RETENTION_US * 1000.0 - 0.001) generation;
            end

            // A row open while VDD was down takes nothing until its WWL has been back at 1
            // with VDD up, so VDD returning in the step that WWL rises leaves the row X,
            // whichever of the two this block sees first. The XOR with 0 stores a Z on WBL
            // as X.
            reg unpowered = 1'b0;
            always @(wwl[r], wbl, power, expired) begin
                if (power !== 1'b1)
                    unpowered = 1'b1;
                else if (wwl[r] === 1'b1)
                    unpowered = 1'b0;
                if (wwl[r] === 1'b0 && !unpowered)
                    bits[@COLUMNS@*r +: @COLUMNS@] = wbl ^ @COLUMNS@'b0;
                else if (power !== 1'b1 || wwl[r] !== 1'b1 || expired == generation)
                    bits[@COLUMNS@*r +: @COLUMNS@] = @COLUMNS@'bx;
            end
        end
    endgenerate

    // Columns disturbed during each row's read, row r in moved[@COLUMNS@*r +: @COLUMNS@]
    // A WBL step couples into the RBL of its own column, so a column whose WBL changes while
    // a row is read stays X until that row's RWL falls. WBL as it was in the step before,
    // kept in settled, lets a change in the step that RWL rises count, whichever of the two
    // this model sees first.
    reg [@BITTOP@:0] moved = @BITS@'b0;
    reg [@COLUMNTOP@:0] settled;
    integer j, k;
    always @(wbl, rwl) begin
        for (j = 0; j < @ROWS@; j = j + 1)
            if (rwl[j] === 1'b0)
                moved[@COLUMNS@*j +: @COLUMNS@] = @COLUMNS@'b0;
            else
                for (k = 0; k < @COLUMNS@; k = k + 1)
                    if (wbl[k] !== settled[k])
                        moved[@COLUMNS@*j + k] = 1'b1;
        settled <= wbl;
    end

    // Read
    integer i, c, selected;
    always @* begin
        rbl = @COLUMNS@'b0;
        selected = 0;
        for (i = 0; i < @ROWS@; i = i + 1)
            if (rwl[i] === 1'b1) begin
                selected = selected + 1;
                rbl = wwl[i] === 1'b1 ? ~bits[@COLUMNS@*i +: @COLUMNS@] : @COLUMNS@'bx;
                for (c = 0; c < @COLUMNS@; c = c + 1)
                    if (moved[@COLUMNS@*i + c] || ^wbl[c] === 1'bx)
                        rbl[c] = 1'bx;
            end
        if (selected > 1 || ^rwl === 1'bx || power !== 1'b1)
            rbl = @COLUMNS@'bx;
    end

endmodule
}
}

# Behavioural Verilog of the array of SIZES, held for the retention of TARGET
proc ::siret::views::verilog {targetFile sizesFile out} {
    set target [::siret::target::read $targetFile]
    if {[dict get $target cell] ne "2T"} {
        Fail CELL $targetFile:[KeyLine $targetFile cell] \
            "cell [dict get $target cell], expected 2T, the only cell the view models"
    }
    set sizes [::siret::xschem::sizes $sizesFile]
    set source [::siret::xschem::shown $targetFile]

    set text "// Written by tclsh siret/siret.tcl verilog from $source and\
        [::siret::xschem::shown $sizesFile]; do not edit\n"
    append text [Module [dict get $sizes cell]_array8 [dict get $target retention_us] $source \
        [::siret::xschem::array_ports]]
    ::siret::xschem::replace $out $text
}

# Deck statements as {line text}, continuations joined, comments left out
proc ::siret::views::Statements {deck} {
    set statements {}
    set number 0
    foreach line [split [::siret::xschem::slurp $deck "pattern deck"] \n] {
        incr number
        set text [string trim $line]
        if {$text eq "" || [string index $text 0] eq "*"} {
            continue
        }
        if {[string index $text 0] eq "+"} {
            if {![llength $statements]} {
                Fail SYNTAX $deck:$number "continuation with no line before it"
            }
            lset statements end 1 "[lindex $statements end 1] [string trim [string range $text 1 end]]"
            continue
        }
        lappend statements [list $number $text]
    }
    list $statements $number
}

# Time in ns of a PWL time
proc ::siret::views::Time {text} {
    variable scales
    variable timePattern
    if {![regexp -nocase $timePattern $text -> mantissa - exponent suffix]} {
        return ""
    }
    set number $mantissa$exponent
    expr {double($number) * [dict get $scales [string tolower $suffix]]}
}

# Logic level of a PWL level on PORT
proc ::siret::views::Level {where source port text} {
    switch -- $text {
        {{vdd}} {return 1}
        0 {
            if {$port ne "WWL"} {
                return 0
            }
            Fail LEVEL $where "$source has level 0 on WWL, where MW would write a 0 only in part, expected {vwwl} or {vdd}"
        }
        {{vwwl}} {
            if {$port eq "WWL"} {
                return 0
            }
            Fail LEVEL $where "$source has level {vwwl}, a write wordline level, on $port"
        }
    }
    Fail LEVEL $where "$source has level $text, expected {vdd}, 0 or {vwwl}"
}

# Times of level changes of one source, each at the 50% point of its segment
proc ::siret::views::Changes {where source port points} {
    set values [regexp -all -inline {[^\s,]+} $points]
    if {![llength $values] || [llength $values] % 2} {
        Fail PWL $where "$source has [llength $values] values in its pwl, expected pairs of time and level"
    }
    set changes {}
    set previous {}
    foreach {timeText levelText} $values {
        set time [Time $timeText]
        if {$time eq ""} {
            Fail PWL $where "$source has time \"$timeText\", expected a time such as 20.1n"
        }
        set level [Level $where $source $port $levelText]
        if {$previous eq ""} {
            lappend changes 0.0 $level
        } else {
            lassign $previous before beforeText beforeLevel
            if {$time <= $before} {
                Fail TIME $where "$source goes from $beforeText to $timeText, expected times that increase"
            }
            if {$level != $beforeLevel} {
                lappend changes [expr {($before + $time) / 2.0}] $level
            }
        }
        set previous [list $time $timeText $level]
    }
    return $changes
}

# Time in ns as written in the stimulus
proc ::siret::views::Ns {time} {
    set text [format %.4f $time]
    regsub {\.?0+$} $text {} text
    return $text
}

# Verilog stimulus of the pattern deck
proc ::siret::views::stimulus {deck out} {
    variable sources
    variable decimalPattern

    lassign [Statements $deck] statements last
    set rows [llength [lsearch -all -regexp [::siret::xschem::array_ports] {^WWL[0-9]+$}]]
    set columns [llength [lsearch -all -regexp [::siret::xschem::array_ports] {^WBL[0-9]+$}]]

    # Sources, the write wordline level and the strobe
    set found [dict create]
    set control 0
    set strobe ""
    set vwwl ""
    set withVwwl ""
    foreach statement $statements {
        lassign $statement number text
        set where $deck:$number
        set head [string tolower [lindex [regexp -inline {^\S+} $text] 0]]
        if {$head eq ".control"} {
            set control 1
        } elseif {$head eq ".endc"} {
            set control 0
        } elseif {$control} {
            if {[regexp -nocase {^let\s+t_strobe\s*=\s*t_rwl\s*\+\s*(\S+)$} $text -> delay]} {
                set strobe [Time $delay]
                if {$strobe eq ""} {
                    Fail STROBE $where "strobe delay \"$delay\", expected a time such as 5n"
                }
            }
        } elseif {$head eq ".param"} {
            foreach {- name value} [regexp -all -inline {(\w+)\s*=\s*(\S+)} $text] {
                if {[string tolower $name] ne "vwwl"} {
                    continue
                }
                if {![regexp $decimalPattern $value] || $value >= 0} {
                    Fail LEVEL $where "vwwl=$value, expected a negative level in V"
                }
                set vwwl $value
            }
        } elseif {[regexp -nocase {^v(d|wwl|rwl)(0|[1-9][0-9]*)$} $head -> kind index]} {
            set source [lindex [regexp -inline {^\S+} $text] 0]
            lassign [dict get $sources [string tolower $kind]] port node
            set limit [expr {$port eq "WBL" ? $columns : $rows}]
            if {$index >= $limit} {
                Fail SOURCE $where "$source drives no $port of the array, which has $limit"
            }
            set name $port$index
            if {[dict exists $found $name]} {
                Fail REPEAT $where "second source of $name (first at line [dict get $found $name line])"
            }
            if {![regexp -nocase {^\S+\s+(\S+)\s+(\S+)\s+pwl\s*\((.*)\)$} $text -> plus minus points]} {
                Fail PWL $where "expected \"$source $node$index 0 pwl(TIME LEVEL ...)\", found \"$text\""
            }
            if {[string tolower $plus] ne "$node$index" || $minus ne "0"} {
                Fail SOURCE $where "$source drives $plus to $minus, expected $node$index to 0"
            }
            if {[regexp {[()]} $points]} {
                Fail PWL $where "$source has a bracket inside its pwl"
            }
            dict set found $name [dict create line $number changes [Changes $where $source $port $points]]
            if {$withVwwl eq "" && [string match "*{vwwl}*" $points]} {
                set withVwwl $where
            }
        }
    }

    # Every source the array needs
    set names {}
    foreach {group count} [list WBL $columns WWL $rows RWL $rows] {
        for {set index 0} {$index < $count} {incr index} {
            if {![dict exists $found $group$index]} {
                set kind [dict get {WBL d WWL wwl RWL rwl} $group]
                Fail MISSING $deck:$last "no source V$kind$index of $group$index"
            }
            lappend names $group$index
        }
    }
    if {$strobe eq ""} {
        Fail STROBE $deck:$last "no \"let t_strobe = t_rwl + TIME\" in a .control block"
    }
    if {$withVwwl ne "" && $vwwl eq ""} {
        Fail LEVEL $withVwwl "level {vwwl} with no .param vwwl in the deck"
    }

    # Initial levels, then each time its changes and strobes
    set start {}
    set events {}
    set strobes {}
    foreach name $names {
        set changes [dict get $found $name changes]
        lappend start "$name = 1'b[lindex $changes 1];"
        foreach {time level} [lrange $changes 2 end] {
            lappend events [list $time "$name = 1'b$level;"]
            if {[string match RWL* $name] && $level == 1} {
                lappend strobes [list [expr {$time + $strobe}] "strobe([string range $name 3 end]);"]
            }
        }
    }
    set events [lsort -real -index 0 [concat $events $strobes]]

    set lines [list "// Written by tclsh siret/siret.tcl stimulus from [::siret::xschem::shown $deck]; do not edit" \
        "// Each level changes at the 50% point of its PWL segment, and each row read is" \
        "// strobed [Ns $strobe] ns after the 50% point of its RWL rise, as the deck measures." \
        "" \
        "task advance_to(input real ns);" \
        "    #(ns - \$realtime);" \
        "endtask" \
        "" \
        "initial begin"]
    foreach group {WBL WWL RWL} {
        lappend lines "    [join [lsearch -all -inline $start $group*] { }]"
    }
    set line ""
    set now ""
    foreach event $events {
        lassign $event time action
        set time [Ns $time]
        if {$time ne $now} {
            if {$line ne ""} {
                lappend lines $line
            }
            set line "    advance_to($time);"
            set now $time
        }
        append line " $action"
    }
    lappend lines $line "end"
    ::siret::xschem::replace $out [join $lines \n]\n
}
