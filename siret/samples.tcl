# Mismatch samples of one point of the grid

package require Tcl 8.6
package require siret::spice
package require siret::leakage
package require siret::coupling
package require siret::grid
package require siret::decks
package require siret::tables
package require siret::figures
package require siret::rows
package provide siret::samples 0.1

namespace eval ::siret::samples {
    namespace export samples

    variable samples 40
    variable seed 1
}

proc ::siret::samples::Fail {kind where message} {
    return -code error -errorcode [list SIRET SAMPLES $kind] "$where: $message"
}

# Worst of the 40 mismatch samples of a point: retention and read at the
# typical corner and the target temperature, disturb at the typical corner
# and write at the slow one at the row temperatures. Each deck draws its
# own samples. The retention and read of a sample take its leakage and MR
# threshold from one deck, and its held levels from the nominal step.
proc ::siret::samples::samples {grid tables target models wires point folder workers} {
    variable samples
    variable seed
    variable ::siret::tables::temperatures
    set supply [dict get $target supply]
    set hot [dict get $target temperature]
    lassign [::siret::grid::indices $grid $point] mwIndex mrIndex k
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
            Fail TABLE [::siret::tables::describe $condition] "no $kind table of the grid for the samples of [::siret::grid::describe $point]"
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
        set others [dict get $tables step_others $condition]
        set mean [expr {([dict get $others 0] + [dict get $others 1]) / 2}]
        lassign [SampleStepsDeck $models $mw [dict get $point vwwl_on_v] tt $temperature $supply $supply \
            $mean $wired $seed $samples] deck names
        set where [file join $folder steps_$temperature]
        lappend runs $where $deck
        lappend jobs [list steps $where $names $condition]
    }
    foreach temperature $temperatures {
        set condition [list ss $temperature $supply]
        set cap [::siret::tables::write_load [dict get $tables devices $condition] $wires $mrIndex]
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
                set coupling [::siret::figures::levels $grid $tables $wires [list tt $hot $supply] \
                    $mwIndex $mrIndex $k $swing $supply]
                set reads [dict get $tables reads [list tt $hot $supply] $mrIndex]
                set figures {}
                for {set sample 0} {$sample < $samples} {incr sample} {
                    # a weaker MR reads a level as if SN were higher by its threshold shift
                    set shift [expr {[dict get $vths vth_n$sample] - $nominal}]
                    set shifted {}
                    foreach {level rbl} $reads {
                        lappend shifted [expr {$level - $shift}] $rbl
                    }
                    set seconds [::siret::figures::retention [dict get $zero m$sample] [dict get $one m$sample] \
                        [dict get $zero n$sample] $coupling $shifted $supply "$where sample [expr {$sample + 1}]"]
                    lappend figures [expr {$sample + 1}] [expr {$seconds < 0 ? Inf : $seconds * 1e6}]
                }
                dict lappend result retention [list tt $hot $supply] [::siret::rows::worst_of retention $figures]

                # read of the held 0 with the same threshold shift
                set times [dict get $tables times [list tt $hot $supply]]
                set held0 [dict get [::siret::coupling::held $coupling $supply] 0]
                set figures {}
                for {set sample 0} {$sample < $samples} {incr sample} {
                    set shift [expr {[dict get $vths vth_n$sample] - $nominal}]
                    lappend figures [expr {$sample + 1}] [::siret::figures::read_time $times $mrIndex [expr {$held0 + $shift}]]
                }
                dict lappend result read [list tt $hot $supply] [::siret::rows::worst_of read $figures]
            }
            steps {
                set steps [::siret::spice::values $log $file $names]
                set devices [dict get $tables devices $condition]
                set others [dict get $tables step_others $condition]
                set mean [expr {([dict get $others 0] + [dict get $others 1]) / 2}]
                set figures {}
                for {set sample 0} {$sample < $samples} {incr sample} {
                    set stored [dict create]
                    foreach level {0 1} value [list 0 $supply] {
                        dict set stored $level [::siret::figures::coupling $wires [dict get $devices mw [list $mwIndex $level]] \
                            [dict get $devices mr [list $mrIndex $level]] $mean \
                            [dict get $steps d${level}_$sample] $swing $value]
                    }
                    lappend figures [expr {$sample + 1}] [expr {[::siret::figures::disturb $stored] * 1e3}]
                }
                dict lappend result disturb $condition [::siret::rows::worst_of disturb $figures]
            }
            writes {
                set writes [::siret::spice::values $log $file $names]
                set figures {}
                for {set sample 0} {$sample < $samples} {incr sample} {
                    set slowest [::siret::figures::slower [dict get $writes y0_$sample] [dict get $writes y1_$sample]]
                    lappend figures [expr {$sample + 1}] [expr {$slowest * 1e9}]
                }
                dict lappend result write $condition [::siret::rows::worst_of write $figures]
            }
        }
    }
    return $result
}

