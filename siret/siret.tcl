#!/usr/bin/env tclsh
# SIRET command line

# Packages come from this folder, ahead of any installed copy
set auto_path [linsert $auto_path 0 [file dirname [file normalize [info script]]]]

namespace eval ::siret::cli {
    # Subcommand table: package to load, argument names, help line.
    # Each subcommand runs the proc of the same name in this namespace.
    variable commands {
        target {
            package siret::target
            arguments FILE
            help "check a target file and print its settings"
        }
        schematic {
            package siret::xschem
            arguments {SIZES CELLS}
            help "write the bit-cell and array schematics and netlists into CELLS"
        }
        benches {
            package siret::benches
            arguments {TARGET SIZES args}
            help "write the testbenches and their decks (-benches DIR, -cells DIR, -pictures DIR, -build DIR)"
        }
        datasheet {
            package siret::datasheet
            arguments {TARGET SIZES CONFIG OUT}
            help "write the CACE datasheet source of the sized cell to OUT"
        }
        datasheet-view {
            package siret::datasheet
            arguments {TARGET SIZES CONFIG RUNS VALUES EXTRACTED OUT TOLERANCE}
            help "write the datasheet view OUT from the CACE run in RUNS, held to sign-off's values within TOLERANCE"
        }
        datasheet-compare {
            package siret::datasheet
            arguments {TARGET SIZES CONFIG RUNS VALUES EXTRACTED TOLERANCE ROW args}
            help "hold the CACE figures of each ROW to sign-off's within TOLERANCE (a fraction)"
        }
        predict {
            package siret::predict
            arguments TARGET
            help "predict the couplings, leakage and retention of the sized cell into build/NAME/"
        }
        size {
            package siret::search
            arguments {TARGET args}
            help "search the sizes of TARGET into sizes/NAME.tcl and build/NAME/predicted.md (-sizes FILE, -design NAME)"
        }
        pred-ratio {
            package siret::predict
            arguments PREDICTED
            help "print pred_ratio for the retention run in SIGNOFF_DIR (a signoff post script)"
        }
        pattern {
            package siret::pattern
            arguments {}
            help "print errors and margin_mv for the pattern run in SIGNOFF_DIR (a signoff post script)"
        }
        verilog {
            package siret::views
            arguments {TARGET SIZES OUT}
            help "write the behavioural Verilog of the sized array to OUT"
        }
        stimulus {
            package siret::views
            arguments {DECK OUT}
            help "write the Verilog stimulus of the pattern deck DECK to OUT"
        }
        figure7 {
            package siret::fowler
            arguments {}
            help "recompute Figure 7 of the trimming paper beside its published steps"
        }
    }
}

proc ::siret::cli::target {file} {
    dict for {key value} [::siret::target::read $file] {
        puts "$key $value"
    }
}

proc ::siret::cli::schematic {file cells} {
    foreach written [::siret::xschem::schematic $file -cells $cells] {
        puts $written
    }
}

proc ::siret::cli::benches {target sizes args} {
    foreach written [::siret::benches::write $target $sizes {*}$args] {
        puts $written
    }
}

proc ::siret::cli::datasheet {target sizes config out} {
    puts [::siret::datasheet::source $target $sizes $config $out]
}

proc ::siret::cli::datasheet-view {target sizes config runs values extracted out tolerance} {
    if {![string is double -strict $tolerance] || $tolerance <= 0} {
        return -code error -errorcode {SIRET DATASHEET USAGE} "datasheet-view: tolerance $tolerance is not a positive fraction"
    }
    puts [::siret::datasheet::view $target $sizes $config $runs $values $extracted $out $tolerance]
}

proc ::siret::cli::datasheet-compare {target sizes config runs values extracted tolerance args} {
    if {![string is double -strict $tolerance] || $tolerance <= 0} {
        return -code error -errorcode {SIRET DATASHEET USAGE} "datasheet-compare: tolerance $tolerance is not a positive fraction"
    }
    set plan [::siret::datasheet::plan $target $sizes $config]
    set run [::siret::datasheet::Run $runs]
    set failed {}
    dict for {row figure} [::siret::datasheet::compare $plan $run $values $extracted $args] {
        set difference [dict get $figure difference]
        puts [format "%s: %d figures, CACE worst %s %s at %s, sign-off worst %s %s at %s, largest difference %s at %s" \
            $row [dict get $figure count] [dict get $figure cace] [dict get $figure unit] [dict get $figure cace_at] \
            [dict get $figure signoff] [dict get $figure unit] [dict get $figure signoff_at] \
            [::siret::datasheet::Percent $difference] [dict get $figure difference_at]]
        if {$difference > $tolerance} {
            lappend failed $row
        }
    }
    if {[llength $failed]} {
        return -code error -errorcode {SIRET DATASHEET DIFFERENCE} "CACE differs from sign-off by more than [expr {100 * $tolerance}]% in [join $failed {, }]"
    }
}

