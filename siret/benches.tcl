# Testbenches of the sized cell, drawn for xschem and netlisted to the decks
# that signoff runs

package require Tcl 8.6
package require siret::xschem
package require siret::target
package provide siret::benches 0.1

namespace eval ::siret::benches {
    namespace export table testbench deck check_deck check_cace cace_forms figures results write

    variable generator siret/benches.tcl

    # Edges in ns, each a linear ramp: the wordlines assert in 0.25 ns (0.2 ns
    # from 10% to 90%) and WWL returns in 1.25 ns (1 ns), while data and the
    # pre-discharge gates switch in 0.1 ns
    variable edges {assert 0.25 return 1.25 data 0.1}

    # Kit devices around the cells: model, W and L in um
    variable devices {
        pre      {sg13_lv_nmos 0.5 0.13}
        driver_n {sg13_lv_nmos 1 0.13}
        driver_p {sg13_lv_pmos 2 0.13}
        buffer_n {sg13_lv_nmos 0.5 0.13}
        buffer_p {sg13_lv_pmos 1 0.13}
    }

    # Parameters of the decks taken from the sizes file
    variable sized {vwwl vwwl_on_v}

    # Data of the array's pattern test, row by row from column 0: a
    # checkerboard with the diagonal bit inverted, so every row and column
    # holds both values and no two rows are equal
    variable pattern {11010101 11101010 01110101 10111010 01011101 10101110 01010111 10101011}

    # The read row is stated on a 16-cell bitline, whatever the target's.
    variable readColumn 16

    # Lines a CACE form of a bench puts ahead of the bench's own: the kit's
    # MOS models of the corner, with or without mismatch, the seed, the
    # temperature, the supply and the cell's netlist. The cells and the kit
    # devices around them are all MOS, so the other model files are left out.
    variable caceHeader {
        {.lib CACE{PDK_ROOT}/CACE{PDK}/libs.tech/ngspice/models/cornerMOSlv.lib mos_CACE{corner}CACE{mismatch}}
        {.lib CACE{PDK_ROOT}/CACE{PDK}/libs.tech/ngspice/models/cornerMOShv.lib mos_CACE{corner}CACE{mismatch}}
        {.option seed=CACE{seed}}
        {.temp CACE{temperature}}
        {.param vdd=CACE{vdd}}
        {.include CACE{DUT_path}}
    }

    # File in which a CACE form leaves its results
    variable caceResults CACE{simpath}/CACE{filename}_CACE{N}.data

    # Unit suffixes of the printed figures and their SI factors; CACE reads SI
    # values and scales only what it shows
    variable units {ns {1e-9 ns} us {1e-6 us} mv {1e-3 mV} fa {1e-15 fA} v {1 V}}