# SN step over the WWL return of COUNT mismatch samples of one MW, each
# sample written to 0 and then, after an alter of WBL, to 1 through its
# own MW before the return, so that its two steps are the same device.
# SN's linear load OTHERS is the mean of both stored levels.
proc ::siret::samples::SampleStepsDeck {models mw low corner temperature supply hold others wired seed count} {
    lassign $models mwModel
    set lines {}
    set runs {0 {} 1 {}}
    for {set k 0} {$k < $count} {incr k} {
        lappend lines [::siret::decks::device XS$k n$k wwl wbl vdd $mwModel {*}$mw] "Co$k n$k vdd $others" \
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
    list [::siret::decks::deck "SN step over the WWL return after a write, 40 mismatch samples" \
        [::siret::spice::header $corner $temperature $supply $seed] [list \
            "Vwwl wwl 0 pwl(0 $hold 0.1n $hold 0.35n $low 5n $low 6.25n $hold)" \
            "Vwbl wbl 0 0" \
            {*}$lines] [list \
            "tran 20p 9n 0 50p" \
            {*}[dict get $runs 0] \
            {*}[::siret::decks::prints [lrange $names 0 [expr {$count - 1}]]] \
            "alter vwbl dc=$supply" \
            "tran 20p 9n 0 50p" \
            {*}[dict get $runs 1] \
            {*}[::siret::decks::prints [lrange $names $count end]]]] $names
}

# Write of 1 and then of 0 into COUNT mismatch samples of one MW, as the
# write bench writes them, on SN's linear load CAP. Times run from each
# WWL assertion's 50% point, or are -1 where SN never gets there.
proc ::siret::samples::SampleWritesDeck {models mw low corner temperature supply hold cap wired seed count} {
    lassign $models mwModel
    set high [expr {0.9 * $supply}]
    set near [expr {0.1 * $supply}]
    set wwl [::siret::decks::sample_wwl $hold $low]
    lassign [::siret::decks::edges $wwl fall] first second
    lassign [lmap index {4 6 10 12} {lindex $wwl $index}] asserted released again reasserted
    set lines {}
    set control {}
    set names {}
    for {set k 0} {$k < $count} {incr k} {
        lappend lines [::siret::decks::device XT$k t$k wwl wbl vdd $mwModel {*}$mw] "Co$k t$k vdd $cap" \
            "Cw$k t$k wwl $wired" ".ic v(t$k)=0"
        lappend control "meas tran p1_$k max v(t$k) from=$asserted to=$released" \
            "if p1_$k gt $high" "  meas tran x1_$k when v(t$k)=$high rise=1" \
            "  let y1_$k = x1_$k - $first" "else" "  let y1_$k = -1" "end" \
            "meas tran p0_$k min v(t$k) from=$reasserted to=10.5n" \
            "if p0_$k lt $near" "  meas tran x0_$k when v(t$k)=$near fall=1 from=$again" \
            "  let y0_$k = x0_$k - $second" "else" "  let y0_$k = -1" "end"
        lappend names y1_$k y0_$k
    }
    list [::siret::decks::deck "write of 1 and then of 0, 40 mismatch samples" \
        [::siret::spice::header $corner $temperature $supply $seed] [list \
            "Vwwl wwl 0 [::siret::decks::pwl $wwl]" \
            "Vwbl wbl 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)" \
            {*}$lines] [list \
            "tran 20p 10.5n 0 50p" \
            {*}$control \
            {*}[::siret::decks::prints $names]]] $names
}

# Leakage of 40 samples of one MW and one MR size at the typical corner:
# an operating point for MR's threshold, then the sweep with WBL at VDD
# (a stored 0) and at 0 V (a stored 1), so that each sample's 0 and 1 are
# the same devices
proc ::siret::samples::SampleLeakageDeck {models mw mr temperature supply hold seed count} {
    lassign $models mwModel mrModel
    set lines {}
    set names {}
    set vths {}
    set thresholds {}
    for {set k 0} {$k < $count} {incr k} {
        lappend lines [::siret::decks::device XM$k m$k wwl wbl vdd $mwModel {*}$mw] "Vm$k sweep m$k 0" \
            [::siret::decks::device XN$k rbl n$k rwl vdd $mrModel {*}$mr] "Vn$k sweep n$k 0"
        lappend names m$k n$k
        lappend vths "let vth_n$k = @n.xn$k.n$mrModel\[vth\]"
        lappend thresholds vth_n$k
    }
    set step $::siret::leakage::step
    set sweep "dc Vsweep [expr {-$::siret::leakage::below}] [expr {$supply + $::siret::leakage::above + $step / 2}] $step"
    set lets [lmap name $names {string cat "let i_$name = -i(v$name)"}]
    set vectors [join [lmap name $names {string cat i_$name}]]
    list [::siret::decks::deck "SN leakage of 40 mismatch samples against the SN level" \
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
            {*}[::siret::decks::prints $thresholds] \
            $sweep {*}$lets "wrdata leakage0.txt $vectors" \
            "alter vwbl dc=0" \
            $sweep {*}$lets "wrdata leakage1.txt $vectors"]] $names
}