proc ::siret::cli::predict {file} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    set target [::siret::target::read $file]
    set name [file rootname [file tail $file]]
    set sizesFile [file join $root sizes $name.tcl]
    set sizes [::siret::xschem::sizes $sizesFile]
    foreach key {vwwl_on_v vwwl_hold_v} {
        if {![dict exists $sizes $key] || ![string is double -strict [dict get $sizes $key]]} {
            return -code error -errorcode {SIRET PREDICT SIZES} "$sizesFile: $key must be a level in V"
        }
    }
    set report [file join $root doc reports ${name}_sn.md]
    set folder [file join $root build $name]
    set supply [dict get $target supply]
    set temperature [dict get $target temperature]
    set cells [dict get $target bitline_cells]

    set results {}
    foreach corner $::siret::predict::corners {
        lappend results [::siret::predict::corner $sizes $report $corner $temperature $supply $cells \
            [file join $folder predict ${corner}_$temperature]]
    }

    # retention with MW at the kit's minimum length
    set minimum [::siret::predict::kit_min_length]
    set shortened $results
    if {$minimum != [dict get $sizes mw_l_um]} {
        set shortened {}
        foreach corner $::siret::predict::corners {
            lappend shortened [::siret::predict::corner [dict replace $sizes mw_l_um $minimum] $report \
                $corner $temperature $supply $cells [file join $folder predict ${corner}_${temperature}_minimum]]
        }
    }
    set worst [::siret::predict::worst $shortened]
    set shortest [expr {$worst eq {} ? -1 : [dict get $worst retention]}]
    ::siret::predict::write_table $name $sizes $results [list $minimum $shortest] $folder

    # the table as printed
    set misses [::siret::predict::check_table [file join $folder core.md]]
    if {$misses ne {}} {
        return -code error -errorcode {SIRET PREDICT TABLE} [join $misses \n]
    }
    puts [file join $folder core.md]
}

proc ::siret::cli::size {file args} {
    global env
    set root [file dirname [file dirname [file normalize [info script]]]]
    set name [file rootname [file tail $file]]
    set options [dict create -sizes [file join $root sizes $name.tcl] -design $name]
    foreach {option value} $args {
        if {![dict exists $options $option] || $value eq ""} {
            return -code error -errorcode {SIRET SEARCH USAGE} "size: expected -sizes FILE or -design NAME, got \"$option\""
        }
        dict set options $option $value
    }
    set design [dict get $options -design]
    set target [::siret::target::read $file]
    if {[dict get $target cell] ne "2T"} {
        return -code error -errorcode {SIRET SEARCH CELL} "$file: the search sizes the 2T cell only"
    }
    set limits [::siret::rows::limits [file join $root signoff $design.toml]]
    dict set limits retention [dict get $target retention_us]
    set folder [file join $root build $name]
    set search [file join $folder search]
    file mkdir $search

    # the generator takes the sizes that the grid leaves alone from a sizes file
    set template [file join $search template.tcl]
    ::siret::search::write_sizes $template [file tail $file] $name \
        [lindex [::siret::grid::points $::siret::grid::grid] 0] [dict get $target supply]

    set workers [expr {[info exists env(SIRET_JOBS)] ? $env(SIRET_JOBS) : [exec nproc]}]
    if {![regexp {^[1-9][0-9]*$} $workers]} {
        return -code error -errorcode {SIRET SEARCH USAGE} "size: SIRET_JOBS \"$workers\" is not a count of runs"
    }
    set result [::siret::search::run $target $limits $template [file join $root benches ${design}_bit_write.sp] \
        ${design}_bit $search [file join $root build search $design] $workers]
    set targetName [expr {[string first $root/ [file normalize $file]] == 0
        ? [string range [file normalize $file] [string length $root/] end] : [file tail $file]}]
    package require siret::predicted
    ::siret::predicted::write_table [file join $folder predicted.md] $targetName $name $result $limits
    if {![dict get $result chosen meets_all]} {
        return -code error -errorcode {SIRET SEARCH NONE} \
            "$file: no point meets every row with its samples and transients; see [file join $folder predicted.md]"
    }
    ::siret::search::write_sizes [dict get $options -sizes] $targetName $name \
        [::siret::search::drawn_point [dict get $result chosen]] [dict get $target supply]
    puts [dict get $options -sizes]
    puts [file join $folder predicted.md]
}

