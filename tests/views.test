# Tests of the behavioural array view and the pattern deck's stimulus

package require tcltest 2.5

namespace eval ::viewsTest {
    namespace import ::tcltest::*

    variable tests [file dirname [file normalize [info script]]]
    variable root [file dirname $tests]
    variable siret [file join $root siret]
    variable cases [file join $tests cases]
    variable work [file join $root build test views]
    variable tclsh [info nameofexecutable]

    set ::auto_path [linsert $::auto_path 0 $siret]
    package require siret::views 0.1

    variable target [file join $root targets gc2t_85c.target]
    variable sizes [file join $root sizes gc2t_85c.tcl]
    variable deck [file join $root benches gc2t_85c_array8_pattern.sp]
    variable fixture [file join $tests fixtures gc2t_85c_pattern_bits.txt]
    variable view [file join $work gc2t_85c_array8.v]
    variable stimulus [file join $work gc2t_85c_array8_pattern.vh]
    variable retention [dict get [::siret::target::read $target] retention_us]

    file delete -force $work
    file mkdir $work

    proc case {name} {
        variable cases
        file join $cases $name
    }

    proc slurp {file} {
        set channel [open $file r]
        try {
            read $channel
        } finally {
            close $channel
        }
    }

    proc spit {file text} {
        file mkdir [file dirname $file]
        set channel [open $file w]
        puts -nonewline $channel $text
        close $channel
    }

    # {ERRORCODE MESSAGE} of a failing script, or {ok RESULT}, with the folders left out
    proc outcome {script} {
        variable cases
        variable work
        variable root
        if {[catch {uplevel 1 $script} result options]} {
            set result [list [lrange [dict get $options -errorcode] 0 2] $result]
        } else {
            set result [list ok $result]
        }
        string map [list $cases/ {} $work/ WORK/ $root/ {}] $result
    }

    # The refusal of a generator run, whether OUT still holds what it held, and whether a
    # temporary file was left beside it
    proc refused {script out} {
        spit $out "previous\n"
        set result [uplevel 1 [list [namespace current]::outcome $script]]
        list $result [expr {[slurp $out] eq "previous\n"}] [file exists $out.new]
    }

    # Output of a tool, which must be on PATH and exit 0
    proc tool {name args} {
        set executable [auto_execok $name]
        if {$executable eq ""} {
            return -code error "$name not found on PATH"
        }
        if {[catch {exec {*}$executable {*}$args 2>@1} output]} {
            return -code error "$name failed: $output"
        }
        return $output
    }

    proc view {} {
        variable target
        variable sizes
        variable view
        ::siret::views::verilog $target $sizes $view
    }

    # Output of BENCH with the view in Icarus, compiled without a warning
    proc simulate {name bench args} {
        variable tests
        variable work
        set program [file join $work $name.vvp]
        set compiled [tool iverilog -g2012 -Wall -I $work {*}$args -o $program [file join $tests $bench] [view]]
        if {$compiled ne ""} {
            return -code error "iverilog: $compiled"
        }
        tool vvp -n $program
    }

