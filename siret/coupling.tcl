# Storage-node coupling table of the 2T cell

package require Tcl 8.6
package require siret::spice
package provide siret::coupling 0.1

namespace eval ::siret::coupling {
    namespace export report_table wiring ratios devices swing_step combine table held

    # SN's neighbours: the cell's ports, and ground for the substrate
    variable terminals {WWL WBL RWL RBL VDD ground}
    variable wiringNames {untied_substrate ground substrate ground}
    variable decimalPattern {^[+-]?([0-9]+(\.[0-9]*)?|\.[0-9]+)([eE][+-]?[0-9]+)?$}
}

proc ::siret::coupling::Fail {kind where message} {
    return -code error -errorcode [list SIRET COUPLING $kind] "$where: $message"
}

# One "| NET to | fF |" table of the report that make caps writes, as
# {net farads ...} and its total in farads. The rows must add up to the
# total within the rounding of their four decimals.
proc ::siret::coupling::report_table {report net} {
    variable decimalPattern
    if {[catch {open $report r} channel]} {
        Fail MISSING $report "cannot read the storage-node report"
    }
    set lines [split [read $channel] \n]
    close $channel

    set header "| $net to | fF |"
    set table [dict create]
    set inside 0
    set number 0
    foreach line $lines {
        incr number
        if {!$inside} {
            set inside [expr {$line eq $header}]
            continue
        }
        if {[regexp {^\|---} $line]} {
            continue
        }
        if {![regexp {^\| ([^|]+) \| ([^|]+) \|$} $line -> name value]} {
            break
        }
        set name [string trim $name]
        set value [string trim $value]
        if {![regexp $decimalPattern $value]} {
            Fail NUMBER $report:$number "\"$value\" is not a capacitance in fF"
        }
        if {$name eq "total"} {
            set total $value
            break
        }
        if {[dict exists $table $name]} {
            Fail REPEAT $report:$number "$net couples to $name twice"
        }
        dict set table $name $value
    }
    if {![info exists total]} {
        Fail TABLE $report "no \"$header\" table with a total line"
    }
    set sum [tcl::mathop::+ 0.0 {*}[dict values $table]]
    if {abs($sum - $total) > 0.5e-4 * ([dict size $table] + 1)} {
        Fail TOTAL $report "the couplings of $net add up to [format %.4g $sum] fF, not the total [format %.4g $total] fF"
    }
    set farads [dict create]
    dict for {name value} $table {
        dict set farads $name [expr {$value * 1e-15}]
    }
    return [list $farads [expr {$total * 1e-15}]]
}

# Wiring capacitance on SN by terminal, in farads, from the lone cell's
# "| sn to | fF |" table; the substrate (untied_substrate in Magic's
# netlist) counts as ground
proc ::siret::coupling::wiring {report} {
    variable terminals
    variable wiringNames
    lassign [report_table $report sn] table
    set wiring [dict create]
    foreach terminal $terminals {
        dict set wiring $terminal 0.0
    }
    dict for {net value} $table {
        set terminal [string map $wiringNames $net]
        if {$terminal ni $terminals} {
            Fail NET $report "SN couples to $net, which is no port of the cell"
        }
        dict set wiring $terminal $value
    }
    return $wiring
}

# Total and ratios of a terminal-to-capacitance dictionary
proc ::siret::coupling::ratios {capacitances} {
    set total 0.0
    dict for {terminal value} $capacitances {
        if {$value < 0} {
            Fail NEGATIVE $terminal "capacitance [format %.4g [expr {$value * 1e15}]] fF is negative"
        }
        set total [expr {$total + $value}]
    }
    if {$total <= 0} {
        Fail TOTAL SN "no capacitance"
    }
    set ratios [dict create]
    dict for {terminal value} $capacitances {
        dict set ratios $terminal [expr {$value / $total}]
    }
    return [list $total $ratios]
}

# Device deck of one cell at its hold levels. The devices are taken
# post-layout, as signoff extracts them, because the wiring table is
# Magic's and the pre-layout model would add its own fringe estimate.
proc ::siret::coupling::Cell {sizes level {wwl ""}} {
    dict with sizes {
        if {$wwl eq ""} {
            set wwl $vwwl_hold_v
        }
        return [join [list \
            "Vdd vdd 0 {vdd}" \
            "Vwwl wwl 0 $wwl" \
            "Vwbl wbl 0 $level" \
            "Vrwl rwl 0 0" \
            "Vrbl rbl 0 0" \
            "XMW sn wwl wbl vdd $mw_model w=${mw_w_um}u l=${mw_l_um}u pre_layout=0" \
            "XMR rbl sn rwl vdd $mr_model w=${mr_w_um}u l=${mr_l_um}u pre_layout=0"] \n]
    }
}

