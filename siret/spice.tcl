# ngspice runs of the equation core, one folder and one thread a run

package require Tcl 8.6
package provide siret::spice 0.1

namespace eval ::siret::spice {
    namespace export header run check slurp values table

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

# Model and condition lines of a deck
proc ::siret::spice::header {corner temperature supply} {
    variable corners
    if {$corner ni $corners} {
        Fail CORNER $corner "is not a corner of the kit's MOS models ([join $corners {, }])"
    }
    set models [file join [Models] models]
    return [join [list \
        ".lib [file join $models cornerMOSlv.lib] mos_$corner" \
        ".lib [file join $models cornerMOShv.lib] mos_$corner" \
        ".temp $temperature" \
        ".param vdd=$supply"] \n]
}

# Runs DECK (text) in FOLDER and returns the log. A run that exits
# non-zero, logs an error or gets its operating point only by falling back
# from source stepping is a failed run.
proc ::siret::spice::run {folder deck} {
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

    set log [file join $folder run.log]
    set status [catch {
        exec env PDK=[set [namespace current]::kit] OMP_NUM_THREADS=1 HOME=[file normalize $folder] \
            sh -c {cd "$1" && exec ngspice -b run.sp > run.log 2>&1} sh [file normalize $folder]
    } message]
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
