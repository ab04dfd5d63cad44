# Tests for siret::benches: the bench table, the deck check and the writer

package require tcltest 2.5

namespace eval ::benchesTest {
    namespace import ::tcltest::*

    variable tests [file dirname [file normalize [info script]]]
    variable root [file dirname $tests]
    variable cases [file join $tests cases]
    variable scratch [file join $root build test benches]

    source -encoding utf-8 [file join $root siret xschem.tcl]
    source -encoding utf-8 [file join $root siret target.tcl]
    source -encoding utf-8 [file join $root siret benches.tcl]

    variable sizesFile [file join $root sizes gc2t_85c.tcl]
    variable sizes [::siret::xschem::sizes $sizesFile vwwl_on_v]
    variable wide [::siret::target::read [file join $root targets gc2t_85c.target]]
    variable narrow [::siret::target::read [file join $cases target_bitline_cells_8.target]]

    proc case {name} {
        variable cases
        file join $cases $name
    }

    # Result of a command as ok RESULT or {KIND MESSAGE}, with the folders left out
    proc outcome {args} {
        variable cases
        variable scratch
        variable root
        if {[catch {uplevel #0 $args} result options]} {
            set kind [lindex [dict get $options -errorcode] end]
            return [string map [list $cases/ {} $scratch/ SCRATCH/ $root/ {}] [list $kind $result]]
        }
        list ok $result
    }

    proc deckCase {name {parameters vwwl}} {
        variable sizes
        outcome ::siret::benches::check_deck [case $name.spice] gc2t_85c_bit $sizes $parameters
    }

    proc slurp {file} {
        set channel [open $file rb]
        try {
            return [read $channel]
        } finally {
            close $channel
        }
    }

    # Cells of a deck on each net of one port (1 WWL, 2 WBL, 3 RWL, 4 RBL), as a sorted dict
    proc column {file port} {
        set counts [dict create]
        foreach line [split [slurp $file] \n] {
            if {[regexp {^X\S+ (.*) gc2t_85c_bit$} $line -> nets]} {
                dict incr counts [lindex $nets $port-1]
            }
        }
        lsort -stride 2 $counts
    }

    # The writer into a folder of its own; returns the folder
    variable runs [dict create]
    proc written {name target} {
        variable runs
        variable scratch
        variable sizesFile
        variable root
        if {![dict exists $runs $name]} {
            set folder [file join $scratch $name]
            file delete -force $folder
            ::siret::benches::write $target $sizesFile -benches [file join $folder benches] \
                -cells [file join $root cells] -build [file join $folder build]
            dict set runs $name $folder
        }
        dict get $runs $name
    }

    # Folder holding only a marker, for the writer's refusals
    proc refused {name target sizesFile args} {
        variable scratch
        variable root
        set folder [file join $scratch $name]
        file delete -force $folder
        file mkdir [file join $folder benches]
        set marker [open [file join $folder benches marker] w]
        puts -nonewline $marker before
        close $marker
        set result [outcome ::siret::benches::write $target $sizesFile -benches [file join $folder benches] \
            -cells [file join $root cells] -build [file join $folder build] {*}$args]
        lappend result [glob -tails -directory [file join $folder benches] *] \
            [slurp [file join $folder benches marker]]
    }

    # Table
    test benches-1.1 {cells on each bench of a 16-cell target} -body {
        set table [::siret::benches::table $sizes $wide]
        lmap bench {write read retention leakage pattern} {
            list $bench [dict get $table $bench column] [llength [dict get $table $bench cells]]
        }
    } -result {{write 16 16} {read 16 16} {retention 16 32} {leakage 16 32} {pattern 8 1}}

    test benches-1.2 {cells on each bench of an 8-cell target; the read keeps 16} -body {
        set table [::siret::benches::table $sizes $narrow]
        lmap bench {write read retention leakage pattern} {
            list $bench [dict get $table $bench column] [llength [dict get $table $bench cells]]
        }
    } -result {{write 8 8} {read 16 16} {retention 8 16} {leakage 8 16} {pattern 8 1}}

    test benches-1.3 {the write bench's WWL and data against fixed times: the sums of its edges and holds} -body {
        set sources [dict get [::siret::benches::table $sizes $wide] write sources]
        lmap source $sources {
            if {[lindex $source 0] ni {Vwwl Vdin}} continue
            set source
        }
    } -result [list \
        {Vdin din {pwl(0 {vdd} 10n {vdd} 10.1n 0 20n 0 20.1n {vdd})}} \
        {Vwwl wwl {pwl(0 {vdd} 1n {vdd} 1.25n {vwwl} 7n {vwwl} 8.25n {vdd} 11n {vdd} 11.25n {vwwl} 17n {vwwl} 18.25n {vdd} 21n {vdd} 21.25n {vwwl} 27n {vwwl} 28.25n {vdd})}}]

    test benches-1.4 {the write bench measures within its own WWL pulses} -body {
        set control [dict get [::siret::benches::table $sizes $wide] write control]
        lsearch -all -inline -regexp $control {from=|at=}
    } -result [list \
        {meas tran t_sn1 when v(xdut.sn)={0.9*vsup} rise=1 from=11n to=17n} \
        {meas tran t_sn0 when v(xdut.sn)={0.1*vsup} fall=1 from=21n to=27n} \
        {meas tran v1_before find v(xdut.sn) at=17n} \
        {meas tran v1_after find v(xdut.sn) at=19.9n} \
        {meas tran v0_before find v(xdut.sn) at=27n} \
        {meas tran v0_after find v(xdut.sn) at=29.9n}]

    test benches-1.5 {data of the pattern's columns 0 and 2 from its rows} -body {
        set sources [dict get [::siret::benches::table $sizes $wide] pattern sources]
        lmap source $sources {
            if {[lindex $source 0] ni {Vd0 Vd2}} continue
            lindex $source 2
        }
    } -result [list \
        {pwl(0 {vdd} 20n {vdd} 20.1n 0 30n 0 30.1n {vdd} 40n {vdd} 40.1n 0 50n 0 50.1n {vdd} 60n {vdd} 60.1n 0 70n 0 70.1n {vdd})} \
        {pwl(0 0 10n 0 10.1n {vdd} 40n {vdd} 40.1n 0 50n 0 50.1n {vdd} 60n {vdd} 60.1n 0 70n 0 70.1n {vdd})}]

    test benches-1.6 {the stress looks at every other row of the 16-cell read column} -body {
        set control [dict get [::siret::benches::table $sizes $narrow] read control]
        lsearch -all -inline -regexp $control {^foreach sn|^if rows}
    } -result {{foreach sn x1.sn x2.sn x3.sn x4.sn x5.sn x6.sn x7.sn x8.sn x9.sn x10.sn x11.sn x12.sn x13.sn x14.sn x15.sn} {if rows < 15}}

    test benches-1.7 {the underdrive comes from the sizes, and only the benches that use it take it} -body {
        set table [::siret::benches::table [dict replace $sizes vwwl_on_v -1.05] $wide]
        lmap bench {write read retention leakage pattern} {
            list [dict get $table $bench sized] [lsearch -inline [dict get $table $bench params] .param*]
        }
    } -result {{vwwl {.param vwwl=-1.05}} {vwwl {.param vwwl=-1.05}} {vwwl {.param vwwl=-1.05 thold=1e-7}} {{} {}} {vwwl {.param vwwl=-1.05}}}

    test benches-1.8 {a name in the text that is no time} -body {
        outcome ::siret::benches::Fill {from=%on9%n} {on1 11}
    } -result {TABLE {benches: %on9% in "from=%on9%n" names no time or setting}}

    test benches-1.9 {braces and quotes as the schematic holds them} -body {
        ::siret::benches::Quote {echo "a" {vdd}}
    } -result {echo \\\"a\\\" \{vdd\}}

    test benches-1.10 {a backslash, which the schematic cannot hold} -body {
        outcome ::siret::benches::Quote {a\b}
    } -result {TABLE {benches: a backslash in "a\b", which the schematic cannot hold}}

    # Deck check
    test benches-2.1 {a good deck, with a division in its control section} -body {
        deckCase bench_deck_good
    } -result {ok 1}

    test benches-2.2 {no instance of the cell} -body {
        deckCase bench_deck_no_cell
    } -result {CELL {bench_deck_no_cell.spice:18: no instance of gc2t_85c_bit}}

    test benches-2.3 {a missing symbol} -body {
        deckCase bench_deck_is_missing
    } -result {MISSING {bench_deck_is_missing.spice:3: xschem reports a missing symbol: *  Xdut -  gc2t_85c_bit.sym  IS MISSING !!!!}}

    test benches-2.4 {an absolute path} -body {
        deckCase bench_deck_abs_path
    } -result {PATH {bench_deck_abs_path.spice:9: absolute path /opt/data.txt, expected none}}

    test benches-2.5 {a model file} -body {
        deckCase bench_deck_model
    } -result {MODEL {bench_deck_model.spice:9: .lib cornerMOSlv.lib, expected no model or cell file}}

    test benches-2.6 {a kit device as an M line} -body {
        deckCase bench_deck_m_line
    } -result {KIT {bench_deck_m_line.spice:4: MMpre is an M line of the kit subcircuit sg13_lv_nmos, expected an X line}}

    test benches-2.7 {the underdrive set twice} -body {
        deckCase bench_deck_param_twice
    } -result {PARAM {bench_deck_param_twice.spice:11: .param vwwl set 2 times, expected once}}

    test benches-2.8 {the underdrive left out} -body {
        deckCase bench_deck_param_missing
    } -result {PARAM {bench_deck_param_missing.spice:18: .param vwwl set 0 times, expected once}}

    test benches-2.9 {an underdrive other than the sizes'} -body {
        deckCase bench_deck_param_stale
    } -result {PARAM {bench_deck_param_stale.spice:9: .param vwwl=-1.3, expected -1.2 (vwwl_on_v in the sizes)}}

    test benches-2.15 {an underdrive shallower than the sizes'} -body {
        deckCase bench_deck_param_shallow
    } -result {PARAM {bench_deck_param_shallow.spice:9: .param vwwl=-1.1, expected -1.2 (vwwl_on_v in the sizes)}}

    test benches-2.16 {a deck that includes its own copy of the cell, by .include and by .inc} -body {
        list [deckCase bench_deck_include] [deckCase bench_deck_inc]
    } -result {{MODEL {bench_deck_include.spice:9: .include gc2t_85c_bit.spice, expected no model or cell file}} {MODEL {bench_deck_inc.spice:9: .inc gc2t_85c_bit.spice, expected no model or cell file}}}

    test benches-2.10 {a copy of the cell in the deck} -body {
        deckCase bench_deck_subckt
    } -result {SUBCKT {bench_deck_subckt.spice:17: .subckt gc2t_85c_bit in a bench, expected the cells to come from whoever runs it}}

    test benches-2.11 {xschem's own first line} -body {
        deckCase bench_deck_no_generator
    } -result {GENERATOR {bench_deck_no_generator.spice:1: expected a first comment naming siret/benches.tcl, found "** sch_path: bench.sch"}}

    test benches-2.12 {the underdrive in a bench that takes none} -body {
        deckCase bench_deck_good {}
    } -result {PARAM {bench_deck_good.spice:9: .param vwwl in a bench that takes none}}

    test benches-2.13 {a missing deck} -body {
        deckCase bench_deck_absent
    } -result {READ {bench_deck_absent.spice:0: cannot read netlist (no such file or directory)}}

    test benches-2.14 {a testbench drawn without its cell, netlisted by xschem} -body {
        set raw [::siret::xschem::netlist [file join $scratch no_cell] [case testbench_no_cell.sch] \
            [file join $root cells] {set top_is_subckt 0; set lvs_netlist 0}]
        set deck [file join $scratch no_cell deck.sp]
        ::siret::benches::deck $raw $deck {title {gc2t_85c_bit write case}} tests/cases/testbench_no_cell.sch
        outcome ::siret::benches::check_deck $deck gc2t_85c_bit $sizes vwwl
    } -result {CELL {SCRATCH/no_cell/deck.sp:15: no instance of gc2t_85c_bit}}

    # Writer
    test benches-3.1 {a 16-cell target: the files, each deck checked, and the committed ones} -body {
        set folder [written wide [file join $root targets gc2t_85c.target]]
        set files [lsort [glob -type f -tails -directory [file join $folder benches] * gc2t_85c/* gc2t_85c/cace/*]]
        set same [lmap file $files {
            expr {[slurp [file join $folder benches $file]] eq [slurp [file join $root benches $file]]}
        }]
        list $files $same
    } -result {{gc2t_85c/array8_pattern.sch gc2t_85c/bit_leakage.sch gc2t_85c/bit_read.sch gc2t_85c/bit_retention.sch gc2t_85c/bit_write.sch gc2t_85c/cace/bit_leakage.sch gc2t_85c/cace/bit_read.sch gc2t_85c/cace/bit_retention.sch gc2t_85c/cace/bit_retention_hold.sch gc2t_85c/cace/bit_retention_read.sch gc2t_85c/cace/bit_write.sch gc2t_85c/cace/bit_write_wave.sch gc2t_85c_array8_pattern.sp gc2t_85c_bit_leakage.sp gc2t_85c_bit_read.sp gc2t_85c_bit_retention.sp gc2t_85c_bit_write.sp} {1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1}}

    test benches-3.2 {a 16-cell target: 16 cells on every bitline} -body {
        set folder [file join [written wide [file join $root targets gc2t_85c.target]] benches]
        list [column [file join $folder gc2t_85c_bit_write.sp] 2] \
            [column [file join $folder gc2t_85c_bit_read.sp] 4] \
            [column [file join $folder gc2t_85c_bit_retention.sp] 2] \
            [column [file join $folder gc2t_85c_bit_retention.sp] 4] \
            [column [file join $folder gc2t_85c_bit_leakage.sp] 2] \
            [column [file join $folder gc2t_85c_bit_leakage.sp] 4]
    } -result {{wbl 16} {rbl 16} {wbla 16 wblb 16} {rbla 16 rblb 16} {wbl0 16 wbl1 16} {rbl0 16 rbl1 16}}

    test benches-3.3 {an 8-cell target: 8 cells on the bitlines, 16 on the read's} -body {
        set folder [file join [written narrow [case target_bitline_cells_8.target]] benches]
        list [column [file join $folder gc2t_85c_bit_write.sp] 2] \
            [column [file join $folder gc2t_85c_bit_read.sp] 4] \
            [column [file join $folder gc2t_85c_bit_read.sp] 2] \
            [column [file join $folder gc2t_85c_bit_retention.sp] 2] \
            [column [file join $folder gc2t_85c_bit_retention.sp] 4] \
            [column [file join $folder gc2t_85c_bit_leakage.sp] 2] \
            [column [file join $folder gc2t_85c_bit_leakage.sp] 4]
    } -result {{wbl 8} {rbl 16} {wbl 16} {wbla 8 wblb 8} {rbla 8 rblb 8} {wbl0 8 wbl1 8} {rbl0 8 rbl1 8}}

    test benches-3.4 {each deck of the 8-cell target passes the check} -body {
        set folder [file join [written narrow [case target_bitline_cells_8.target]] benches]
        lmap {deck cell parameters} {
            bit_write gc2t_85c_bit vwwl bit_read gc2t_85c_bit vwwl bit_retention gc2t_85c_bit vwwl
            bit_leakage gc2t_85c_bit {} array8_pattern gc2t_85c_array8 vwwl
        } {
            ::siret::benches::check_deck [file join $folder gc2t_85c_$deck.sp] $cell $sizes $parameters
        }
    } -result {8 16 16 16 1}

    test benches-3.5 {sizes without the underdrive; nothing is written} -body {
        refused no_level [file join $root targets gc2t_85c.target] [case sizes_good.tcl]
    } -result {MISSING {sizes_good.tcl:14: no value for vwwl_on_v} marker before}

    test benches-3.6 {an underdrive that is no number; nothing is written} -body {
        refused garbled [file join $root targets gc2t_85c.target] [case sizes_vwwl_garbled.tcl]
    } -result {NUMBER {sizes_vwwl_garbled.tcl:13: vwwl_on_v -1.2V is not a decimal number} marker before}

    test benches-3.7 {a column of 12 cells; nothing is written} -body {
        refused twelve [case target_bitline_cells_12.target] $sizesFile
    } -result {CHOICE {target_bitline_cells_12.target:5: bitline_cells 12 is not 8 or 16} marker before}

    test benches-3.8 {no target file} -body {
        refused absent [case target_absent.target] $sizesFile
    } -result {READ {target_absent.target: cannot read target file (no such file or directory)} marker before}

    test benches-3.9 {a cells folder without the symbols} -body {
        refused symbols [file join $root targets gc2t_85c.target] $sizesFile -cells $cases
    } -result {CELLS {gc2t_85c_bit.sym: not found, expected the symbol the schematic writer makes} marker before}

    test benches-3.10 {an unknown option} -body {
        outcome ::siret::benches::write [file join $root targets gc2t_85c.target] $sizesFile -out x
    } -result {USAGE {benches: unknown option "-out", expected -benches, -cells, -pictures, -build}}

    # CACE forms

    proc caceCase {name {wave ""}} {
        outcome ::siret::benches::check_cace [case $name.spice] [case bench_deck_good.spice] $wave
    }

    test benches-4.1 {a CACE form of the deck} -body {
        list [caceCase cace_form_good] [caceCase cace_form_wave wave]
    } -result {{ok 7} {ok 7}}

    test benches-4.2 {a CACE form without the cell's netlist} -body {
        caceCase cace_form_no_include
    } -result {CACE {cace_form_no_include.spice:25: no ".include CACE{DUT_path}"}}

    test benches-4.3 {a CACE form that sets the temperature twice} -body {
        caceCase cace_form_temp_twice
    } -result {CACE {cace_form_temp_twice.spice:15: ".temp CACE{temperature}" twice, expected once}}

    test benches-4.4 {a CACE form whose write wordline moves 1 ns later} -body {
        caceCase cace_form_other_source
    } -result {CACE {cace_form_other_source.spice:6: "Vwwl wwl 0 pwl(0 {vdd} 2n {vdd} 1.25n {vwwl} 7n {vwwl} 8.25n {vdd})" where bench_deck_good.spice:6 has "Vwwl wwl 0 pwl(0 {vdd} 1n {vdd} 1.25n {vwwl} 7n {vwwl} 8.25n {vdd})"}}

    test benches-4.5 {a CACE form with a capacitor more} -body {
        caceCase cace_form_extra_device
    } -result {CACE {cace_form_extra_device.spice:6: "Cx wwl 0 1f" where bench_deck_good.spice:6 has "Vwwl wwl 0 pwl(0 {vdd} 1n {vdd} 1.25n {vwwl} 7n {vwwl} 8.25n {vdd})"}}

    test benches-4.6 {a CACE form that writes no results} -body {
        caceCase cace_form_no_results
    } -result {CACE {cace_form_no_results.spice:21: control block ends in "let t_max = tmax * 1", expected the results written to CACE{simpath}/CACE{filename}_CACE{N}.data}}

    test benches-4.7 {a CACE form that runs twice as long} -body {
        caceCase cace_form_other_control
    } -result {CACE {cace_form_other_control.spice:18: "tran 10p 64n 0 20p" where bench_deck_good.spice:12 has "tran 10p 32n 0 20p"}}

    test benches-4.8 {a wave form held as a results form, and a results form as a wave form} -body {
        list [caceCase cace_form_wave] [caceCase cace_form_good wave]
    } -result {{CACE {cace_form_wave.spice:19: "set wr_singlescale" where bench_deck_good.spice:13 has "let tmax = 1e-7 / 200"}} {CACE {cace_form_good.spice:22: control block ends in "echo $&t_max > CACE{simpath}/CACE{filename}_CACE{N}.data", expected the results written to CACE{simpath}/CACE{filename}_CACE{N}.data}}}

    test benches-4.9 {SI factors and units of the printed figures, one bench each} -body {
        set table [::siret::benches::table $sizes $wide]
        lmap bench {write read retention leakage} {
            lindex [::siret::benches::figures [dict get $table $bench]] end
        }
    } -result {{dv_wwl_mv dv_wwl 1e-3 mV} {v_mr_gate_v v_mr_gate 1 V} {t_ret_us t_ret 1e-6 us} {i_hold_fa i_hold 1e-15 fA}}

    test benches-4.10 {a printed figure with no unit, and a bench that prints nothing} -body {
        list [outcome ::siret::benches::figures {deck d control {{print margin}}}] \
            [outcome ::siret::benches::figures {deck d control {{op}}}]
    } -result {{TABLE {d: figure margin ends in no unit of ns, us, mv, fa, v}} {TABLE {d: no print line in the control block}}}

    test benches-4.11 {the write bench's CACE results: SI first, then as printed} -body {
        set code [dict get [::siret::benches::cace_forms [dict get [::siret::benches::table $sizes $wide] write] bit_write] bit_write]
        set lines [split $code \n]
        list [lindex $lines 2] [lsearch -inline $lines "let t_write = *"] [lsearch -inline $lines "echo *"]
    } -result {{.lib CACE{PDK_ROOT}/CACE{PDK}/libs.tech/ngspice/models/cornerMOSlv.lib mos_CACE{corner}CACE{mismatch}} {let t_write = t_write_ns * 1e-9} {echo $&t_write1 $&t_write0 $&t_write $&dv1 $&dv0 $&dv_wwl $&t_write1_ns $&t_write0_ns $&t_write_ns $&dv1_mv $&dv0_mv $&dv_wwl_mv > CACE{simpath}/CACE{filename}_CACE{N}.data}}

    test benches-4.12 {the plotted hold lasts 100 times the target's retention} -body {
        set target [dict replace $wide retention_us 50]
        lmap check [list $wide $target] {
            lindex [dict get [::siret::benches::table $sizes $check] retention waves hold control] 0
        }
    } -result {{alterparam thold = 0.001} {alterparam thold = 0.005}}

    test benches-4.13 {the forms of each bench: the results form and one a wave} -body {
        set table [::siret::benches::table $sizes $wide]
        lmap bench {write read retention leakage} {
            dict keys [::siret::benches::cace_forms [dict get $table $bench] $bench]
        }
    } -result {{write write_wave} read {retention retention_hold retention_read} leakage}

    # CACE's placeholders in a form's code, filled for a run of ngspice alone
    proc caceRun {name description} {
        variable scratch
        set folder [file join $scratch cace_$name]
        file delete -force $folder
        file mkdir $folder
        set lines [list "* $name"]
        foreach line [split [::siret::benches::CaceCode $description] \n] {
            if {![string match {*CACE\{corner\}*} $line] && ![string match {.include CACE*} $line]} {
                lappend lines [string map [list CACE{seed} 1 CACE{temperature} 27 CACE{vdd} 1.2 \
                    CACE{simpath} $folder CACE{filename} run CACE{N} 0] $line]
            }
        }
        set deck [file join $folder run.sp]
        set channel [open $deck w]
        puts $channel [join [linsert $lines 1 {V1 a 0 pwl(0 0 1n 1)} {R1 a 0 1k}] \n]
        puts $channel .end
        close $channel
        set status [catch {exec ngspice -b $deck > [file join $folder run.log] 2>@1}]
        set data [file join $folder run_0.data]
        list $status [expr {[file exists $data] ? [string trim [slurp $data]] : "no results"}]
    }

    test benches-4.14 {a CACE form in ngspice: its results, and none when a measure fails} -body {
        set control {
            {tran 10p 2n}
            {meas tran t_half when v(a)=0.5 rise=1}
            {meas tran t_top when v(a)=LEVEL rise=1}
            {let t_half_ns = t_half * 1e9}
            {let t_top_ns = t_top * 1e9}
            {print t_half_ns t_top_ns}
        }
        set description [dict create deck d about {} params {} netlist {} waves {}]
        lmap level {0.9 5} {
            caceRun level$level [dict replace $description control [string map [list LEVEL $level] $control]]
        }
    } -result {{0 {5E-10 9E-10 0.5 0.9}} {1 {no results}}}

    test benches-4.15 {a CACE form with a device after the deck's .end} -body {
        caceCase cace_form_device_after_end
    } -result {CACE {cace_form_device_after_end.spice:27: "Cx wwl 0 1f" where bench_deck_good.spice has no more}}

    test benches-4.16 {a CACE form without the deck's .end, and one whose control block stops early} -body {
        list [caceCase cace_form_no_end] [caceCase cace_form_short_control]
    } -result {{CACE {cace_form_no_end.spice:16: ends where bench_deck_good.spice:18 has ".end"}} {CACE {cace_form_short_control.spice:19: ends where bench_deck_good.spice:14 has "print tmax"}}}

    test benches-4.17 {a results form that runs the bench again after the deck's control block} -body {
        caceCase cace_form_control_after
    } -result {CACE {cace_form_control_after.spice:21: "tran 10p 64n 0 20p" after the control block of bench_deck_good.spice, expected only let, if, end, echo and quit}}

    test benches-4.18 {a results form that also echoes to a file of its own, and a wave form that also writes one} -body {
        list [caceCase cace_form_echo_other] [caceCase cace_form_wrdata_other wave]
    } -result {{CACE {cace_form_echo_other.spice:22: "echo $&t_max > t_max.data" writes a file, expected only the last statement to write, to CACE{simpath}/CACE{filename}_CACE{N}.data}} {CACE {cace_form_wrdata_other.spice:21: "wrdata waves.data time_ns" writes a file, expected only the last statement to write, to CACE{simpath}/CACE{filename}_CACE{N}.data}}}

    test benches-4.19 {a results form and a wave form whose last line writes a file of their own} -body {
        list [caceCase cace_form_echo_last_other] [caceCase cace_form_wrdata_last_other wave]
    } -result {{CACE {cace_form_echo_last_other.spice:22: control block ends in "echo $&t_max > t_max.data", expected the results written to CACE{simpath}/CACE{filename}_CACE{N}.data}} {CACE {cace_form_wrdata_last_other.spice:21: control block ends in "wrdata waves.data time_ns", expected the results written to CACE{simpath}/CACE{filename}_CACE{N}.data}}}

    test benches-4.20 {a results form whose echo writes a file of its own and then CACE's} -body {
        caceCase cace_form_echo_two_files
    } -result {CACE {cace_form_echo_two_files.spice:22: control block ends in "echo $&t_max > t_max.data > CACE{simpath}/CACE{filename}_CACE{N}.data", expected the results written to CACE{simpath}/CACE{filename}_CACE{N}.data}}

    file delete -force $scratch
    cleanupTests
}
namespace delete ::benchesTest
