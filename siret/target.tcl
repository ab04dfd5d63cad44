# Reader for SIRET target files

package require Tcl 8.6
package provide siret::target 0.1

namespace eval ::siret::target {
    namespace export read

    variable keys {supply temperature retention_us bitline_cells cell}

    # Accepted values, limits inclusive
    variable ranges {
        supply       {1.08 1.32 V}
        temperature  {-40 125 C}
        retention_us {0.1 1e7 us}
    }
    variable choices {
        bitline_cells {8 16}
        cell          {2T 3T}
    }
    variable integers {bitline_cells}

    # Spelled out with [0-9] because Tcl's \d also matches non-ASCII
    # digits, and checked here because [string is double] takes hex,
    # octal, nan and inf.
    variable decimalPattern {^[+-]?([0-9]+(\.[0-9]*)?|\.[0-9]+)([eE][+-]?[0-9]+)?$}
    variable integerPattern {^[+-]?[0-9]+$}
}

proc ::siret::target::Fail {kind file line message} {
    if {$line eq ""} {
        set where $file
    } else {
        set where $file:$line
    }
    return -code error -errorcode [list SIRET TARGET $kind] "$where: $message"
}

# File text
# This namespace exports its own [read], so the builtin is called as ::read.
proc ::siret::target::Slurp {file} {
    if {[catch {
        set channel [open $file r]
        try {
            fconfigure $channel -encoding utf-8
            set text [::read $channel]
        } finally {
            close $channel
        }
    } message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "POSIX"} {
            set message [lindex $code 2]
        }
        Fail READ $file "" "cannot read target file ($message)"
    }
    return $text
}

# One value, checked against its key
proc ::siret::target::Value {file line key text} {
    variable ranges
    variable choices
    variable integers
    variable decimalPattern
    variable integerPattern

    if {$key eq "cell"} {
        if {$text ni [dict get $choices cell]} {
            Fail CHOICE $file $line "cell $text is not [join [dict get $choices cell] { or }]"
        }
        return $text
    }

    if {$key in $integers} {
        if {![regexp $integerPattern $text]} {
            Fail NUMBER $file $line "$key $text is not an integer"
        }
    } elseif {![regexp $decimalPattern $text]} {
        Fail NUMBER $file $line "$key $text is not a decimal number"
    }

    # Leading zeros are read as decimal, and the value is handed on
    # without them so later [expr] use cannot take it as octal.
    set number [scan $text %f]
    if {[regexp $integerPattern $text]} {
        set value [expr {entier($number)}]
    } else {
        set value $number
    }

    if {[dict exists $ranges $key]} {
        lassign [dict get $ranges $key] low high unit
        if {!($number >= $low && $number <= $high)} {
            Fail RANGE $file $line "$key $text is outside $low to $high $unit"
        }
    } else {
        set allowed [dict get $choices $key]
        if {$value ni $allowed} {
            Fail CHOICE $file $line "$key $text is not [join $allowed { or }]"
        }
    }
    return $value
}

proc ::siret::target::read {file} {
    variable keys

    set text [Slurp $file]
    if {$text eq ""} {
        Fail EMPTY $file "" "file is empty, expected [join $keys {, }]"
    }

    set found [dict create]
    set lineNumber 0
    foreach line [split $text \n] {
        incr lineNumber
        regsub {#.*} $line {} line
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} {
            continue
        }

        set key [lindex $words 0]
        if {$key ni $keys} {
            Fail UNKNOWN $file $lineNumber "unknown key $key, expected one of [join $keys {, }]"
        }
        if {[dict exists $found $key]} {
            set first [lindex [dict get $found $key] 0]
            Fail REPEATED $file $lineNumber "$key repeated, already set on line $first"
        }
        switch [llength $words] {
            1 {
                Fail SYNTAX $file $lineNumber "$key has no value, expected one"
            }
            2 {
            }
            default {
                set values [lrange $words 1 end]
                Fail SYNTAX $file $lineNumber "$key has [llength $values] values ([join $values]), expected one"
            }
        }
        dict set found $key [list $lineNumber [Value $file $lineNumber $key [lindex $words 1]]]
    }

    if {[dict size $found] == 0} {
        Fail EMPTY $file "" "no settings, only comments and blank lines, expected [join $keys {, }]"
    }
    set missing {}
    foreach key $keys {
        if {![dict exists $found $key]} {
            lappend missing $key
        }
    }
    if {[llength $missing] == 1} {
        Fail MISSING $file "" "missing key $missing"
    } elseif {[llength $missing] > 1} {
        Fail MISSING $file "" "missing keys [join $missing {, }]"
    }

    # Result in the order of $keys, whatever the file order
    set target [dict create]
    foreach key $keys {
        dict set target $key [lindex [dict get $found $key] 1]
    }
    return $target
}