# Device capacitance on SN by terminal, small signal, from an operating
# point with SN and WBL at LEVEL. PSP reports overlaps and junctions apart
# from the intrinsic terms, so each terminal adds its own.
proc ::siret::coupling::devices {sizes corner temperature supply level folder} {
    set mw "@n.xmw.n[dict get $sizes mw_model]"
    set mr "@n.xmr.n[dict get $sizes mr_model]"
    set deck [join [list \
        "* SN device capacitance at $level V" \
        [::siret::spice::header $corner $temperature $supply] \
        [Cell $sizes $level] \
        "Vsn sn 0 $level" \
        ".control" \
        "op" \
        "let c_wwl = abs($mw\[cdg\]) + $mw\[cgdol\]" \
        "let c_wbl = abs($mw\[cds\])" \
        "let c_vdd = abs($mw\[cdb\]) + $mw\[cjd\] + abs($mr\[cgb\])" \
        "let c_rwl = abs($mr\[cgs\]) + $mr\[cgsol\]" \
        "let c_rbl = abs($mr\[cgd\]) + $mr\[cgdol\]" \
        "print c_wwl c_wbl c_vdd c_rwl c_rbl" \
        ".endc" \
        ".end"] \n]
    set log [::siret::spice::run $folder $deck]
    set found [::siret::spice::values $log [file join $folder run.log] {c_wwl c_wbl c_vdd c_rwl c_rbl}]
    dict for {name value} $found {
        dict set capacitances [string toupper [string range $name 2 end]] $value
    }
    dict set capacitances ground 0.0
    return $capacitances
}

# SN step over a WWL return from VWWL_ON to its hold level with the 1 ns
# edge (10% to 90%), MW and MR at the sizes, the SN wiring as OTHERS farads
# to VDD and WIRED farads of drawn WWL coupling
proc ::siret::coupling::swing_step {sizes corner temperature supply level others wired folder} {
    set low [dict get $sizes vwwl_on_v]
    set high [dict get $sizes vwwl_hold_v]
    set deck [join [list \
        "* SN step over the WWL return at $level V" \
        [::siret::spice::header $corner $temperature $supply] \
        [Cell $sizes $level "pwl(0 $low 2n $low 3.25n $high)"] \
        "Cothers sn vdd $others" \
        "Cwired sn wwl $wired" \
        ".ic v(sn)=$level" \
        ".control" \
        "tran 5p 6n 0 20p" \
        "meas tran sn_before find v(sn) at=2n" \
        "meas tran sn_after find v(sn) at=6n" \
        "let step = sn_after - sn_before" \
        "print step" \
        ".endc" \
        ".end"] \n]
    set log [::siret::spice::run $folder $deck]
    return [dict get [::siret::spice::values $log [file join $folder run.log] step] step]
}

# Coupling table of one stored level from the wiring WIRES and the device
# capacitance DEVICES (terminal to farads) and the simulated SN STEP over a
# WWL return of SWING volts: capacitance by terminal with C_WWL as the
# large-signal value, the ratios, the small-signal C_WWL, the step and the
# level held after it. C_WWL is the charge the step puts on SN's other
# capacitance over the voltage change across C_WWL (the swing less the
# step), which makes swing x P_WWL equal to the step.
proc ::siret::coupling::combine {wires devices step swing level} {
    variable terminals
    set capacitances [dict create]
    foreach terminal $terminals {
        foreach part {wires devices} {
            if {![dict exists [set $part] $terminal]} {
                Fail MISSING $part "no capacitance to $terminal"
            }
        }
        dict set capacitances $terminal [expr {[dict get $wires $terminal] + [dict get $devices $terminal]}]
    }
    set wwlSmall [dict get $capacitances WWL]
    set others [expr {[tcl::mathop::+ {*}[dict values $capacitances]] - $wwlSmall}]
    if {$step <= 0 || $step >= $swing} {
        Fail STEP SN "stepped [format %.4g [expr {$step * 1e3}]] mV over a $swing V WWL return"
    }
    dict set capacitances WWL [expr {$others * $step / ($swing - $step)}]
    lassign [ratios $capacitances] total shares
    return [dict create level $level capacitance $capacitances total $total ratios $shares \
        wwl_small $wwlSmall swing $swing step $step disturb [expr {$swing * [dict get $shares WWL]}] \
        held [expr {$level + $swing * [dict get $shares WWL]}]]
}

# Coupling table of one stored level at a corner, from ngspice runs in FOLDER
proc ::siret::coupling::table {sizes report corner temperature supply level folder} {
    set wires [wiring $report]
    set devices [devices $sizes $corner $temperature $supply $level [file join $folder op]]
    set wired [expr {[tcl::mathop::+ {*}[dict values $wires]] - [dict get $wires WWL]}]
    set step [swing_step $sizes $corner $temperature $supply $level $wired [dict get $wires WWL] \
        [file join $folder step]]
    set swing [expr {[dict get $sizes vwwl_hold_v] - [dict get $sizes vwwl_on_v]}]
    return [combine $wires $devices $step $swing $level]
}

# Level held after a write by each stored level of the coupling TABLES:
# the level after the WWL step, plus WBL's move to the opposite level
# times P_WBL
proc ::siret::coupling::held {tables supply} {
    set held [dict create]
    dict for {stored table} $tables {
        set wbl [expr {$stored == 0 ? $supply : -$supply}]
        dict set held $stored [expr {[dict get $table held] + $wbl * [dict get $table ratios WBL]}]
    }
    return $held
}