proc ::siret::cli::pred-ratio {file} {
    global env
    foreach name {SIGNOFF_CORNER SIGNOFF_TEMP SIGNOFF_DIR} {
        if {![info exists env($name)]} {
            return -code error -errorcode {SIRET PREDICT ENVIRONMENT} "pred-ratio: $name is not set; it runs as a signoff post script"
        }
    }
    set predictions [::siret::predict::read_predictions $file]
    if {![string is double -strict $env(SIGNOFF_TEMP)]} {
        return -code error -errorcode {SIRET PREDICT ENVIRONMENT} "pred-ratio: SIGNOFF_TEMP $env(SIGNOFF_TEMP) is not a temperature in C"
    }
    set key [list $env(SIGNOFF_CORNER) [expr {double($env(SIGNOFF_TEMP))}]]
    if {![dict exists $predictions $key]} {
        return -code error -errorcode {SIRET PREDICT CORNER} "$file: no prediction at $env(SIGNOFF_CORNER) and $env(SIGNOFF_TEMP) C"
    }
    set predicted [dict get $predictions $key]
    set log [file join $env(SIGNOFF_DIR) run.log]
    set text [::siret::spice::slurp $log "retention run log"]
    set simulated [dict get [::siret::spice::values $text $log t_ret_us] t_ret_us]

    # the bench prints 0.1 us with a note when the first read fails, which bounds the retention
    if {[string match "*note: the cell fails at the first read*" $text]} {
        return -code error -errorcode {SIRET PREDICT BOUND} "$log: the cell failed the first read, so its retention is no figure to compare"
    }
    if {$predicted < 0} {
        return -code error -errorcode {SIRET PREDICT LONG} "$file: the predicted retention at $env(SIGNOFF_CORNER) is over 10 s, so no ratio"
    }
    if {$simulated <= 0} {
        return -code error -errorcode {SIRET PREDICT LOG} "$log: t_ret_us = $simulated is not a retention"
    }
    puts "pred_ratio = [format %.4f [expr {$predicted / $simulated}]]"
}

proc ::siret::cli::pattern {} {
    global env
    if {![info exists env(SIGNOFF_DIR)]} {
        return -code error -errorcode {SIRET PATTERN ENVIRONMENT} "pattern: SIGNOFF_DIR is not set; it runs as a signoff post script"
    }
    set log [file join $env(SIGNOFF_DIR) run.log]
    set text [::siret::spice::slurp $log "pattern run log"]
    puts [join [::siret::pattern::report [::siret::pattern::count $text $log]] \n]
}

proc ::siret::cli::verilog {target sizes out} {
    puts [::siret::views::verilog $target $sizes $out]
}

proc ::siret::cli::stimulus {deck out} {
    puts [::siret::views::stimulus $deck $out]
}