    # Ports of the module in FILE, with or without USE_POWER_PINS defined
    proc ports {file defined} {
        set kept {}
        set keep 1
        foreach line [split [slurp $file] \n] {
            switch -regexp -- $line {
                {^`ifdef USE_POWER_PINS} {set keep $defined}
                {^`else} {set keep [expr {!$defined}]}
                {^`endif} {set keep 1}
                default {
                    if {$keep} {
                        lappend kept $line
                    }
                }
            }
        }
        regsub -all {//[^\n]*} [join $kept \n] {} text
        if {![regexp {module\s+\w+\s*#\([^()]*\)\s*\(([^()]*)\);} $text -> list]} {
            return -code error "$file: no module header with ports"
        }
        lmap port [split [regsub -all {\m(input|output|inout)\M} $list {}] ,] {string trim $port}
    }

    # Rows of a pattern log as {row written read}, every line accounted for
    # Rows of CORNER in the fixture's text (or the view's, as "view"), in order; every line is a
    # comment or a row
    proc rows {text file corner} {
        set rows {}
        set number 0
        foreach line [split $text \n] {
            incr number
            if {$line eq "" || [string index $line 0] eq "#"} {
                continue
            }
            if {![regexp {^(tt|ss|ff|sf|fs|view) row ([0-7]) written ([01x]{8}) read ([01x]{8})$} $line -> at row written read]} {
                return -code error "$file:$number: unparsed line \"$line\""
            }
            if {$at eq $corner} {
                lappend rows [list $row $written $read]
            }
        }
        if {[lmap row $rows {lindex $row 0}] ne {0 1 2 3 4 5 6 7}} {
            return -code error "$file: rows [lmap row $rows {lindex $row 0}] at $corner, expected 0 to 7 in order"
        }
        return $rows
    }

    # Rows of the pattern bench on the view, run once
    proc pattern {} {
        variable deck
        variable stimulus
        variable pattern
        if {![info exists pattern]} {
            ::siret::views::stimulus $deck $stimulus
            set printed [regsub -all -line {^row } [simulate pattern array8_pattern_tb.v] {view row }]
            set pattern [rows $printed array8_pattern_tb.v view]
        }
        return $pattern
    }

    # Rows of the view that differ from the fixture's rows of CORNER
    proc differences {corner} {
        variable fixture
        set differences {}
        foreach simulated [pattern] logged [rows [slurp $fixture] $fixture $corner] {
            if {$simulated ne $logged} {
                lappend differences "view \"$simulated\", $corner \"$logged\""
            }
        }
        return $differences
    }

    # Generator

    test views-1.1 {the command writes the view, prints it and names itself and its sources first} -body {
        set out [file join $work cli gc2t_85c_array8.v]
        set printed [exec $tclsh [file join $siret siret.tcl] verilog $target $sizes $out]
        list [string map [list $work/ WORK/] $printed] [lindex [split [slurp $out] \n] 0]
    } -result {WORK/cli/gc2t_85c_array8.v {// Written by tclsh siret/siret.tcl verilog from targets/gc2t_85c.target and sizes/gc2t_85c.tcl; do not edit}}

    test views-1.2 {one module, named after the sizes file's cell} -body {
        regexp -all -inline -line {^module \w+} [slurp [view]]
    } -result {{module gc2t_85c_array8}}

    test views-1.3 {the parameter's default is the target's retention, as the target writes it} -body {
        regexp {parameter real RETENTION_US = (\S+)} [slurp [view]] -> default
        list $default [expr {$default == $retention}]
    } -result {10 1}

    test views-1.4 {a target with another retention gives another default} -body {
        set out [::siret::views::verilog [case views_retention.target] $sizes [file join $work retention.v]]
        regexp -inline {parameter real RETENTION_US = \S+  // retention_us of \S+} [slurp $out]
    } -result {{parameter real RETENTION_US = 2.5  // retention_us of tests/cases/views_retention.target}}

    test views-1.5 {the ports are the layout's, with VDD only under USE_POWER_PINS} -body {
        set ports [::siret::xschem::array_ports]
        list [expr {[ports [view] 0] eq [lrange $ports 0 end-1]}] [expr {[ports [view] 1] eq $ports}] \
            [lindex $ports end]
    } -result {1 1 VDD}

    test views-1.6 {two builds are equal byte for byte and hold no machine path} -body {
        set again [::siret::views::verilog $target $sizes [file join $work again gc2t_85c_array8.v]]
        list [expr {[slurp [view]] eq [slurp $again]}] [string first $root [slurp $again]]
    } -result {1 -1}

    test views-1.7 {a missing target fails and leaves OUT} -body {
        refused {::siret::views::verilog [case views_missing.target] $sizes $view} $view
    } -result {{{SIRET TARGET READ} {views_missing.target: cannot read target file (no such file or directory)}} 1 0}

    test views-1.8 {a garbled target line fails at its line and leaves OUT} -body {
        refused {::siret::views::verilog [case views_garbled.target] $sizes $view} $view
    } -result {{{SIRET TARGET NUMBER} {views_garbled.target:4: retention_us 10us is not a decimal number}} 1 0}

    test views-1.9 {a retention just under the reader's least fails and leaves OUT} -body {
        refused {::siret::views::verilog [case views_retention_low.target] $sizes $view} $view
    } -result {{{SIRET TARGET RANGE} {views_retention_low.target:4: retention_us 0.09 is outside 0.1 to 1e7 us}} 1 0}

    test views-1.10 {a target of the 3T cell fails at its cell line and leaves OUT} -body {
        refused {::siret::views::verilog [case views_3t.target] $sizes $view} $view
    } -result {{{SIRET VIEWS CELL} {views_3t.target:6: cell 3T, expected 2T, the only cell the view models}} 1 0}

    test views-1.11 {a missing sizes file fails and leaves OUT} -body {
        refused {::siret::views::verilog $target [case views_missing.tcl] $view} $view
    } -result {{{SIRET XSCHEM READ} {views_missing.tcl:0: cannot read sizes file (no such file or directory)}} 1 0}

    test views-1.12 {a garbled sizes line fails at its line and leaves OUT} -body {
        refused {::siret::views::verilog $target [case views_garbled_sizes.tcl] $view} $view
    } -result {{{SIRET XSCHEM SYNTAX} {views_garbled_sizes.tcl:8: expected "set NAME VALUE", found "set mw_l_um         0.40 0.45"}} 1 0}

    test views-1.13 {the command reports a refusal in one line and exits 1} -body {
        set status [catch {exec $tclsh [file join $siret siret.tcl] verilog [case views_3t.target] $sizes $view} message]
        list $status [string map [list $cases/ {}] $message]
    } -result {1 {views_3t.target:6: cell 3T, expected 2T, the only cell the view models}}

    # Yosys

    test views-2.1 {yosys reads the view without a word} -body {
        tool yosys -q -p "read_verilog [view]"
    } -result {}

    test views-2.2 {yosys reads the view with its power pin without a word} -body {
        tool yosys -q -p "read_verilog -DUSE_POWER_PINS [view]"
    } -result {}

    # Icarus

    test views-3.1 {the bench passes with the view's default retention at the target's figure} -body {
        simulate bench array8_tb.v -DEXPECTED_US=$retention
    } -result {checks 21 failures 0}

    test views-3.2 {the bench passes with the power pin, VDD at 0 loses the bits and a write with VDD at 0 stores nothing} -body {
        simulate bench_power array8_tb.v -DUSE_POWER_PINS -DEXPECTED_US=$retention
    } -result {checks 27 failures 0}

    test views-3.3 {the retention is a parameter that an instance sets} -body {
        simulate bench_override array8_tb.v -DOVERRIDE_US=0.5 -DEXPECTED_US=0.5
    } -result {checks 21 failures 0}

    test views-3.5 {a retention that is not positive stops the simulation with the parameter named} -body {
        lmap value {-1 0} {
            string match "*RETENTION_US = *, expected a positive retention*" [simulate bench_negative array8_tb.v \
                -DOVERRIDE_US=$value -DEXPECTED_US=1]
        }
    } -result {1 1}

    test views-3.4 {the bench fails a view held 10 ns short of the expected retention} -body {
        lindex [split [simulate bench_short array8_tb.v -DEXPECTED_US=[expr {$retention + 0.01}]] \n] end
    } -result {checks 21 failures 3}

    test views-3.6 {a column whose WBL moves while its row is read reads X until RWL falls, and the rest keep their data} -body {
        simulate wbl_read array8_wbl_read_tb.v
    } -result {rising, row 5 written: x1x11x1x
row 0 again, WBL still: 01011010
row 5: 00000000
rising, no write: x1x11x1x
row 0 again after the rise with no write: 01011010
falling: 0x0xx0x0
pulse under the 1s: x1x11x1x
row 0 after the pulse, WBL still: 01011010
rising with RWL, RWL first: x1x11x1x
rising with RWL, WBL first: x1x11x1x
WBL1 to Z, WBL6 at X: 0x0110x0
row 0 last, WBL still: 01011010}

    # Stimulus

    test views-4.1 {the command writes the stimulus of the deck and names itself first} -body {
        set out [file join $work cli pattern.vh]
        set printed [exec $tclsh [file join $siret siret.tcl] stimulus $deck $out]
        list [string map [list $work/ WORK/] $printed] [lindex [split [slurp $out] \n] 0]
    } -result {WORK/cli/pattern.vh {// Written by tclsh siret/siret.tcl stimulus from benches/gc2t_85c_array8_pattern.sp; do not edit}}

    test views-4.2 {level changes at the middle of their segments, against the deck's own times} -body {
        # WWL0 falls from 2 to 2.25 ns and rises from 6 to 7.25 ns, and the data of
        # columns 2 to 7 change from 10 to 10.1 ns.
        set lines [split [slurp [::siret::views::stimulus $deck [file join $work hand.vh]]] \n]
        lmap time {2.125 6.625 10.05} {
            string trim [lsearch -inline $lines "*advance_to($time);*"]
        }
    } -result {{advance_to(2.125); WWL0 = 1'b0;} {advance_to(6.625); WWL0 = 1'b1;} {advance_to(10.05); WBL2 = 1'b1; WBL3 = 1'b0; WBL4 = 1'b1; WBL5 = 1'b0; WBL6 = 1'b1; WBL7 = 1'b0;}}

    test views-4.3 {one strobe a row, 5 ns after the middle of its RWL rise} -body {
        set text [slurp [::siret::views::stimulus $deck [file join $work strobes.vh]]]
        regexp -all -inline {advance_to\([0-9.]+\); strobe\([0-9]\);} $text
    } -result {{advance_to(87.125); strobe(0);} {advance_to(97.125); strobe(1);} {advance_to(107.125); strobe(2);} {advance_to(117.125); strobe(3);} {advance_to(127.125); strobe(4);} {advance_to(137.125); strobe(5);} {advance_to(147.125); strobe(6);} {advance_to(157.125); strobe(7);}}

    test views-4.4 {a deck with a source missing fails and leaves OUT} -body {
        refused {::siret::views::stimulus [case views_no_source.sp] $stimulus} $stimulus
    } -result {{{SIRET VIEWS MISSING} {views_no_source.sp:31: no source Vwwl5 of WWL5}} 1 0}

    test views-4.5 {a pwl that is not closed fails at the line of its source} -body {
        outcome {::siret::views::stimulus [case views_garbled_pwl.sp] $stimulus}
    } -result {{SIRET VIEWS PWL} {views_garbled_pwl.sp:2: expected "Vd0 d0 0 pwl(TIME LEVEL ...)", found "Vd0 d0 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 30n 0 30.1n {vdd}"}}

    test views-4.6 {a pwl with a time and no level fails} -body {
        outcome {::siret::views::stimulus [case views_odd_pwl.sp] $stimulus}
    } -result {{SIRET VIEWS PWL} {views_odd_pwl.sp:2: Vd0 has 5 values in its pwl, expected pairs of time and level}}

    test views-4.7 {a time going back fails} -body {
        outcome {::siret::views::stimulus [case views_time_backwards.sp] $stimulus}
    } -result {{SIRET VIEWS TIME} {views_time_backwards.sp:3: Vwwl0 goes from 6n to 5.25n, expected times that increase}}

    test views-4.8 {two points at one time fail} -body {
        outcome {::siret::views::stimulus [case views_time_equal.sp] $stimulus}
    } -result {{SIRET VIEWS TIME} {views_time_equal.sp:3: Vwwl0 goes from 2n to 2n, expected times that increase}}

    test views-4.9 {a level that is none of the three fails} -body {
        outcome {::siret::views::stimulus [case views_unknown_level.sp] $stimulus}
    } -result {{SIRET VIEWS LEVEL} {views_unknown_level.sp:2: Vrwl3 has level 0.6, expected {vdd}, 0 or {vwwl}}}

    test views-4.10 {the write wordline level on a WBL fails} -body {
        outcome {::siret::views::stimulus [case views_vwwl_on_wbl.sp] $stimulus}
    } -result {{SIRET VIEWS LEVEL} {views_vwwl_on_wbl.sp:3: Vd4 has level {vwwl}, a write wordline level, on WBL}}

    test views-4.15 {a write wordline at 0 V fails, since MW would pass a 0 only in part} -body {
        outcome {::siret::views::stimulus [case views_wwl_zero.sp] $stimulus}
    } -result {{SIRET VIEWS LEVEL} {views_wwl_zero.sp:3: Vwwl0 has level 0 on WWL, where MW would write a 0 only in part, expected {vwwl} or {vdd}}}

    test views-4.16 {times with a suffix, an exponent or both, in ns} -body {
        lmap text {2.25n 82e-9 1e3p 0.5u 2 .5n 1.5e1n} {::siret::views::Time $text}
    } -result {2.25 82.0 1.0 500.0 2000000000.0 0.5 15.0}

    test views-4.17 {a time in milliseconds, with m or M, which SPICE reads as milli} -body {
        lmap text {1m 0.25M 3e-3m} {::siret::views::Time $text}
    } -result {1000000.0 250000.0 3000.0}

    test views-4.18 {a time in femtoseconds} -body {
        lmap text {500f 2F} {::siret::views::Time $text}
    } -result {0.0005 2e-6}

    test views-4.11 {the write wordline level with no .param vwwl fails} -body {
        outcome {::siret::views::stimulus [case views_no_vwwl.sp] $stimulus}
    } -result {{SIRET VIEWS LEVEL} {views_no_vwwl.sp:10: level {vwwl} with no .param vwwl in the deck}}

    test views-4.19 {a .param vwwl of 0 V, no underdrive, fails at its line} -body {
        outcome {::siret::views::stimulus [case views_vwwl_zero.sp] $stimulus}
    } -result {{SIRET VIEWS LEVEL} {views_vwwl_zero.sp:2: vwwl=0, expected a negative level in V}}

    test views-4.12 {a source of a ninth row fails} -body {
        outcome {::siret::views::stimulus [case views_row8.sp] $stimulus}
    } -result {{SIRET VIEWS SOURCE} {views_row8.sp:2: Vrwl8 drives no RWL of the array, which has 8}}

    test views-4.13 {a deck with no strobe fails} -body {
        outcome {::siret::views::stimulus [case views_no_strobe.sp] $stimulus}
    } -result {{SIRET VIEWS STROBE} {views_no_strobe.sp:31: no "let t_strobe = t_rwl + TIME" in a .control block}}

    test views-4.14 {a missing deck fails} -body {
        outcome {::siret::views::stimulus [case views_missing.sp] $stimulus}
    } -result {{SIRET XSCHEM READ} {views_missing.sp:0: cannot read pattern deck (no such file or directory)}}

    # The view against the transistors

    foreach corner {tt ss ff sf fs} {
        test views-5.1.$corner "the view writes and reads the bits of the extracted array at $corner" -body {
            differences $corner
        } -result {}
    }

    test views-5.2 {a fixture line the check does not know is refused} -body {
        outcome {rows "[slurp $fixture]\ntt row 8 written 00000000 read 00000000" FIXTURE tt}
    } -result {NONE {FIXTURE:45: unparsed line "tt row 8 written 00000000 read 00000000"}}

    test views-5.3 {a corner with a row left out is refused} -body {
        outcome {rows [join [lsearch -all -inline -not [split [slurp $fixture] \n] {ff row 3 *}] \n] FIXTURE ff}
    } -result {NONE {FIXTURE: rows 0 1 2 4 5 6 7 at ff, expected 0 to 7 in order}}

    cleanupTests
}
namespace delete ::viewsTest