    # Benches
    # A column of "cells" takes the target's bitline_cells. Times are in ns,
    # each an expression of those before it and of the edges. Sources are
    # {NAME NET WAVE ?FROM TO?}, devices {NAME KIND {D G S B} ?FROM TO?} and
    # cells {NAME {NETS} ?FROM TO?}, where a range repeats the line with %i
    # running from FROM to TO - 1, and {{LINE ...} FROM TO} repeats a group
    # of lines. %NAME% in the text is a time or a setting.
    variable benches {
        write {
            deck bit_write
            cell bit
            column cells
            title {write and WWL disturb on a %column%-cell column}
            about {
                {WBL is driven by an inverter of kit devices from DIN. The cell under test}
                {is written 0, 1 and 0. The other cells of its column hold with WWL at VDD.}
            }
            times {
                cycle 10
                on 1
                off 7
                settle 1.65
                stop {3 * $cycle + 2}
                on1 {$cycle + $on}
                off1 {$cycle + $off}
                on2 {2 * $cycle + $on}
                off2 {2 * $cycle + $off}
                after1 {$off1 + $return + $settle}
                after2 {$off2 + $return + $settle}
            }
            sources {
                {Vdin din {steps vdd {$cycle 0 2*$cycle vdd} data}}
                {Vwwl wwl {pulses vdd vwwl {$on $off $on1 $off1 $on2 $off2} assert return}}
                {Vrwl rwl {dc 0}}
                {Vrbl rbl {dc 0}}
            }
            devices {
                {Mdrvn driver_n {wbl din 0 0}}
                {Mdrvp driver_p {wbl din vdd vdd}}
            }
            cells {
                {Xdut {wwl wbl rwl rbl vdd}}
                {X%i {vdd wbl rwl rbl vdd} 1 column}
            }
            params {
                {.param vwwl=%vwwl%}
                {.csparam vsup={vdd} vlow={vwwl}}
            }
            control {
                {tran 10p %stop%n 0 20p}
                {}
                {* write 1 and write 0, from the 50% point of WWL to 90% of the way to the WBL level, before}
                {* WWL returns}
                {meas tran t_wwl1 when v(wwl)={(vsup+vlow)/2} fall=2}
                {meas tran t_sn1 when v(xdut.sn)={0.9*vsup} rise=1 from=%on1%n to=%off1%n}
                {meas tran t_wwl0 when v(wwl)={(vsup+vlow)/2} fall=3}
                {meas tran t_sn0 when v(xdut.sn)={0.1*vsup} fall=1 from=%on2%n to=%off2%n}
                {let t_write1_ns = (t_sn1 - t_wwl1) * 1e9}
                {let t_write0_ns = (t_sn0 - t_wwl0) * 1e9}
                {}
                {* SN step over the WWL return, from the start of the return to %settle% ns after its end,}
                {* before WBL changes for the next write}
                {meas tran v1_before find v(xdut.sn) at=%off1%n}
                {meas tran v1_after find v(xdut.sn) at=%after1%n}
                {meas tran v0_before find v(xdut.sn) at=%off2%n}
                {meas tran v0_after find v(xdut.sn) at=%after2%n}
                {let dv1_mv = abs(v1_after - v1_before) * 1e3}
                {let dv0_mv = abs(v0_after - v0_before) * 1e3}
                {}
                {let t_write_ns = max(t_write1_ns, t_write0_ns)}
                {let dv_wwl_mv = max(dv1_mv, dv0_mv)}
                {print t_write1_ns t_write0_ns t_write_ns dv1_mv dv0_mv dv_wwl_mv}
            }
            waves {
                wave {
                    control {{tran 10p %stop%n 0 20p}}
                    vectors {time_ns {time * 1e9} wwl v(wwl) wbl v(wbl) sn v(xdut.sn)}
                }
            }
        }
        read {
            deck bit_read
            cell bit
            column read
            title {read of a stored 0 on a %column%-cell read bitline, and MR gate stress}
            about {
                {Rows 1 to 15 are written 1 and the cell under test 0, then rows 1 to 15 are}
                {rewritten 0. WBL returns to VDD before each read, which couples the stored 0}
                {up (the weaker 0) and the held 1s up (the higher MR stress). Read A, with}
                {the others holding 1, lasts 100 ns so that RBL charges fully for the stress}
                {figure. Read B has the others holding 0.}
            }
            times {
                others_on 1
                others_off 5
                data_0 9.9
                cell_on 11
                cell_off 15
                data_1 18
                read_a 21
                read_a_end 121
                recover 121.5
                rewrite_on 122
                rewrite_off 126
                rewrite_end 129
                read_b 132
                release 0.2
                stop 141
            }
            sources {
                {Vwbl wbl {steps vdd {$data_0 0 $data_1 vdd $recover 0 $rewrite_end vdd} data}}
                {Vwwl wwl {pulses vdd vwwl {$cell_on $cell_off} assert return}}
                {Vwwlo wwlo {pulses vdd vwwl {$others_on $others_off $rewrite_on $rewrite_off} assert return}}
                {Vpre pre {steps vdd {$read_a-$release 0 $recover vdd $read_b-$release 0} data}}
                {Vrwl rwl {steps 0 {$read_a vdd $read_a_end 0 $read_b vdd} assert}}
                {Vrwlo rwlo {dc 0}}
            }
            devices {
                {Mpre pre {rbl pre 0 0}}
            }
            cells {
                {Xdut {wwl wbl rwl rbl vdd}}
                {X%i {wwlo wbl rwlo rbl vdd} 1 column}
            }
            params {
                {.param vwwl=%vwwl%}
                {.csparam vsup={vdd}}
            }
            control {
                {tran 10p %stop%n 0 50p}
                {}
                {* read time of the stored 0, from the 50% point of RWL until RBL reaches 100 mV above its}
                {* pre-discharge level of 0 V, others holding 1 and 0}
                {meas tran t_rwl_a when v(rwl)={vsup/2} rise=1}
                {meas tran t_rbl_a when v(rbl)=0.1 rise=1 from=%read_a%n to=%read_a_end%n}
                {meas tran t_rwl_b when v(rwl)={vsup/2} rise=2}
                {meas tran t_rbl_b when v(rbl)=0.1 rise=1 from=%read_b%n}
                {let t_read_a_ns = (t_rbl_a - t_rwl_a) * 1e9}
                {let t_read_b_ns = (t_rbl_b - t_rwl_b) * 1e9}
                {let t_read_ns = max(t_read_a_ns, t_read_b_ns)}
                {}
                {* MR gate stress: highest SN of rows 1 to %last%, held 1 with RWL at 0 V, while read A charges RBL.}
                {* Where a node is missing its measure fails and the count below stays short.}
                {let v_mr_gate_v = 0}
                {let rows = 0}
                {foreach sn %others%}
                {  unlet sn_peak}
                {  meas tran sn_peak max v($sn) from=%read_a%n to=%read_a_end%n}
                {  let v_mr_gate_v = max(v_mr_gate_v, sn_peak)}
                {  let rows = rows + (sn_peak gt -1000)}
                {end}
                {if rows < %last%}
                {  echo "error: the SN of a held 1 was not found in every row"}
                {  quit 1}
                {end}
                {print t_read_a_ns t_read_b_ns t_read_ns v_mr_gate_v}
            }
        }
        retention {
            deck bit_retention
            cell bit
            column cells
            title {retention on two %column%-cell columns, a stored 1 and a stored 0}
            about {
                {Column a is written 1 and column b 0 in every row. During the hold each WBL}
                {moves to the opposite level. Row 0 of both is read at the end of the hold,}
                {and the RBL pre-discharge is released %release% ns before RWL. thold is set by}
                {the search in the control block.}
            }
            times {
                on 1
                off 5
                flip 7
                written {$off + $return}
                release 0.2
                release_end {$release - $data}
                strobe {$assert / 2 + 5}
                sense 1
                peek 10
                peek_stop {$written + $peek + $strobe + 10}
            }
            sources {
                {Vwwl wwl {pulses vdd vwwl {$on $off} assert return}}
                {Vwbla wbla {steps vdd {$flip 0} data}}
                {Vwblb wblb {steps 0 {$flip vdd} data}}
                {Vpre pre {raw "pwl(0 {vdd} {tread - %release%n} {vdd} {tread - %release_end%n} 0)"}}
                {Vrwl rwl {raw "pwl(0 0 {tread} 0 {tread + %assert%n} {vdd})"}}
                {Vrwlo rwlo {dc 0}}
                {Vsense sense {raw "pwl(0 0 {tsense} 0 {tsense + %sense%n} 1)"}}
            }
            devices {
                {Mprea pre {rbla pre 0 0}}
                {Mpreb pre {rblb pre 0 0}}
            }
            cells {
                {Xa0 {wwl wbla rwl rbla vdd}}
                {Xb0 {wwl wblb rwl rblb vdd}}
                {Xa%i {wwl wbla rwlo rbla vdd} 1 column}
                {Xb%i {wwl wblb rwlo rblb vdd} 1 column}
            }
            params {
                {.param vwwl=%vwwl% thold=1e-7}
                {.param tread={%written%n + thold}}
                {.param tsense={tread + %strobe%n}}
                {.csparam vsup={vdd}}
            }
            control {
                {* sense strobe 5 ns after the 50% point of RWL. The control block cannot hold the absolute time to}
                {* enough digits, so the measures find the strobe instead. It ramps over %sense% ns and is read at 1 mV,}
                {* because ngspice drops a breakpoint closer to the last than 1e-10 of the maximum step and would}
                {* otherwise interpolate across the whole edge.}
                {}
                {* one transient a hold time, each with a maximum step of a two-hundredth of its hold; the}
                {* stop time carries 0.1% of the hold to spare, because a time passes through a string here with}
                {* six significant digits}
                {set holds = ( 1e-7 3e-7 1e-6 3e-6 1e-5 3e-5 1e-4 3e-4 1e-3 3e-3 1e-2 3e-2 1e-1 3e-1 1 3 10 )}
                {set pass = 0}
                {set fail = 0}
                {}
                {* bracket on the 1-3-10 grid}
                {foreach hold $holds}
                {  alterparam thold = $hold}
                {  reset}
                {  let tmax = $hold / 200}
                {  let tstop = $hold * 1.001 + 20e-9}
                {  set tmax = "$&tmax"}
                {  set tstop = "$&tstop"}
                {  tran 10p $tstop 0 $tmax}
                {  meas tran rbl0 find v(rblb) when v(sense)=1m}
                {  meas tran rbl1 find v(rbla) when v(sense)=1m}
                {  let diff = rbl0 - rbl1}
                {  if diff < 0.1}
                {    set fail = $hold}
                {    break}
                {  end}
                {  set pass = $hold}
                {end}
                {}
                {* narrow in log time}
                {if $fail = 0}
                {  echo "error: the 1/0 read difference stays above 100 mV after a 10 s hold"}
                {  quit 1}
                {end}
                {if $pass = 0}
                {  echo "note: the cell fails at the first read, 0.1 us after the write"}
                {  let t_ret_us = 0.1}
                {else}
                {  repeat 8}
                {    let hold = sqrt($pass * $fail)}
                {    set hold = "$&hold"}
                {    alterparam thold = $hold}
                {    reset}
                {    let tmax = $hold / 200}
                {    let tstop = $hold * 1.001 + 20e-9}
                {    set tmax = "$&tmax"}
                {    set tstop = "$&tstop"}
                {    tran 10p $tstop 0 $tmax}
                {    meas tran rbl0 find v(rblb) when v(sense)=1m}
                {    meas tran rbl1 find v(rbla) when v(sense)=1m}
                {    let diff = rbl0 - rbl1}
                {    if diff < 0.1}
                {      set fail = $hold}
                {    else}
                {      set pass = $hold}
                {    end}
                {  end}
                {  let t_ret_us = $pass * 1e6}
                {end}
                {print t_ret_us}
            }
            waves {
                hold {
                    control {
                        {alterparam thold = %hold%}
                        {reset}
                        {tran 10p %hold_stop% 0 %hold_step%}
                    }
                    vectors {time_us {time * 1e6} sn1 v(xa0.sn) sn0 v(xb0.sn)}
                }
                read {
                    control {
                        {alterparam thold = %peek%e-9}
                        {reset}
                        {tran 10p %peek_stop%n 0 20p}
                    }
                    vectors {time_ns {time * 1e9} rwl v(rwl) rbl1 v(rbla) rbl0 v(rblb)}
                }
            }
        }
        leakage {
            deck bit_leakage
            cell bit
            column cells
            title {storage-node hold leakage on two %column%-cell columns, stored 1 and stored 0}
            about {
                {Hold levels: WWL at VDD, RWL and RBL at 0 V, WBL at the opposite of the}
                {stored level. The SN of row 0 of each column is held by a source.}
            }
            times {}
            sources {
                {Vwwl wwl {dc vdd}}
                {Vrwl rwl {dc 0}}
                {Vrbl0 rbl0 {dc 0}}
                {Vrbl1 rbl1 {dc 0}}
                {Vwbl0 wbl0 {dc vdd}}
                {Vwbl1 wbl1 {dc 0}}
            }
            devices {}
            cells {
                {X0 {wwl wbl0 rwl rbl0 vdd}}
                {X1 {wwl wbl1 rwl rbl1 vdd}}
                {X0_%i {wwl wbl0 rwl rbl0 vdd} 1 column}
                {X1_%i {wwl wbl1 rwl rbl1 vdd} 1 column}
            }
            params {}
            netlist {
                {* SN held by a source; ngspice names the flattened node x0.sn, so a top-level source reaches it.}
                {* A drawn net cannot, so these two lines stay here.}
                {Vsn0 x0.sn 0 0}
                {Vsn1 x1.sn 0 {vdd}}
            }
            control {
                {op}
                {let i_hold0_fa = abs(i(vsn0)) * 1e15}
                {let i_hold1_fa = abs(i(vsn1)) * 1e15}
                {let i_hold_fa = max(i_hold0_fa, i_hold1_fa)}
                {}
                {* a source on a node that no device touches draws exactly nothing}
                {if i_hold0_fa = 0 or i_hold1_fa = 0}
                {  echo "error: no current into x0.sn or x1.sn: the cell has no storage node named sn"}
                {  quit 1}
                {end}
                {print i_hold0_fa i_hold1_fa i_hold_fa}
            }
        }
        pattern {
            deck array8_pattern
            cell array8
            column 8
            title {pattern test: 8 row writes and 8 row reads}
            about {
                {Cycles 1 to 8 write row k from 10k ns: data at the cycle start, through a buffer}
                {of two kit inverters a column, and WWL asserted at +%wwl_on% ns and returned at}
                {+%wwl_off% ns. WBL goes to VDD after the last write. Cycles 9 to 16 read row k from}
                {80 + 10k ns: the RBL pre-discharge is released at +%released% ns, RWL is asserted at}
                {+%rwl_on% ns and returned at +%rwl_off% ns, and the pre-discharge is on again from +%pre_on% ns.}
                {The post script siret/siret.tcl pattern counts the errors and the margin.}
            }
            times {
                cycle 10
                wwl_on 2
                wwl_off 6
                release 0.2
                rwl_on 2
                rwl_off 7.5
                pre_on 8
                released {$rwl_on - $release}
                reads {8 * $cycle}
                stop {16 * $cycle}
            }
            sources {
                {Vd%i d%i {pattern %i} 0 8}
                {Vwwl%i wwl%i {pulses vdd vwwl {%i*$cycle+$wwl_on %i*$cycle+$wwl_off} assert return} 0 8}
                {Vrwl%i rwl%i {pulses 0 vdd {$reads+%i*$cycle+$rwl_on $reads+%i*$cycle+$rwl_off} assert assert} 0 8}
                {Vpre pre {steps vdd {each 8 {$reads+%i*$cycle+$released 0 $reads+%i*$cycle+$pre_on vdd}} data}}
            }
            devices {
                {{
                    {Mbn%i buffer_n {dn%i d%i 0 0}}
                    {Mbp%i buffer_p {dn%i d%i vdd vdd}}
                    {Mdn%i driver_n {wbl%i dn%i 0 0}}
                    {Mdp%i driver_p {wbl%i dn%i vdd vdd}}
                } 0 8}
                {Mpre%i pre {rbl%i pre 0 0} 0 8}
            }
            cells {
                {Xdut {wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7
                       wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 vdd}}
            }
            params {
                {.param vwwl=%vwwl%}
                {.csparam vsup={vdd} vlow={vwwl}}
            }
            control {
                {tran 10p %stop%n 0 20p}
                {}
                {* written data: the lowest and highest level of each WBL from the 50% point of the row's WWL}
                {* assertion until WWL is back within 1% of VDD. Each time is cleared first, so that a failed}
                {* measure leaves the row without values instead of reusing the last.}
                {foreach r 0 1 2 3 4 5 6 7}
                {  unlet t_on}
                {  unlet t_off}
                {  meas tran t_on when v(wwl$r)={(vsup+vlow)/2} fall=1}
                {  meas tran t_off when v(wwl$r)={vsup-0.01*(vsup-vlow)} rise=1}
                {  foreach c 0 1 2 3 4 5 6 7}
                {    meas tran wbl_lo_r{$r}_c{$c} min v(wbl$c) from=$&t_on to=$&t_off}
                {    meas tran wbl_hi_r{$r}_c{$c} max v(wbl$c) from=$&t_on to=$&t_off}
                {  end}
                {end}
                {}
                {* read: each RBL at the 50% point of the row's RWL assertion, where its rise is counted from,}
                {* and 5 ns later}
                {foreach r 0 1 2 3 4 5 6 7}
                {  unlet t_rwl}
                {  unlet t_strobe}
                {  meas tran t_rwl when v(rwl$r)={vsup/2} rise=1}
                {  let t_strobe = t_rwl + 5n}
                {  foreach c 0 1 2 3 4 5 6 7}
                {    meas tran rbl_start_r{$r}_c{$c} find v(rbl$c) at=$&t_rwl}
                {    meas tran rbl_r{$r}_c{$c} find v(rbl$c) at=$&t_strobe}
                {  end}
                {end}
                {let supply_v = vsup}
                {print supply_v}
            }
        }
    }
}

proc ::siret::benches::Fail {kind where message} {
    return -code error -errorcode [list SIRET BENCHES $kind] "$where: $message"
}

# Times of a bench in ns, each evaluated over the edges and the times before it
proc ::siret::benches::Times {spec} {
    variable edges
    set values $edges
    foreach {name expression} $spec {
        dict set values $name [Evaluate $expression $values]
    }
    return $values
}

proc ::siret::benches::Evaluate {expression values} {
    dict with values {}
    format %.6g [expr $expression]
}

# TEXT with each %NAME% replaced from SETTINGS; a name it does not know is
# an error of the table
proc ::siret::benches::Fill {text settings} {
    set filled ""
    set rest $text
    while {[regexp -indices {%([a-z_0-9]+)%} $rest whole name]} {
        set key [string range $rest {*}$name]
        if {![dict exists $settings $key]} {
            Fail TABLE benches "%$key% in \"$text\" names no time or setting"
        }
        append filled [string range $rest 0 [lindex $whole 0]-1] [dict get $settings $key]
        set rest [string range $rest [lindex $whole 1]+1 end]
    }
    append filled $rest
}

# Lines of a table entry, with ranges repeated and %i set
proc ::siret::benches::Repeat {entries settings} {
    set lines {}
    foreach entry $entries {
        set range [lrange $entry end-1 end]
        if {[llength $entry] > 2 && [regexp {^[0-9]+$} [lindex $range 0]]} {
            lassign $range from to
            if {![string is integer -strict $to]} {
                set to [dict get $settings $to]
            }
            set group [expr {[llength $entry] == 3 ? [lindex $entry 0] : [list [lrange $entry 0 end-2]]}]
            for {set index $from} {$index < $to} {incr index} {
                foreach line $group {
                    lappend lines [string map [list %i $index] $line]
                }
            }
        } else {
            lappend lines $entry
        }
    }
    return $lines
}

# Level as written in a source
proc ::siret::benches::Level {level} {
    if {$level in {vdd vwwl}} {
        return "{$level}"
    }
    return $level
}

proc ::siret::benches::Time {time} {
    if {$time == 0} {
        return 0
    }
    return [format %.6gn $time]
}

# Time list of a wave: expressions over the times, "each N {...}" repeated
proc ::siret::benches::Points {spec times} {
    set points {}
    for {set index 0} {$index < [llength $spec]} {incr index} {
        set item [lindex $spec $index]
        if {$item eq "each"} {
            set count [lindex $spec [incr index]]
            set body [lindex $spec [incr index]]
            for {set repeat 0} {$repeat < $count} {incr repeat} {
                lappend points {*}[Points [string map [list %i $repeat] $body] $times]
            }
        } else {
            lappend points $item
        }
    }
    return $points
}

# Value of a voltage source from its wave
proc ::siret::benches::Wave {wave times settings} {
    variable edges
    variable pattern
    set arguments [lassign $wave kind]
    switch -- $kind {
        dc {
            return [Level [lindex $arguments 0]]
        }
        steps {
            lassign $arguments level spec edge
            set ramp [dict get $edges $edge]
            set parts [list 0 [Level $level]]
            foreach {time next} [Points $spec $times] {
                set time [Evaluate $time $times]
                lappend parts [Time $time] [Level $level] [Time [expr {$time + $ramp}]] [Level $next]
                set level $next
            }
        }
        pulses {
            lassign $arguments idle active spec rise fall
            set parts [list 0 [Level $idle]]
            foreach {start end} [Points $spec $times] {
                set start [Evaluate $start $times]
                set end [Evaluate $end $times]
                lappend parts [Time $start] [Level $idle] [Time [expr {$start + [dict get $edges $rise]}]] [Level $active] \
                    [Time $end] [Level $active] [Time [expr {$end + [dict get $edges $fall]}]] [Level $idle]
            }
        }
        pattern {
            # Row k's bit at 10k ns, and VDD once every row is written
            set column [lindex $arguments 0]
            set cycle [dict get $times cycle]
            set bits [lmap row $pattern {string index $row $column}]
            set spec {}
            set level [lindex $bits 0]
            foreach bit [lrange $bits 1 end] row [lrange [lsearch -all $bits *] 1 end] {
                if {$bit ne $level} {
                    lappend spec [expr {$row * $cycle}] [expr {$bit ? "vdd" : 0}]
                    set level $bit
                }
            }
            if {!$level} {
                lappend spec [expr {[llength $pattern] * $cycle}] vdd
            }
            return [Wave [list steps [expr {[lindex $bits 0] ? "vdd" : 0}] $spec data] $times $settings]
        }
        raw {
            return [Fill [lindex $arguments 0] $settings]
        }
        default {
            Fail TABLE benches "unknown wave \"$kind\""
        }
    }
    return "pwl([join $parts])"
}

# The benches of a sized cell
# Each is a dict: title, cell, deck, about, sources {name plus value},
# devices {name model w l nets}, cells {name nets}, params, netlist and
# control lines, all with their numbers filled in.
proc ::siret::benches::table {values target} {
    variable benches
    variable devices
    variable sized
    variable readColumn

    set name [dict get $values cell]
    set settings [dict create]
    foreach {parameter key} $sized {
        dict set settings $parameter [dict get $values $key]
    }

    set table [dict create]
    dict for {bench spec} $benches {
        set column [dict get $spec column]
        switch -- $column {
            cells {set column [dict get $target bitline_cells]}
            read {set column $readColumn}
        }
        # Times, and the settings the text may name
        set times [Times [dict get $spec times]]
        set filled [dict merge $settings $times [dict create column $column last [expr {$column - 1}]]]

        # The hold of the plotted retention wave lasts 100 times the target's retention, with the
        # step and spare time of the retention search
        set hold [expr {100 * [dict get $target retention_us] * 1e-6}]
        dict set filled hold [format %.6g $hold]
        dict set filled hold_stop [format %.6g [expr {$hold * 1.001 + 20e-9}]]
        dict set filled hold_step [format %.6g [expr {$hold / 200}]]

        # Sources, kit devices and cells
        set sources [list [list Vdd vdd {{vdd}}]]
        foreach line [Repeat [dict get $spec sources] $filled] {
            lassign $line source plus wave
            lappend sources [list $source $plus [Wave $wave $times $filled]]
        }
        set kit {}
        foreach line [Repeat [dict get $spec devices] $filled] {
            lassign $line device kind nets
            lappend kit [list $device {*}[dict get $devices $kind] $nets]
        }
        set cells [Repeat [dict get $spec cells] $filled]
        # Storage nodes of the repeated cells
        set others {}
        foreach entry [dict get $spec cells] {
            if {[llength $entry] > 2} {
                foreach line [Repeat [list $entry] $filled] {
                    lappend others [string tolower [lindex $line 0]].sn
                }
            }
        }
        dict set filled others [join $others]

        # Parameters the sizes set
        set params [lmap line [dict get $spec params] {Fill $line $filled}]
        set taken {}
        foreach {parameter key} $sized {
            if {[lsearch -regexp $params "^\\.param.* $parameter="] >= 0} {
                lappend taken $parameter
            }
        }

        # Waves that the datasheet plots
        set waves [dict create]
        if {[dict exists $spec waves]} {
            dict for {wave body} [dict get $spec waves] {
                dict set waves $wave [dict create \
                    control [lmap line [dict get $body control] {Fill $line $filled}] \
                    vectors [dict get $body vectors]]
            }
        }

        set cell ${name}_[dict get $spec cell]
        dict set table $bench [dict create \
            cell $cell \
            deck ${name}_[dict get $spec deck] \
            title "$cell [Fill [dict get $spec title] $filled]" \
            about [lmap line [dict get $spec about] {Fill $line $filled}] \
            column $column \
            sources $sources \
            devices $kit \
            cells $cells \
            params $params \
            sized $taken \
            netlist [expr {[dict exists $spec netlist] ? [dict get $spec netlist] : {}}] \
            control [lmap line [dict get $spec control] {Fill $line $filled}] \
            waves $waves]
    }
    return $table
}

# Attribute text as xschem stores it inside a braced instance property
# The property escapes braces, and a quote inside a quoted value takes an
# escaped backslash of its own as well.
proc ::siret::benches::Quote {text} {
    if {[string first \\ $text] >= 0} {
        Fail TABLE benches "a backslash in \"$text\", which the schematic cannot hold"
    }
    string map [list \{ \\\{ \} \\\} \" \\\\\\\"] $text
}

# Code block of a bench: what it is, its parameters, further netlist lines
# and its control section
proc ::siret::benches::Code {description} {
    set lines [lmap line [dict get $description about] {string cat "* " $line}]
    lappend lines {*}[dict get $description params] {*}[dict get $description netlist] \
        .control {*}[dict get $description control] .endc
    join $lines \n
}

# Figures on the last print line of a bench's control block, each as
# {printed name SI-factor unit}, the name being the printed one without its
# unit suffix
proc ::siret::benches::figures {description} {
    variable units
    set deck [dict get $description deck]
    set prints [lsearch -all -inline -regexp [dict get $description control] {^\s*print\s}]
    if {![llength $prints]} {
        Fail TABLE $deck "no print line in the control block"
    }
    set figures {}
    foreach printed [lrange [regexp -all -inline {\S+} [lindex $prints end]] 1 end] {
        if {![regexp {^(.+)_([a-z]+)$} $printed -> name suffix] || ![dict exists $units $suffix]} {
            Fail TABLE $deck "figure $printed ends in no unit of [join [dict keys $units] {, }]"
        }
        lappend figures [list $printed $name {*}[dict get $units $suffix]]
    }
    return $figures
}

# Columns of the results file of a bench's CACE form
proc ::siret::benches::results {description} {
    set figures [figures $description]
    concat [lmap figure $figures {lindex $figure 1}] [lmap figure $figures {lindex $figure 0}]
}

# Code block of a bench's CACE form: the CACE lines ahead of the bench's
# own, then its control block and the printed figures in SI written to
# CACE's results file, or with WAVE that wave's run and vectors
proc ::siret::benches::CaceCode {description {wave ""}} {
    variable caceHeader
    variable caceResults
    set lines [lmap line [dict get $description about] {string cat "* " $line}]
    lappend lines {*}$caceHeader {*}[dict get $description params] {*}[dict get $description netlist] .control
    if {$wave eq ""} {
        lappend lines {*}[dict get $description control] {} "* results for CACE, in SI units and then as printed"
        set figures [figures $description]
        foreach figure $figures {
            lassign $figure printed name factor
            lappend lines "let $name = $printed * $factor"
        }
        lappend lines {} "* A figure whose measure failed is no vector, and echo would leave its column out" \
            "* and shift the others, so the run stops without results." "let measured = 0"
        foreach figure $figures {
            lappend lines "let measured = measured + ([lindex $figure 1] gt -1e30)"
        }
        lappend lines "if measured < [llength $figures]" \
            "  echo \"error: [llength $figures] figures expected, [string cat {$&} measured] measured\"" "  quit 1" end
        lappend lines "echo [join [lmap name [results $description] {string cat {$&} $name}]] > $caceResults"
    } else {
        set body [dict get $description waves $wave]
        lappend lines {*}[dict get $body control] {} "* waves for CACE, one time column"
        lappend lines "set wr_singlescale"
        foreach {name expression} [dict get $body vectors] {
            lappend lines "let $name = $expression"
        }
        lappend lines "wrdata $caceResults [dict keys [dict get $body vectors]]"
    }
    lappend lines .endc
    join $lines \n
}

# CACE forms of a bench: the results form under its deck's short name and
# one form a wave, under the short name and the wave's
proc ::siret::benches::cace_forms {description short} {
    set forms [dict create $short [CaceCode $description]]
    foreach wave [dict keys [dict get $description waves]] {
        dict set forms ${short}_$wave [CaceCode $description $wave]
    }
    return $forms
}

# Testbench schematic of one bench, with the signoff code block or CODE
# The cells take the generated symbols, the devices the kit's and the
# sources xschem's own. Every pin is labelled with its net.
proc ::siret::benches::testbench {description source {code ""} {name ""}} {
    variable generator
    if {$code eq ""} {
        set code [Code $description]
    }
    if {$name eq ""} {
        set name [dict get $description deck]
    }
    set kind [lindex [split [dict get $description cell] _] end]
    set pins [::siret::xschem::pins $kind]
    set rotations {left {0 0} right {0 1} top {1 0} bottom {3 0}}

    set text [::siret::xschem::header $name $source $generator]
    append text "G {}\nK {}\nV {}\nS {}\nE {}\n"
    append text "T {[dict get $description title]} 0 -340 0 0 0.5 0.5 {}\n"
    append text "T {[Quote [join [dict get $description about] \n]]} 0 -280 0 0 0.25 0.25 {}\n"

    # Kit devices, ten to a row
    # They come before the cells in the file and so in the netlist. Mismatch
    # is drawn in netlist order, and this order keeps the samples of the
    # sign-off runs made before the benches were generated.
    set index 0
    foreach line [dict get $description devices] {
        lassign $line device model w l nets
        set x [expr {($index % 10) * 260 + 100}]
        set y [expr {120 + ($index / 10) * 260}]
        append text [::siret::xschem::mos $x $y $device $model $w $l {*}$nets]
        incr index
    }
    set top [expr {$index ? (($index - 1) / 10 + 1) * 260 + 160 : 80}]

    # Cells, eight to a row
    set label 0
    set pitch [expr {$kind eq "bit" ? 300 : 600}]
    set height [expr {$kind eq "bit" ? 220 : 520}]
    set index 0
    foreach line [dict get $description cells] {
        lassign $line instance nets
        set x [expr {($index % 8) * $pitch}]
        set y [expr {$top + ($index / 8) * $height}]
        append text "C {[dict get $description cell].sym} $x $y 0 0 {name=$instance}\n"
        foreach {pin place} $pins net $nets {
            lassign $place dx dy side
            append text [::siret::xschem::label [expr {$x + $dx}] [expr {$y + $dy}] \
                {*}[dict get $rotations $side] l[incr label] $net]
        }
        incr index
    }
    set bottom [expr {$top + (($index - 1) / 8 + 1) * $height}]

    # Sources, one to a row, their waves to the right
    set index 0
    foreach line [dict get $description sources] {
        lassign $line instance plus value
        set y [expr {$bottom + 100 + $index * 100}]
        append text "C {devices/vsource.sym} 0 $y 0 0 {name=$instance value=\"[Quote $value]\"}\n"
        append text [::siret::xschem::label 0 [expr {$y - 30}] 0 0 l[incr label] $plus]
        append text [::siret::xschem::label 0 [expr {$y + 30}] 0 0 l[incr label] 0]
        incr index
    }

    # Parameters and measurements
    append text "C {devices/code_shown.sym} -1500 -340 0 0 {name=bench only_toplevel=false value=\"[Quote $code]\"}\n"
    return $text
}

# Deck from xschem's netlist of a testbench
# The first line names the generator in place of the schematic's path, and
# the subcircuits xschem expanded for our cells are dropped, because
# whoever runs the deck supplies the cell: signoff its extraction, the
# search its own.
proc ::siret::benches::deck {raw file description source} {
    variable generator
    set lines [split [::siret::xschem::slurp $raw "xschem netlist"] \n]
    if {![string match "\\*\\* sch_path: *" [lindex $lines 0]]} {
        Fail TOOL $raw:1 "expected xschem's \"** sch_path:\" line, found \"[lindex $lines 0]\""
    }
    set kept [list "* [dict get $description title]: netlisted by $generator with xschem from $source; do not edit"]
    set expanded 0
    foreach line [lrange $lines 1 end] {
        if {[string match "\\* expanding*symbol:*" $line]} {
            set expanded 1
        }
        if {!$expanded} {
            lappend kept $line
        } elseif {[regexp -nocase {^\.ends\M} $line]} {
            set expanded 0
        }
    }
    ::siret::xschem::spit $file [join $kept \n]
}

# Deck check
# A title line naming the generator, no missing symbol or absolute path,
# the cell instantiated by name and defined nowhere, no model file, no kit
# subcircuit as an M line, and each parameter of the sizes that the bench
# takes (PARAMETERS) set once to its value.
proc ::siret::benches::check_deck {file cell values parameters} {
    variable generator
    variable sized

    lassign [::siret::xschem::statements $file $generator] statements last
    set instances 0
    set assigned [dict create]
    set control 0
    foreach statement $statements {
        lassign $statement number words
        set head [string tolower [lindex $words 0]]
        set where $file:$number
        if {$control} {
            if {$head eq ".endc"} {
                set control 0
            }
            continue
        }
        switch -glob -- $head {
            .control {
                set control 1
            }
            .subckt {
                Fail SUBCKT $where ".subckt [lindex $words 1] in a bench, expected the cells\
                    to come from whoever runs it"
            }
            .lib - .include - .inc {
                Fail MODEL $where "$head [lindex $words 1], expected no model or cell file"
            }
            .param {
                foreach word [lrange $words 1 end] {
                    if {[regexp {^([A-Za-z_][A-Za-z0-9_]*)=(.*)$} $word -> parameter value]} {
                        dict lappend assigned $parameter [list $number $value]
                    }
                }
            }
            m* {
                set model [lindex $words 5]
                if {[string match sg13_* $model]} {
                    Fail KIT $where "[lindex $words 0] is an M line of the kit subcircuit $model,\
                        expected an X line"
                }
            }
            x* {
                set names [lsearch -all -inline -not [lrange $words 1 end] *=*]
                if {[lindex $names end] eq $cell} {
                    incr instances
                }
            }
        }
    }
    if {!$instances} {
        Fail CELL $file:$last "no instance of $cell"
    }
    foreach {parameter key} $sized {
        set found [expr {[dict exists $assigned $parameter] ? [dict get $assigned $parameter] : {}}]
        if {$parameter ni $parameters} {
            if {[llength $found]} {
                Fail PARAM $file:[lindex $found 0 0] ".param $parameter in a bench that takes none"
            }
            continue
        }
        if {[llength $found] != 1} {
            Fail PARAM $file:[expr {[llength $found] ? [lindex $found end 0] : $last}] \
                ".param $parameter set [llength $found] times, expected once"
        }
        lassign [lindex $found 0] number value
        if {![string is double -strict $value] || $value != [dict get $values $key]} {
            Fail PARAM $file:$number ".param $parameter=$value, expected [dict get $values $key]\
                ($key in the sizes)"
        }
    }
    return $instances
}

# Statements of a deck, outside its control block and in it, each as
# {line text}
proc ::siret::benches::Parts {file} {
    variable generator
    lassign [::siret::xschem::statements $file $generator] statements last
    set circuit {}
    set control {}
    set inside 0
    foreach statement $statements {
        lassign $statement number words
        set head [string tolower [lindex $words 0]]
        if {$head eq ".control"} {
            set inside 1
        } elseif {$head eq ".endc"} {
            set inside 0
        } elseif {$inside} {
            lappend control [list $number [join $words]]
        } else {
            lappend circuit [list $number [join $words]]
        }
    }
    return [list $circuit $control $last]
}

# CACE form check
# The netlist of a CACE form holds each CACE line once and otherwise the
# signoff deck's circuit, statement for statement. A results form runs the
# deck's control block, works out its figures and then writes CACE's results
# file with echo, a wave form writes it with wrdata. No other statement
# writes a file.
proc ::siret::benches::check_cace {file deck wave} {
    variable caceHeader
    variable caceResults
    lassign [Parts $deck] circuit control
    lassign [Parts $file] caceCircuit caceControl last
    set header [lmap line $caceHeader {join [regexp -all -inline {\S+} $line]}]

    set seen {}
    set kept {}
    foreach statement $caceCircuit {
        lassign $statement number text
        if {$text in $header} {
            if {$text in $seen} {
                Fail CACE $file:$number "\"$text\" twice, expected once"
            }
            lappend seen $text
        } else {
            lappend kept $statement
        }
    }
    foreach line $header {
        if {$line ni $seen} {
            Fail CACE $file:$last "no \"$line\""
        }
    }
    Same $file $kept $deck $circuit $last

    set end [lindex $caceControl end]
    if {$wave eq ""} {
        Same $file [lrange $caceControl 0 [llength $control]-1] $deck $control $last
        foreach statement [lrange $caceControl [llength $control] end-1] {
            lassign $statement number text
            if {[string tolower [lindex [split $text] 0]] ni {let if end echo quit}} {
                Fail CACE $file:$number "\"$text\" after the control block of $deck, expected\
                    only let, if, end, echo and quit"
            }
        }
        set pattern "echo * > $caceResults"
        set redirects 1
    } else {
        set pattern "wrdata $caceResults *"
        set redirects 0
    }

    # One file written
    # ngspice takes a > anywhere in a command, even in an expression, as a
    # redirection.
    foreach statement [lrange $caceControl 0 end-1] {
        lassign $statement number text
        if {[string tolower [lindex [split $text] 0]] in {wrdata write} || [string first > $text] >= 0} {
            Fail CACE $file:$number "\"$text\" writes a file, expected only the last statement\
                to write, to $caceResults"
        }
    }
    if {![string match $pattern [lindex $end 1]] || [regexp -all > [lindex $end 1]] != $redirects} {
        Fail CACE $file:[expr {[llength $end] ? [lindex $end 0] : $last}] \
            "control block ends in \"[lindex $end 1]\", expected the results written to $caceResults"
    }
    return [llength $kept]
}

# Statements of FILE held to those of DECK, one by one; LAST is the line
# that FILE ends on
proc ::siret::benches::Same {file statements deck expected last} {
    foreach statement $statements wanted $expected {
        lassign $statement number text
        lassign $wanted line want
        if {$text ne $want} {
            if {$text eq ""} {
                set end [expr {[llength $statements] ? [lindex $statements end 0] : $last}]
                Fail CACE $file:$end "ends where $deck:$line has \"$want\""
            }
            set where [expr {$want eq "" ? "$deck has no more" : "$deck:$line has \"$want\""}]
            Fail CACE $file:$number "\"$text\" where $where"
        }
    }
}

# Testbenches, decks and pictures of a target's sized cell
# Everything is built and checked in the build folder first and only then
# copied out, so a failed run leaves the files already there.
proc ::siret::benches::write {targetFile sizesFile args} {
    variable sized
    set options [dict create -benches benches -cells cells -pictures "" -build build/benches]
    foreach {option value} $args {
        if {![dict exists $options $option]} {
            Fail USAGE benches "unknown option \"$option\", expected\
                [join [dict keys $options] {, }]"
        }
        dict set options $option $value
    }
    if {[llength $args] % 2} {
        Fail USAGE benches "option [lindex $args end] has no value"
    }

    set target [::siret::target::read $targetFile]
    set values [::siret::xschem::sizes $sizesFile [dict values $sized]]
    set name [dict get $values cell]
    set cells [file normalize [dict get $options -cells]]
    foreach kind {bit array8} {
        set symbol [file join $cells ${name}_$kind.sym]
        if {![file exists $symbol]} {
            Fail CELLS $symbol "not found, expected the symbol the schematic writer makes"
        }
    }
    set table [table $values $target]

    # Stage
    set build [file normalize [dict get $options -build]]
    set stage [file join $build stage]
    file delete -force $stage
    file mkdir [file join $stage $name]
    set shownSizes [::siret::xschem::shown $sizesFile]
    set shownTarget [::siret::xschem::shown $targetFile]
    set files {}
    dict for {bench description} $table {
        set deckName [dict get $description deck]
        set short [string range $deckName [string length $name]+1 end]
        set schematic [file join $stage $name $short.sch]
        ::siret::xschem::spit $schematic [testbench $description "$shownSizes and $shownTarget"]
        set raw [::siret::xschem::netlist [file join $build run $deckName] $schematic $cells \
            {set top_is_subckt 0; set lvs_netlist 0}]
        set deck [file join $stage $deckName.sp]
        deck $raw $deck $description benches/$name/$short.sch
        check_deck $deck [dict get $description cell] $values [dict get $description sized]
        lappend files [list $name/$short.sch $schematic] [list $deckName.sp $deck]

        # CACE forms of the bit-cell benches
        if {[dict get $description cell] eq "${name}_bit"} {
            dict for {form code} [cace_forms $description $short] {
                set caceSchematic [file join $stage $name cace $form.sch]
                file mkdir [file dirname $caceSchematic]
                ::siret::xschem::spit $caceSchematic [testbench $description \
                    "$shownSizes and $shownTarget" $code "${name}_$form CACE form"]
                set raw [::siret::xschem::netlist [file join $build run cace_$form] $caceSchematic $cells \
                    {set top_is_subckt 0; set lvs_netlist 0}]
                set caceDeck [file join $build run cace_$form.sp]
                deck $raw $caceDeck $description benches/$name/cace/$form.sch
                check_cace $caceDeck $deck [expr {$form eq $short ? "" : [string range $form [string length $short]+1 end]}]
                lappend files [list $name/cace/$form.sch $caceSchematic]
            }
        }
        if {[dict get $options -pictures] ne ""} {
            set picture [file join $stage pictures $deckName.svg]
            file mkdir [file dirname $picture]
            Picture [file join $build run $deckName-svg] $schematic $cells $picture \
                "$deckName: drawn by xschem for $::siret::benches::generator from benches/$name/$short.sch"
            lappend files [list pictures/$deckName.svg $picture]
        }
    }
    if {[dict get $options -pictures] ne ""} {
        set picture [file join $stage pictures ${name}_bit.svg]
        Picture [file join $build run ${name}_bit-svg] [file join $cells ${name}_bit.sch] $cells $picture \
            "${name}_bit: drawn by xschem for $::siret::benches::generator from cells/${name}_bit.sch"
        lappend files [list pictures/${name}_bit.svg $picture]
    }

    # Install
    set written {}
    foreach file $files {
        lassign $file relative staged
        if {[string match pictures/* $relative]} {
            set installed [file join [dict get $options -pictures] [file tail $relative]]
        } else {
            set installed [file join [dict get $options -benches] $relative]
        }
        file mkdir [file dirname $installed]
        file copy -force $staged $installed.new
        file rename -force $installed.new $installed
        lappend written [::siret::xschem::shown $installed]
    }
    return $written
}

# SVG of a schematic with a first line naming its generator
proc ::siret::benches::Picture {run schematic cells file comment} {
    ::siret::xschem::picture $run $schematic $cells $file.raw
    set text [::siret::xschem::slurp $file.raw picture]
    file delete $file.raw
    ::siret::xschem::spit $file "<!-- $comment; do not edit -->\n$text"
}
