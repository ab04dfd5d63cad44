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

proc ::siret::cli::usage {} {
    variable commands
    set lines [list "usage: [file tail [info script]] SUBCOMMAND ARGUMENTS..."]
    dict for {name command} $commands {
        set call [string trim "$name [dict get $command arguments]"]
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
    if {[llength $arguments] != [llength [dict get $command arguments]]} {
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
