# ngspice runs of the equation core, one folder and one thread a run

package require Tcl 8.6
package provide siret::spice 0.1

namespace eval ::siret::spice {
    namespace export header run run_all check slurp values table

    variable kit ihp-sg13g2
    variable corners {tt ss ff sf fs}
    variable figurePattern {^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$}
    variable decimalPattern {^[+-]?([0-9]+(\.[0-9]*)?|\.[0-9]+)([eE][+-]?[0-9]+)?$}
}

proc ::siret::spice::Fail {kind where message} {
    return -code error -errorcode [list SIRET SPICE $kind] "$where: $message"
}

proc ::siret::spice::Models {} {
    variable kit
    global env
    if {![info exists env(PDK_ROOT)] || ![file isdirectory [file join $env(PDK_ROOT) $kit]]} {
        Fail KIT PDK_ROOT "must point at a folder holding $kit"
    }
    return [file join $env(PDK_ROOT) $kit libs.tech ngspice]
}

# Model and condition lines of a deck; with a SEED, the mismatch models
# and that seed
proc ::siret::spice::header {corner temperature supply {seed ""}} {
    variable corners
    if {$corner ni $corners} {
        Fail CORNER $corner "is not a corner of the kit's MOS models ([join $corners {, }])"
    }
    set models [file join [Models] models]
    set section mos_$corner
    set lines {}
    if {$seed ne ""} {
        append section _mismatch
        lappend lines ".option seed=$seed"
    }
    return [join [list \
        ".lib [file join $models cornerMOSlv.lib] $section" \
        ".lib [file join $models cornerMOShv.lib] $section" \
        {*}$lines \
        ".temp $temperature" \
        ".param vdd=$supply"] \n]
}

# Deck and .spiceinit of one run in an emptied FOLDER
proc ::siret::spice::Prepare {folder deck} {
    file delete -force $folder
    file mkdir $folder
    set ngspice [Models]

    set channel [open [file join $folder run.sp] w]
    puts $channel $deck
    close $channel

    # ngspice reads .spiceinit from the folder it starts in
    file copy [file join $ngspice .spiceinit] [file join $folder .spiceinit]
    set channel [open [file join $folder .spiceinit] a]
    puts $channel "set num_threads=1"
    close $channel
}

proc ::siret::spice::Command {folder} {
    variable kit
    list env PDK=$kit OMP_NUM_THREADS=1 HOME=[file normalize $folder] \
        sh -c {cd "$1" && exec ngspice -b run.sp > run.log 2>&1} sh [file normalize $folder]
}

# Log of a finished run, checked
proc ::siret::spice::Finish {folder status message} {
    set log [file join $folder run.log]
    set text ""
    if {[file exists $log]} {
        set channel [open $log r]
        set text [read $channel]
        close $channel
    }
    if {$status} {
        Fail RUN $log "ngspice failed ([string trim $message])"
    }
    check $text $log
    return $text
}

# Runs DECK (text) in FOLDER and returns the log. A run that exits
# non-zero, logs an error or gets its operating point only by falling back
# from source stepping is a failed run.
proc ::siret::spice::run {folder deck} {
    Prepare $folder $deck
    set status [catch {exec {*}[Command $folder]} message]
    Finish $folder $status $message
}

# Runs {folder deck ...}, up to WORKERS at a time, each on one thread, and
# returns their logs in the same order. Every run ends before the first
# failure is reported. With REUSE, a folder that holds a passed run of the
# very same deck is not run again.
proc ::siret::spice::run_all {runs workers {reuse 0}} {
    variable finished
    array unset finished
    set folders {}
    set queue {}
    foreach {folder deck} $runs {
        lappend folders $folder
        if {$reuse && [Passed $folder $deck]} {
            set finished($folder) {0 ""}
            continue
        }
        file delete -force [file join $folder passed]
        Prepare $folder $deck
        lappend queue $folder
    }
    set running 0
    while {[llength $queue] > 0 || $running > 0} {
        while {$running < max(1, $workers) && [llength $queue] > 0} {
            set queue [lassign $queue folder]
            set channel [open |[concat [Command $folder] [list 2>@1]] r]
            fconfigure $channel -blocking 0
            fileevent $channel readable [list [namespace current]::Done $channel $folder]
            incr running
        }
        vwait [namespace current]::finished(last)
        incr running -1
    }
    set logs {}
    set failures {}
    foreach folder $folders {
        lassign $finished($folder) status message
        if {[catch {Finish $folder $status $message} text]} {
            lappend failures $text
        } else {
            lappend logs $text
            if {$reuse} {
                close [open [file join $folder passed] w]
            }
        }
    }
    if {$failures ne {}} {
        return -code error -errorcode {SIRET SPICE RUN} [join $failures \n]
    }
    return $logs
}

proc ::siret::spice::Passed {folder deck} {
    set file [file join $folder run.sp]
    if {![file exists [file join $folder passed]] || ![file exists $file]} {
        return 0
    }
    set channel [open $file r]
    set text [read $channel]
    close $channel
    expr {$text eq "$deck\n"}
}

proc ::siret::spice::Done {channel folder} {
    variable finished
    read $channel
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message]
    set finished($folder) [list $status $message]
    set finished(last) $folder
}

# A log with an error line, a time step too small, an aborted run or a failed source stepping
# is a failed run
proc ::siret::spice::check {log file} {
    set number 0
    foreach line [split $log \n] {
        incr number
        if {[regexp -nocase {^\s*error} $line]
                || [regexp {Timestep too small|simulation\(s\) aborted|source stepping failed} $line]} {
            Fail RUN $file:$number [string trim $line]
        }
    }
}

# The text of a file; WHAT names it in the error
proc ::siret::spice::slurp {file what} {
    if {[catch {open $file r} channel]} {
        Fail MISSING $file "cannot read the $what"
    }
    set text [read $channel]
    close $channel
    return $text
}

# Figures printed as "name = value", each of NAMES exactly once
proc ::siret::spice::values {log file names} {
    variable figurePattern
    variable decimalPattern
    set found [dict create]
    set number 0
    foreach line [split $log \n] {
        incr number
        if {![regexp $figurePattern [string trim $line] -> name value]} {
            continue
        }
        if {$name ni $names} {
            continue
        }
        if {![regexp $decimalPattern $value]} {
            Fail NUMBER $file:$number "$name = $value is not a number"
        }
        if {[dict exists $found $name]} {
            Fail REPEAT $file:$number "$name printed twice"
        }
        dict set found $name $value
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            Fail MISSING $file "no value of $name"
        }
    }
    return $found
}

# Rows of a wrdata file, COLUMNS numbers a row
proc ::siret::spice::table {file columns} {
    variable decimalPattern
    if {[catch {open $file r} channel]} {
        Fail MISSING $file "no table was written"
    }
    set text [read $channel]
    close $channel
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set row [regexp -all -inline {\S+} $line]
        if {[llength $row] != $columns} {
            Fail TABLE $file:$number "expected $columns numbers, found \"[string trim $line]\""
        }
        foreach value $row {
            if {![regexp $decimalPattern $value]} {
                Fail NUMBER $file:$number "\"$value\" is not a number"
            }
        }
        lappend rows $row
    }
    if {$rows eq {}} {
        Fail EMPTY $file "the table has no rows"
    }
    return $rows
}