proc ::siret::cli::figure7 {} {
    set rows [::siret::fowler::figure7]
    puts [format "%-10s %-14s %s" control_V computed_V published_V]
    set ratios {}
    foreach row $rows {
        lassign $row control computed published
        puts [format "%-10s %-14.4g %s" $control $computed $published]
        lappend ratios [expr {$computed / $published}]
    }
    set ratios [lsort -real $ratios]
    puts [format "comparison, not a gate, with Figure 7 of \"%s\": the computed steps differ, at %.2g to %.2g times the published ones" \
        "The Floating Gate MOS Device as an Analog Element for Analog Trimming" \
        [lindex $ratios 0] [lindex $ratios end]]

    # Direct rate of equation 1
    set analysis [::siret::fowler::analysis]
    set time [dict get $analysis time]
    set micro [expr {$time * 1e6}]
    set listed [dict get $analysis listed]
    dict with analysis rate {}
    lassign [dict get $analysis points] tunnel step
    lassign [lindex $rows 0] control computed
    puts [format "direct rate from section II, equations 1 and 2b, at V_FG(0) = %g V: E %.4g V/cm, J %.4g A/cm2, I %.4g A on %g um2, dV/dt %.4g V/s on %g pF, so %.4g V in %g us" \
        $tunnel $field $density $current [dict get $listed a_tun_um2] $slope \
        [expr {[dict get $listed c_fg] * 1e12}] $direct $micro]
    puts [format "a step of %g V in %g us needs %.4g V/s, %.4g times the direct rate" \
        $step $micro $needed $shortfall]
    puts [format "section V, equation 9a puts kappa on M only, while integrating equation 1 with E = kappa V / X_tun also multiplies its time term by kappa, so the direct step is %.3f times the 9a step at %g V" \
        [expr {$direct / $computed}] $control]

    # Fit of equation 9a
    set fit [dict get $analysis fit]
    puts [format "minimax fit of section V, equation 9a, dV = -V0 + a / ln(exp(a / V0) + b t) with a = M / kappa and b = beta N P: a %.4g V, b %.4g /s (ln b %.4f), worst |ln(fitted / published)| %.4f" \
        [dict get $fit a] [dict get $fit rate] [dict get $fit logRate] [dict get $fit spread]]
    puts [format "%-10s %-14s %-12s %s" control_V fitted_V published_V deviation]
    foreach row $rows fitted [dict get $fit steps] deviation [dict get $fit deviations] {
        lassign $row control computed published
        puts [format "%-10s %-14.4g %-12s %+.1f%%" $control $fitted $published [expr {100 * $deviation}]]
    }
    set implied [dict get $analysis implied]
    puts [format "with kappa, beta and alpha as listed, a stands for X_tun %.4g angstrom (listed %g), and b then for A_tun %.4g um2 on %g pF (listed %g um2), or for C_FG %.4g fF on %g um2" \
        [dict get $implied x_tun_angstrom] [dict get $listed x_tun_angstrom] \
        [dict get $implied a_tun_um2] [expr {[dict get $listed c_fg] * 1e12}] [dict get $listed a_tun_um2] \
        [expr {[dict get $implied c_fg] * 1e15}] [dict get $listed a_tun_um2]]
    set worst [format %.1f%% [expr {100 * [dict get $fit worst]}]]
    set tolerance [format %g%% [expr {100 * [dict get $analysis tolerance]}]]
    if {[dict get $analysis reproduced]} {
        puts "two constants reproduce the three published steps within $tolerance (worst $worst), so the form of equation 9a holds and the listed parameters are the difference. The comparison gates nothing."
    } else {
        puts "two constants do not reproduce the three published steps within $tolerance (worst $worst), so no choice of M / kappa and beta N P in equation 9a gives Figure 7. The comparison gates nothing."
    }
}

proc ::siret::cli::usage {} {
    variable commands
    set lines [list "usage: [file tail [info script]] SUBCOMMAND ARGUMENTS..."]
    dict for {name command} $commands {
        set call [string trim "$name [string map {args ?OPTIONS?} [dict get $command arguments]]"]
        lappend lines [format "  %-20s %s" $call [dict get $command help]]
    }
    puts stderr [join $lines \n]
    exit 2
}

proc ::siret::cli::main {argv} {
    variable commands

    set arguments [lassign $argv name]
    if {![dict exists $commands $name]} {
        if {$name ne ""} {
            puts stderr "unknown subcommand \"$name\""
        }
        usage
    }
    set command [dict get $commands $name]
    set expected [dict get $command arguments]
    if {[lindex $expected end] eq "args" ? [llength $arguments] < [llength $expected] - 1
            : [llength $arguments] != [llength $expected]} {
        puts stderr "wrong number of arguments for $name"
        usage
    }

    # Errors from the packages are expected and reported in one line,
    # anything else is a fault here, so it gets the whole trace.
    if {[catch {
        package require [dict get $command package]
        $name {*}$arguments
    } message options]} {
        if {[lindex [dict get $options -errorcode] 0] eq "SIRET"} {
            puts stderr $message
        } else {
            puts stderr [dict get $options -errorinfo]
        }
        exit 1
    }
    exit 0
}

::siret::cli::main $argv
