# Rows of the specification that the search holds: limits, margins and worst picks

package require Tcl 8.6
package require siret::spice
package provide siret::rows 0.1

namespace eval ::siret::rows {
    namespace export limits reach meets least judge worst worst_sample worst_of

    # figure, sense and margin of each row. A gate row must reach its
    # margin but takes no part in the least reach, so it does not rank the
    # points; mr_stress is predicted at its row's supply.
    variable rows {
        retention {figure retention.t_ret_us sense min margin 1.5}
        write     {figure write.t_write_ns   sense max margin 1.3}
        read      {figure read.t_read_ns     sense max margin 1.3}
        disturb   {figure disturb.dv_wwl_mv  sense max margin 0.8}
        mr_stress {figure stress.v_mr_gate_v sense max margin 1.01 gate 1 supply 1.32}
    }
}

proc ::siret::rows::Fail {kind where message} {
    return -code error -errorcode [list SIRET ROWS $kind] "$where: $message"
}

# Limits of the area row and of the search's rows from a sign-off file:
# each [[spec]] table's name, figure, its min or max and the supply of its
# "at" line, the file's include read first
proc ::siret::rows::limits {file} {
    variable rows
    set found [dict create]
    foreach source [Sources $file] {
        set current {}
        set table ""
        set number 0
        foreach line [concat [split [::siret::spice::slurp $source "limits file"] \n] {{[[end]]}}] {
            incr number
            set line [string trim $line]
            if {[string match {\[*} $line]} {
                if {$table eq {[[spec]]} && [dict exists $current name]} {
                    set name [dict get $current name]
                    if {[dict exists $rows $name] || $name eq "area"} {
                        if {[dict exists $found $name]} {
                            Fail LIMITS [dict get $current at] "row $name is given twice, first at [dict get $found $name at]"
                        }
                        dict set found $name $current
                    }
                }
                set current {}
                set table $line
                continue
            }
            if {[regexp {^name\s*=\s*"([^"]*)"$} $line -> name]} {
                dict set current name $name
                dict set current at $source:$number
            } elseif {[regexp {^(min|max)\s*=\s*(\S+)$} $line -> key value]} {
                if {![regexp {^[+-]?[0-9]+(\.[0-9]*)?([eE][+-]?[0-9]+)?$} $value]} {
                    Fail LIMITS $source:$number "$key $value is not a number"
                }
                dict set current $key $value
            } elseif {[regexp {^figure\s*=\s*"([^"]*)"$} $line -> figure]} {
                dict set current figure $figure
            } elseif {[regexp {^at\s*=.*\mvdd\s*=\s*([0-9.]+)} $line -> supply]} {
                dict set current supply $supply
            }
        }
    }
    set limits [dict create]
    if {![dict exists $found area] || ![dict exists $found area max]} {
        Fail LIMITS $file "no row area with a max"
    }
    dict set limits area [dict get $found area max]
    dict for {name row} $rows {
        if {![dict exists $found $name]} {
            Fail LIMITS $file "no row $name"
        }
        set spec [dict get $found $name]
        set sense [dict get $row sense]
        set at [dict get $spec at]
        if {![dict exists $spec $sense]} {
            Fail LIMITS $at "row $name has no $sense"
        }
        if {![dict exists $spec figure] || [dict get $spec figure] ne [dict get $row figure]} {
            Fail LIMITS $at "row $name does not hold [dict get $row figure]"
        }
        if {[dict exists $row supply] && (![dict exists $spec supply] || [dict get $spec supply] != [dict get $row supply])} {
            Fail LIMITS $at "row $name is not held at [dict get $row supply] V, where the search predicts it"
        }
        dict set limits $name [dict get $spec $sense]
    }
    return $limits
}

# The file and the file its include line names, the include first and
# taken from the project folder above the file's own
proc ::siret::rows::Sources {file} {
    set text [::siret::spice::slurp $file "limits file"]
    if {![regexp -line {^include\s*=\s*"([^"]+)"\s*$} $text -> included]} {
        return [list $file]
    }
    list [file join [file dirname [file dirname [file normalize $file]]] $included] $file
}

# Reach of a figure against its row: the figure over the bar set by the
# margin (retention), or the bar over the figure (write, read, disturb),
# so that 1 or more reaches the margin. A missing figure reaches nothing.
proc ::siret::rows::reach {row figure limit} {
    variable rows
    set margin [dict get $rows $row margin]
    if {$figure eq "" || $figure < 0 || $figure == Inf} {
        if {$row eq "retention" && $figure == Inf} {
            return Inf
        }
        return 0.0
    }
    if {[dict get $rows $row sense] eq "min"} {
        return [expr {$figure / ($limit * $margin)}]
    }
    if {$row eq "disturb"} {
        set bar [expr {$limit * $margin}]
    } else {
        set bar [expr {$limit / $margin}]
    }
    if {$figure == 0} {
        return Inf
    }
    expr {$bar / $figure}
}

# Whether a figure meets its row's limit, without margin
proc ::siret::rows::meets {row figure limit} {
    variable rows
    if {$figure eq "" || $figure < 0} {
        return 0
    }
    if {[dict get $rows $row sense] eq "min"} {
        return [expr {$figure >= $limit}]
    }
    expr {$figure != Inf && $figure <= $limit}
}

# The least of a dict of reaches and the row it belongs to, gate rows
# left out; the first row wins a tie
proc ::siret::rows::least {reaches} {
    variable rows
    set binding {}
    set value Inf
    dict for {row reach} $reaches {
        if {[dict exists $rows $row gate]} {
            continue
        }
        if {$binding eq {} || $reach < $value} {
            set binding $row
            set value $reach
        }
    }
    list $binding $value
}

# Reaches of a point's worst figures, and whether every row meets its
# limit and every gate row its margin
proc ::siret::rows::judge {worst limits} {
    variable rows
    set reaches [dict create]
    set meets 1
    dict for {row entry} $worst {
        lassign $entry condition figure
        set value [reach $row $figure [dict get $limits $row]]
        dict set reaches $row $value
        if {![meets $row $figure [dict get $limits $row]] || ([dict exists $rows $row gate] && $value < 1)} {
            set meets 0
        }
    }
    list $reaches $meets
}

# Worst of each row over its conditions: {row {condition figure}}
proc ::siret::rows::worst {figures} {
    variable rows
    set worst [dict create]
    dict for {row entries} $figures {
        if {![dict exists $rows $row]} {
            continue
        }
        dict set worst $row [worst_of $row $entries]
    }
    return $worst
}

# Worst sample of each row over its conditions: {row {condition sample figure}}
proc ::siret::rows::worst_sample {samples} {
    variable rows
    set worst [dict create]
    dict for {row entries} $samples {
        set best {}
        foreach {condition entry} $entries {
            lassign $entry sample figure
            set worse [expr {$best eq {} || ([dict get $rows $row sense] eq "min"
                ? $figure < [lindex $best 2] : $figure > [lindex $best 2])}]
            if {$worse} {
                set best [list $condition $sample $figure]
            }
        }
        dict set worst $row $best
    }
    return $worst
}

# Worst of {key figure ...} by the sense of ROW: {key figure}
proc ::siret::rows::worst_of {row figures} {
    variable rows
    if {[dict get $rows $row sense] eq "min"} {
        return [Smallest $figures]
    }
    Largest $figures
}

# Largest of a list {key figure ...}, and smallest, with the key
proc ::siret::rows::Largest {pairs} {
    set best {}
    foreach {key figure} $pairs {
        if {$best eq {} || $figure > [lindex $best 1]} {
            set best [list $key $figure]
        }
    }
    return $best
}

proc ::siret::rows::Smallest {pairs} {
    set best {}
    foreach {key figure} $pairs {
        if {$best eq {} || $figure < [lindex $best 1]} {
            set best [list $key $figure]
        }
    }
    return $best
}
