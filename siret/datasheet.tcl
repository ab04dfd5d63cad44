# CACE datasheet of a sized bit cell: the datasheet source that CACE runs,
# the reader of a CACE run and the datasheet view written from it

package require Tcl 8.6
package require siret::benches
package require siret::rows
package require siret::target
package require siret::xschem
package provide siret::datasheet 0.1

namespace eval ::siret::datasheet {
    namespace export rows plan source results compare view

    variable generator siret/datasheet.tcl

    # Rows that a CACE parameter of the same name runs
    variable caceRows {
        retention retention_mc retention_100 write write_mc read read_mc disturb disturb_mc
        leakage mr_stress
    }

    # Rows that CACE does not run, with the reason given in the datasheet
    variable otherRows {
        area         "bounding box of the drawn 8x8 array"
        area_25      "bounding box of the drawn 8x8 array"
        bitcell_area "bounding box of the bit cell drawn alone"
        prediction   "sizing model against the retention bench, worked out by the bench's post script"
        pattern      "pattern test on the extracted 8x8 array, counted by the bench's post script"
    }

    # Keys of the tables read from a sign-off configuration
    variable keys {
        spec   {name figure min max unit about reason stretch samples corners at statistic cell out_of_reach}
        corner {name process vdd temp res cap hbt params}
        bench  {name deck post may_fail minutes as_printed cell command no_corners}
    }

    # Ports of the bit cell: direction, type and description
    variable pins {
        WWL {input signal "Write wordline, active low: VWWL_ON writes, VDD holds. It must return to VDD\
            with an edge of 1 ns from 10% to 90% or slower, the condition of the disturb figures. A faster\
            return steps a held 1 further, and a much faster one misses the disturb row."}
        WBL {input signal "Write bitline, held still while its column is read"}
        RWL {input signal "Read wordline, active high"}
        RBL {output signal "Read bitline, pre-discharged to 0 V; it rises when the cell holds 0"}
        VDD {inout power "Supply and n-well of both devices"}
    }

    # Plotted waves: bench, wave, condition, axis and the lines with their names
    variable waves {
        wave_write {
            bench write wave wave corner ss temperature -40 type xyplot
            title "Write of 1 and then 0 at ss and -40 C"
            lines {wwl WWL wbl WBL sn SN}
        }
        wave_read {
            bench retention wave read corner ss temperature -40 type xyplot
            title "Write, 10 ns hold and read of a stored 1 and a stored 0 at ss and -40 C"
            lines {rwl RWL rbl1 {RBL, stored 1} rbl0 {RBL, stored 0}}
        }
        wave_hold {
            bench retention wave hold corner ff temperature 85 type semilogx
            title "Storage node over a hold of 100 times the target retention at ff and 85 C"
            lines {sn1 {SN, stored 1} sn0 {SN, stored 0}}
        }
    }

    # Rows whose samples are also drawn as a histogram
    variable histograms {retention_mc}

    # Paths of the datasheet, from the project's root
    variable paths {
        schematic cells
        layout build/gds
        netlist build/cace/netlist
        runs build/cace/runs
        templates benches/%name%/cace
    }
}

proc ::siret::datasheet::Fail {kind where message} {
    return -code error -errorcode [list SIRET DATASHEET $kind] "$where: $message"
}

# Sign-off configuration
# Reads the [[corner]], [[spec]] and [[bench]] tables of the file FILE
# includes and then of FILE, each table as a dict of its keys and "located",
# the file and line where it starts. Other tables are passed over.
proc ::siret::datasheet::rows {file} {
    variable keys
    set tables [dict create corner {} spec {} bench {}]
    foreach source [::siret::rows::Sources $file] {
        set kind ""
        set current {}
        set number 0
        foreach line [concat [split [::siret::xschem::slurp $source "sign-off configuration"] \n] {{[[end]]}}] {
            incr number
            set line [string trim $line]
            if {$line eq "" || [string index $line 0] eq "#"} {
                continue
            }
            if {[string index $line 0] eq "\["} {
                if {$kind ne ""} {
                    dict lappend tables $kind $current
                }
                set kind ""
                if {$line eq {[spice]}} {
                    Fail SPICE $source:$number "\[spice\] settings, which the CACE forms do not carry"
                }
                if {[regexp {^\[\[(corner|spec|bench)\]\]$} $line -> kind]} {
                    set current [dict create located $source:$number]
                }
                continue
            }
            if {![regexp {^([A-Za-z_]+)\s*=\s*(.+)$} $line -> key text]} {
                if {$kind ne ""} {
                    Fail SYNTAX $source:$number "expected KEY = VALUE in a \[\[$kind\]\] table, found \"$line\""
                }
                continue
            }
            if {$kind eq ""} {
                continue
            }
            if {$key ni [dict get $keys $kind]} {
                Fail KEY $source:$number "key $key in a \[\[$kind\]\] table, which the datasheet writer does not know"
            }
            dict set current $key [Value $source:$number $text [Kind $key]]
        }
    }
    return $tables
}

# Kind of a key's value
proc ::siret::datasheet::Kind {key} {
    switch -- $key {
        min - max - vdd - temp - samples {return number}
        stretch {return boolean}
        corners - may_fail - as_printed {return list}
        at {return at}
        params - out_of_reach {return raw}
        default {return string}
    }
}

# A value as TOML writes it: a string, number, boolean, list of strings or
# numbers, or the "at" table of temperatures and a supply
proc ::siret::datasheet::Value {where text kind} {
    set number {[+-]?([0-9]+(\.[0-9]*)?|\.[0-9]+)([eE][+-]?[0-9]+)?}
    switch -- $kind {
        string {
            if {![regexp {^"([^"\\]*)"$} $text -> value]} {
                Fail VALUE $where "expected a string in double quotes, found $text"
            }
            return $value
        }
        number {
            if {![regexp "^$number\$" $text]} {
                Fail VALUE $where "expected a number, found $text"
            }
            return $text
        }
        boolean {
            if {$text ni {true false}} {
                Fail VALUE $where "expected true or false, found $text"
            }
            return [expr {$text eq "true"}]
        }
        list {
            if {![regexp {^\[(.*)\]$} $text -> inner]} {
                Fail VALUE $where "expected a list in brackets, found $text"
            }
            set items {}
            foreach item [split $inner ,] {
                set item [string trim $item]
                if {$item eq ""} {
                    continue
                }
                if {[regexp {^"([^"\\]*)"$} $item -> value]} {
                    lappend items $value
                } elseif {[regexp "^$number\$" $item]} {
                    lappend items $item
                } else {
                    Fail VALUE $where "expected strings or numbers in the list, found $item"
                }
            }
            return $items
        }
        at {
            if {![regexp {^\{(.*)\}$} $text -> inner]} {
                Fail VALUE $where "expected an inline table in braces, found $text"
            }
            set at [dict create]
            foreach {whole key value} [regexp -all -inline {([A-Za-z_]+)\s*=\s*(\[[^\]]*\]|[^,\s]+)} $inner] {
                switch -- $key {
                    temp {dict set at temp [Value $where $value list]}
                    vdd {dict set at vdd [Value $where $value number]}
                    default {Fail VALUE $where "at holds $key, which the datasheet writer does not know"}
                }
            }
            if {[regsub -all {([A-Za-z_]+)\s*=\s*(\[[^\]]*\]|[^,\s]+)} $inner {} rest] && [string trim $rest " ,"] ne ""} {
                Fail VALUE $where "unread text \"[string trim $rest " ,"]\" in at"
            }
            return $at
        }
        default {
            return $text
        }
    }
}

# CACE parameters of a sized cell
# Returns the datasheet's plan: name, corners, pins and the parameters in
# the order of the rows, each a dict of its template, variables, spec,
# conditions and plots, and the rows CACE does not run with their reasons.
proc ::siret::datasheet::plan {targetFile sizesFile config} {
    variable caceRows
    variable otherRows
    variable waves
    variable histograms

    set target [::siret::target::read $targetFile]
    set values [::siret::xschem::sizes $sizesFile [dict values $::siret::benches::sized]]
    set name [dict get $values cell]
    set table [::siret::benches::table $values $target]
    set tables [rows $config]

    # Corners, which CACE crosses with the temperatures and supplies
    set corners [dict create]
    foreach corner [dict get $tables corner] {
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} {
                Fail CORNER [dict get $corner located] "corner without $key"
            }
        }
        dict set corners [dict get $corner name] $corner
    }
    if {![dict size $corners]} {
        Fail CORNER $config "no \[\[corner\]\] table"
    }
    if {![dict exists $corners tt]} {
        Fail CORNER $config "no corner tt, where the mismatch rows run"
    }
    foreach key {vdd temp} {
        set levels [lsort -unique -real [lmap corner [dict values $corners] {dict get $corner $key}]]
        if {[llength $levels] != 1} {
            Fail CORNER $config "the corners differ in $key ([join $levels {, }]), which CACE cannot cross with the rows'"
        }
        set default($key) [lindex $levels 0]
    }

    # Decks of the benches
    set decks [dict create]
    foreach bench [dict get $tables bench] {
        if {[dict exists $bench name] && [dict exists $bench deck]} {
            dict set decks [dict get $bench name] [list [dict get $bench deck] [dict get $bench located]]
        }
    }

    set parameters [dict create]
    set others [dict create]
    foreach row [dict get $tables spec] {
        set where [dict get $row located]
        if {![dict exists $row name] || ![dict exists $row figure]} {
            Fail ROW $where "row without a name or a figure"
        }
        set rowName [dict get $row name]
        if {[dict exists $otherRows $rowName]} {
            dict set others $rowName [dict merge $row [dict create reason [dict get $otherRows $rowName]]]
            continue
        }
        if {$rowName ni $caceRows} {
            Fail ROW $where "row $rowName, which the datasheet writer does not know"
        }
        if {[dict exists $row statistic]} {
            Fail ROW $where "row $rowName holds a statistic, which the datasheet writer does not run"
        }

        # Testbench
        if {![regexp {^([a-z_]+)\.([a-z0-9_]+)$} [dict get $row figure] -> bench printed]} {
            Fail ROW $where "figure [dict get $row figure] of row $rowName is not BENCH.NAME"
        }
        if {![dict exists $decks $bench]} {
            Fail BENCH $where "row $rowName takes bench $bench, which has no \[\[bench\]\] with a deck"
        }
        set deck [file rootname [file tail [lindex [dict get $decks $bench] 0]]]
        set description ""
        dict for {key entry} $table {
            if {[dict get $entry deck] eq $deck && [dict get $entry cell] eq "${name}_bit"} {
                set description $entry
            }
        }
        if {$description eq ""} {
            Fail BENCH $where "row $rowName takes bench $bench, whose deck $deck has no testbench with a CACE form"
        }
        set short [string range $deck [string length $name]+1 end]
        set figure ""
        foreach entry [::siret::benches::figures $description] {
            if {[lindex $entry 0] eq $printed} {
                set figure $entry
            }
        }
        if {$figure eq ""} {
            Fail BENCH $where "row $rowName takes $printed, which the testbench $short does not print"
        }
        lassign $figure printed variable factor unit
        if {[dict exists $row unit] && [dict get $row unit] ne $unit} {
            Fail ROW $where "row $rowName is in [dict get $row unit], and $printed in $unit"
        }

        # Conditions
        set samples [expr {[dict exists $row samples] ? [dict get $row samples] : 0}]
        if {[dict exists $row corners]} {
            set processes {}
            foreach corner [dict get $row corners] {
                if {![dict exists $corners $corner]} {
                    Fail ROW $where "row $rowName names corner $corner, which has no \[\[corner\]\] table"
                }
                lappend processes [dict get $corners $corner process]
            }
        } elseif {$samples} {
            set processes [list [dict get $corners tt process]]
        } else {
            set processes [lmap corner [dict values $corners] {dict get $corner process}]
        }
        set at [expr {[dict exists $row at] ? [dict get $row at] : {}}]
        set conditions [dict create corner $processes \
            temperature [expr {[dict exists $at temp] ? [dict get $at temp] : [list $default(temp)]}]]
        if {[dict exists $at vdd]} {
            dict set conditions vdd [list [dict get $at vdd]]
        }
        if {$samples} {
            dict set conditions mismatch [list _mismatch]
            set seeds {}
            for {set seed 1} {$seed <= $samples} {incr seed} {
                lappend seeds $seed
            }
            dict set conditions seed $seeds
        }

        # Limit
        set stretch [expr {[dict exists $row stretch] && [dict get $row stretch]}]
        set limits {}
        foreach {key entry} {min minimum max maximum} {
            if {[dict exists $row $key]} {
                lappend limits $entry [dict get $row $key]
            }
        }

        set plots {}
        if {$rowName in $histograms} {
            lappend plots ${rowName}_histogram [dict create type histogram xaxis $printed \
                title "$rowName over $samples mismatch samples at [join $processes {, }] and\
                    [join [dict get $conditions temperature] {, }] C"]
        }
        dict set parameters $rowName [dict create \
            about [expr {[dict exists $row about] ? [dict get $row about] : $rowName}] \
            template $short.sch \
            variables [::siret::benches::results $description] \
            figure $printed variable $variable unit $unit \
            limits $limits stretch $stretch samples $samples \
            conditions $conditions plots $plots at $where]
    }

    # Waves
    dict for {plot wave} $waves {
        set description [dict get $table [dict get $wave bench]]
        set vectors [dict get $description waves [dict get $wave wave] vectors]
        set columns [dict keys $vectors]
        foreach {line shown} [dict get $wave lines] {
            if {$line ni $columns} {
                Fail WAVE $plot "line $line is no vector of wave [dict get $wave wave] ([join $columns {, }])"
            }
        }
        set deck [dict get $description deck]
        set short [string range $deck [string length $name]+1 end]
        dict set parameters $plot [dict create \
            about [dict get $wave title] \
            template ${short}_[dict get $wave wave].sch \
            variables [concat null $columns] \
            limits {} stretch 0 samples 0 \
            conditions [dict create corner [list [dict get $wave corner]] temperature [list [dict get $wave temperature]]] \
            plots [list ${plot} [dict create type [dict get $wave type] xaxis [lindex $columns 0] \
                yaxis [dict keys [dict get $wave lines]] title [dict get $wave title]]] \
            lines [dict get $wave lines] wave 1 at $plot]
    }

    return [dict create name $name cell ${name}_bit target $target values $values \
        vdd $default(vdd) temp $default(temp) parameters $parameters others $others]
}

# YAML scalars
proc ::siret::datasheet::Q {text} {
    return "\"[string map {\\ \\\\ \" \\\"} $text]\""
}

proc ::siret::datasheet::List {items} {
    return "\[[join [lmap item $items {expr {$item eq "null" ? "null" : [string is double -strict $item] ? $item : [Q $item]}}] {, }]\]"
}

# Unit of a wave column or histogram axis from its name
proc ::siret::datasheet::Unit {name} {
    set suffix [lindex [split $name _] end]
    if {[dict exists $::siret::benches::units $suffix]} {
        return [lindex [dict get $::siret::benches::units $suffix] 1]
    }
    return V
}

# Port order of the bit cell from its committed netlist
proc ::siret::datasheet::Ports {netlist cell} {
    foreach line [split [::siret::xschem::slurp $netlist "bit-cell netlist"] \n] {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s+(.*)\$" $line -> ports]} {
            return [regexp -all -inline {\S+} $ports]
        }
    }
    Fail PORTS $netlist "no .subckt $cell"
}

# CACE datasheet source
proc ::siret::datasheet::source {targetFile sizesFile config out} {
    variable generator
    variable pins
    variable paths

    set plan [plan $targetFile $sizesFile $config]
    set name [dict get $plan name]
    set cell [dict get $plan cell]
    set target [dict get $plan target]
    set values [dict get $plan values]
    set vdd [dict get $plan vdd]

    set lines [list "# Written by tclsh siret/siret.tcl datasheet from [::siret::xschem::shown $targetFile],\
        [::siret::xschem::shown $sizesFile] and [::siret::xschem::shown $config]; do not edit"]
    lappend lines "name: $cell" \
        "description: [Q "[dict get $target cell] gain cell of SIRET for [dict get $target temperature] C,\
            [dict get $target supply] V and [dict get $target retention_us] us retention"]" \
        "PDK: ihp-sg13g2" "cace_format: 5.2" "authorship: {}" "paths:" "  root: .."
    foreach {key path} $paths {
        lappend lines "  $key: [string map [list %name% $name] $path]"
    }

    # Pins
    lappend lines "pins:"
    foreach port [Ports [file join cells $cell.spice] $cell] {
        if {![dict exists $pins $port]} {
            Fail PORTS cells/$cell.spice "port $port, which the datasheet writer does not know"
        }
        lassign [dict get $pins $port] direction type about
        set low [expr {$port eq "WWL" ? [dict get $values vwwl_on_v] : 0}]
        lappend lines "  $port:" "    description: [Q $about]" "    direction: $direction" "    type: $type" \
            "    Vmin: $low" "    Vmax: $vdd"
    }

    # Conditions every parameter starts from
    lappend lines "default_conditions:" \
        "  vdd:" "    display: Supply (V)" "    typical: $vdd" \
        "  corner:" "    display: Corner" "    typical: tt" \
        "  temperature:" "    display: Temperature (C)" "    typical: [dict get $plan temp]" \
        "  mismatch:" "    display: Mismatch models" "    description: [Q "suffix of the kit's model sections"]" "    typical: ''" \
        "  seed:" "    display: Mismatch seed" "    typical: 1"

    lappend lines "parameters:"
    dict for {parameter entry} [dict get $plan parameters] {
        lappend lines "  $parameter:" "    display: [Q $parameter]" "    description: [Q [dict get $entry about]]"
        if {[dict exists $entry variable]} {
            lappend lines "    spec:" "      [dict get $entry variable]:" "        display: [Q $parameter]" \
                "        unit: [dict get $entry unit]"
            set limits [dict get $entry limits]
            if {![llength $limits]} {
                set limits {maximum any}
            }
            foreach {key limit} $limits {
                lappend lines "        $key:" "          value: $limit"
                if {[dict get $entry stretch]} {
                    lappend lines "          fail: false"
                }
            }

            # The figure as printed, for the limit line of a histogram
            if {[llength [dict get $entry plots]]} {
                lappend lines "      [dict get $entry figure]:" "        display: [Q "$parameter as plotted"]"
                foreach {key limit} [dict get $entry limits] {
                    lappend lines "        $key:" "          value: $limit" "          fail: false"
                }
            }
        }
        lappend lines "    tool:" "      ngspice:" "        template: [dict get $entry template]" \
            "        format: ascii" "        suffix: .data" "        variables: [List [dict get $entry variables]]" \
            "        spiceinit_path: cace/spiceinit"
        if {[dict get $entry samples]} {
            lappend lines "        collate: seed"
        }
        lappend lines "    conditions:"
        dict for {condition levels} [dict get $entry conditions] {
            lappend lines "      $condition:" "        enumerate: [List $levels]"
        }
        if {[llength [dict get $entry plots]]} {
            lappend lines "    variables:"
            if {[dict exists $entry lines]} {
                set columns [lrange [dict get $entry variables] 1 end]
                lappend lines "      [lindex $columns 0]:" "        display: Time" "        unit: [Unit [lindex $columns 0]]"
                foreach {line shown} [dict get $entry lines] {
                    lappend lines "      $line:" "        display: [Q $shown]" "        unit: V"
                }
            } else {
                set figure [dict get $entry figure]
                lappend lines "      $figure:" "        display: [Q $parameter]" "        unit: [Unit $figure]"
            }
            lappend lines "    plot:"
            dict for {plot spec} [dict get $entry plots] {
                lappend lines "      $plot:" "        type: [dict get $spec type]" "        xaxis: [dict get $spec xaxis]"
                if {[dict exists $spec yaxis]} {
                    lappend lines "        yaxis: [List [dict get $spec yaxis]]"
                }
                lappend lines "        title: [Q [dict get $spec title]]" "        suffix: .png"
                if {[dict get $spec type] eq "histogram"} {
                    lappend lines "        limits: true"
                }
                if {[dict exists $spec yaxis]} {
                    lappend lines "        grid: true"
                }
            }
        }
    }
    ::siret::xschem::replace $out [join $lines \n]
    return $out
}

# The one CACE run in a runs folder
proc ::siret::datasheet::Run {runs} {
    set found [glob -nocomplain -type d -directory $runs RUN_*]
    if {[llength $found] != 1} {
        Fail RUN $runs "expected one CACE run folder RUN_*, found [llength $found]"
    }
    return [lindex $found 0]
}

# Conditions of one CACE simulation from its conditions.yaml
proc ::siret::datasheet::Conditions {file} {
    set conditions [dict create]
    set number 0
    foreach line [split [::siret::xschem::slurp $file "CACE conditions"] \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^([A-Za-z_]+):\s*(.*)$} $line -> key value]} {
            Fail CONDITIONS $file:$number "expected KEY: VALUE, found \"$line\""
        }
        regexp {^'(.*)'$} $value -> value
        dict set conditions $key $value
    }
    return $conditions
}

# A figure as a double; anything but a finite decimal number is an error
# Both readers hand their figures to arithmetic, where a whole number would
# divide as an integer. scan reads 012 as twelve, where expr takes it as octal.
proc ::siret::datasheet::Finite {kind where word} {
    if {![regexp $::siret::xschem::decimalPattern $word]
            || [scan $word %g value] != 1 || $value in {Inf -Inf}} {
        Fail $kind $where "\"$word\" is not a finite number"
    }
    return $value
}

# Results of one CACE parameter
# Every simulation folder of the parameter in RUN, with its conditions and
# the columns of its results file named by VARIABLES. A missing, empty or
# garbled results file is an error.
proc ::siret::datasheet::results {run parameter template variables} {
    set folder [file join $run parameters $parameter]
    if {![file isdirectory $folder]} {
        Fail RESULTS $folder "CACE left no folder of parameter $parameter"
    }
    set simulations {}
    foreach outer [lsort [glob -nocomplain -type d -directory $folder run_*]] {
        set index [expr {[scan [string range [file tail $outer] 4 end] %d]}]
        set inner [lsort [glob -nocomplain -type d -directory $outer run_*]]
        if {![llength $inner]} {
            set inner [list $outer]
        }
        foreach place $inner {
            set conditions [Conditions [file join $place conditions.yaml]]
            set data [file join $place [file rootname $template]_$index.data]
            if {![file exists $data]} {
                Fail RESULTS $data "no results file; CACE printed no result for this run"
            }
            set rows {}
            set number 0
            foreach line [split [::siret::xschem::slurp $data "CACE results"] \n] {
                incr number
                set words [regexp -all -inline {\S+} $line]
                if {![llength $words]} {
                    continue
                }
                if {[llength $words] != [llength $variables]} {
                    Fail RESULTS $data:$number "[llength $words] values, expected [llength $variables] ([join $variables {, }])"
                }
                lappend rows [lmap word $words {Finite RESULTS $data:$number $word}]
            }
            if {![llength $rows]} {
                Fail RESULTS $data "empty results file"
            }
            set values [dict create]
            foreach variable $variables column [lindex $rows 0] {
                if {$variable ne "null"} {
                    dict set values $variable $column
                }
            }
            lappend simulations [dict create conditions $conditions values $values rows [llength $rows] at $data]
        }
    }
    if {![llength $simulations]} {
        Fail RESULTS $folder "no simulation folder run_* of parameter $parameter"
    }
    return $simulations
}

# Figures of a sign-off run from its spec/values.csv, each as a dict of
# row, where (corner, temp, vdd, sample), value and unit
proc ::siret::datasheet::Signoff {file} {
    set figures {}
    set number 0
    foreach line [split [::siret::xschem::slurp $file "sign-off values"] \n] {
        incr number
        if {$number == 1} {
            if {$line ne "row,where,value,unit,netlist"} {
                Fail SIGNOFF $file:1 "expected the header row,where,value,unit,netlist, found \"$line\""
            }
            continue
        }
        if {$line eq ""} {
            continue
        }
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            Fail SIGNOFF $file:$number "expected 5 fields, found [llength $fields]"
        }
        lassign $fields row where value unit netlist
        set value [Finite SIGNOFF $file:$number $value]
        set place [dict create text $where]
        set words [regexp -all -inline {\S+} $where]
        if {[regexp {^[a-z]{2}$} [lindex $words 0]]} {
            dict set place corner [lindex $words 0]
            for {set index 1} {$index < [llength $words]} {incr index} {
                set word [lindex $words $index]
                if {[regexp {^(temp|vdd)=(\S+)$} $word -> key level] && [regexp $::siret::xschem::decimalPattern $level]} {
                    dict set place $key $level
                } elseif {$word eq "sample" && [string is integer -strict [lindex $words $index+1]]} {
                    dict set place sample [lindex $words [incr index]]
                } else {
                    Fail SIGNOFF $file:$number "unread \"$word\" in \"$where\""
                }
            }
        }
        lappend figures [dict create row $row where $place value $value unit $unit at $file:$number]
    }
    return $figures
}

# The CACE simulation at a sign-off figure's place, or ""
proc ::siret::datasheet::Match {simulations place temp vdd} {
    set sample [expr {[dict exists $place sample] ? [dict get $place sample] : ""}]
    set temp [expr {[dict exists $place temp] ? [dict get $place temp] : $temp}]
    set vdd [expr {[dict exists $place vdd] ? [dict get $place vdd] : $vdd}]
    foreach simulation $simulations {
        set conditions [dict get $simulation conditions]
        foreach key {corner temperature vdd mismatch seed} {
            if {![dict exists $conditions $key]} {
                Fail RESULTS [dict get $simulation at] "no condition $key in its conditions.yaml"
            }
        }
        if {[dict get $conditions corner] ne [dict get $place corner]
                || [dict get $conditions temperature] != $temp
                || [dict get $conditions vdd] != $vdd} {
            continue
        }
        if {$sample eq "" ? [dict get $conditions mismatch] eq ""
                : [dict get $conditions mismatch] eq "_mismatch" && [dict get $conditions seed] == $sample} {
            return $simulation
        }
    }
    return ""
}

# Every CACE simulation ran on EXTRACTED, byte for byte
proc ::siret::datasheet::Netlists {simulations extracted} {
    set want [::siret::xschem::slurp $extracted "extracted netlist"]
    set checked {}
    foreach simulation $simulations {
        set conditions [dict get $simulation conditions]
        if {![dict exists $conditions DUT_path]} {
            Fail NETLIST [dict get $simulation at] "no DUT_path in its conditions.yaml"
        }
        set path [dict get $conditions DUT_path]
        if {$path in $checked} {
            continue
        }
        if {[::siret::xschem::slurp $path "CACE's netlist of the cell"] ne $want} {
            Fail NETLIST $path "CACE simulated this netlist, which differs from $extracted"
        }
        lappend checked $path
    }
}

# CACE against sign-off
# Both sides must have simulated EXTRACTED. For each row of ROWS, every
# sign-off figure, from a run whose netlists sit beside VALUES' folder, is
# held to the CACE simulation
# at the same corner, temperature, supply and sample. Returns a dict by row:
# the worst of each side with its place, the largest relative difference
# with its place, and the number of figures compared.
proc ::siret::datasheet::compare {plan run values extracted rows} {
    set figures [Signoff $values]

    # Sign-off's run simulated the same netlist
    set netlist [file join [file dirname [file dirname $values]] netlists [dict get $plan cell].spice]
    if {[::siret::xschem::slurp $netlist "sign-off's netlist of the cell"] ne [::siret::xschem::slurp $extracted "extracted netlist"]} {
        Fail NETLIST $netlist "sign-off simulated this netlist, which differs from $extracted"
    }
    set compared [dict create]
    foreach row $rows {
        if {![dict exists $plan parameters $row variable]} {
            Fail ROW $row "no CACE parameter of this row"
        }
        set entry [dict get $plan parameters $row]
        set simulations [results $run $row [dict get $entry template] [dict get $entry variables]]
        Netlists $simulations $extracted
        set printed [dict get $entry figure]
        set sense [expr {[dict exists $entry limits minimum] ? "least" : "greatest"}]

        set pairs {}
        foreach figure $figures {
            if {[dict get $figure row] ne $row} {
                continue
            }
            set place [dict get $figure where]
            if {![dict exists $place corner]} {
                Fail SIGNOFF [dict get $figure at] "row $row at \"[dict get $place text]\", which names no corner"
            }
            set simulation [Match $simulations $place [dict get $plan temp] [dict get $plan vdd]]
            if {$simulation eq ""} {
                Fail MATCH [dict get $figure at] "no CACE simulation of $row at [dict get $place text]"
            }
            set cace [dict get $simulation values $printed]
            set signoff [dict get $figure value]
            set difference [expr {$signoff == 0 ? ($cace == 0 ? 0.0 : Inf) : abs($cace - $signoff) / abs($signoff)}]
            lappend pairs [list $cace $signoff $difference [dict get $place text]]
        }
        if {![llength $pairs]} {
            Fail SIGNOFF $values "no figure of row $row"
        }
        set worst [Pick $pairs 0 $sense]
        set worstSignoff [Pick $pairs 1 $sense]
        set largest [Pick $pairs 2 greatest]
        dict set compared $row [dict create \
            cace [lindex $worst 0] cace_at [lindex $worst 3] \
            signoff [lindex $worstSignoff 1] signoff_at [lindex $worstSignoff 3] \
            difference [lindex $largest 2] difference_at [lindex $largest 3] \
            count [llength $pairs] unit [dict get $entry unit] sense $sense]
    }
    return $compared
}

# The pair with the least or greatest value in COLUMN, the first of equals
proc ::siret::datasheet::Pick {pairs column sense} {
    set best [lindex $pairs 0]
    foreach pair [lrange $pairs 1 end] {
        set value [lindex $pair $column]
        set held [lindex $best $column]
        if {$sense eq "least" ? $value < $held : $value > $held} {
            set best $pair
        }
    }
    return $best
}

# Number as the datasheet shows it
proc ::siret::datasheet::Shown {value} {
    return [format %.4g $value]
}

# Relative difference as the datasheet shows it; a figure of 0 against one
# that is not 0 differs without bound
proc ::siret::datasheet::Percent {difference} {
    if {$difference == Inf} {
        return "no bound"
    }
    return [format %.3f%% [expr {100 * $difference}]]
}

proc ::siret::datasheet::Limit {limits unit} {
    set parts {}
    foreach {key value} $limits {
        lappend parts [string trim "[expr {$key eq "minimum" ? "at least" : "at most"}] $value $unit"]
    }
    return [expr {[llength $parts] ? [join $parts " and "] : "none"}]
}

# Status of a worst figure against its limits
proc ::siret::datasheet::Status {value limits stretch} {
    if {![llength $limits]} {
        return printed
    }
    set met 1
    foreach {key limit} $limits {
        if {$key eq "minimum" ? $value < $limit : $value > $limit} {
            set met 0
        }
    }
    set status [expr {$met ? "met" : "missed"}]
    return [expr {$stretch ? "stretch, $status" : $status}]
}

# Datasheet view
# Writes OUT from the one CACE run in RUNS and the sign-off figures in
# VALUES, and copies CACE's plots into the folder beside OUT named like it.
# Every row that CACE ran is held to sign-off at each of sign-off's places;
# the view is written in full, and then the rows that differ by more than
# TOLERANCE are an error.
proc ::siret::datasheet::view {targetFile sizesFile config runs values extracted out tolerance} {
    variable generator
    variable pins
    set plan [plan $targetFile $sizesFile $config]
    set name [dict get $plan name]
    set cell [dict get $plan cell]
    set sizes [dict get $plan values]
    set run [Run $runs]
    set tag [file tail $run]
    set parameters [dict get $plan parameters]

    set rows [lmap {row entry} $parameters {expr {[dict exists $entry variable] ? $row : [continue]}}]
    set compared [compare $plan $run $values $extracted $rows]
    set figures [Signoff $values]

    # The plotted hold must outlast the retention at its corner
    if {[dict exists $parameters wave_hold] && [dict exists $parameters retention]} {
        set hold [expr {100 * [dict get $plan target retention_us]}]
        set corner [lindex [dict get $parameters wave_hold conditions corner] 0]
        set temperature [lindex [dict get $parameters wave_hold conditions temperature] 0]
        set found 0
        foreach simulation [results $run retention [dict get $parameters retention template] \
                [dict get $parameters retention variables]] {
            set conditions [dict get $simulation conditions]
            if {[dict get $conditions corner] ne $corner || [dict get $conditions temperature] != $temperature} {
                continue
            }
            incr found
            if {[dict get $simulation values t_ret_us] >= $hold} {
                Fail PLOT [dict get $simulation at] "retention [Shown [dict get $simulation values t_ret_us]] us at\
                    $corner, past the plotted hold of $hold us"
            }
        }
        if {!$found} {
            Fail PLOT $run "no retention at $corner and $temperature C to hold the plotted hold of $hold us against"
        }
    }

    # Plots
    set folder [file rootname $out]
    set stage $folder.new
    file delete -force $stage
    file mkdir $stage
    set plots {}
    dict for {parameter entry} $parameters {
        foreach {plot spec} [dict get $entry plots] {
            set picture [file join $run parameters $parameter $plot.png]
            if {![file exists $picture]} {
                Fail PLOT $picture "CACE drew no plot $plot"
            }
            file copy $picture [file join $stage $plot.png]
            lappend plots $plot [dict get $spec title] [expr {[dict exists $entry lines] ? [dict get $entry lines] : {}}]
        }
    }

    set signoffTime [clock format [file mtime $values] -format "%Y-%m-%d %H:%M UTC" -gmt 1]
    set lines [list "<!-- written by make datasheet with $generator from the CACE run $tag and the sign-off values\
        [::siret::xschem::shown $values]; do not edit -->" ""]
    lappend lines "# $name: datasheet of the [dict get $plan target cell] gain cell" ""
    lappend lines "The cell stores a bit on the gate of MR, its storage node SN. MW writes SN from WBL while WWL is\
        at VWWL_ON and holds it while WWL is at VDD. A read asserts RWL, and RBL, pre-discharged to 0 V, rises\
        through MR when the cell holds 0 and stays low when it holds 1." ""
    lappend lines "| Device | Model | W (um) | L (um) |" "|---|---|---|---|" \
        "| MW (write) | [dict get $sizes mw_model] | [dict get $sizes mw_w_um] | [dict get $sizes mw_l_um] |" \
        "| MR (read) | [dict get $sizes mr_model] | [dict get $sizes mr_w_um] | [dict get $sizes mr_l_um] |" ""
    lappend lines "VWWL_ON is [dict get $sizes vwwl_on_v] V, and SN holds a [dict get $sizes comb_finger_um] um\
        finger of a [join [dict get $sizes comb_layers] /] comb between VDD lines." ""

    lappend lines "| Pin | Direction | Levels (V) | Description |" "|---|---|---|---|"
    foreach port [Ports [file join cells $cell.spice] $cell] {
        lassign [dict get $pins $port] direction type about
        set low [expr {$port eq "WWL" ? [dict get $sizes vwwl_on_v] : 0}]
        lappend lines "| $port | $direction | $low to [dict get $plan vdd] | $about |"
    }
    lappend lines ""

    lappend lines "## Specification" ""
    lappend lines "CACE 2.13.0 ran cace/$name.yaml in its run $tag of `make datasheet`, with the testbenches in\
        benches/$name/cace/ on [::siret::xschem::shown $extracted], the netlist that `signoff extract` writes\
        (Magic's extraction of the drawn cell with its wiring capacitance). Every CACE simulation read that\
        netlist, byte for byte. The sign-off columns are from the sign-off run whose values are in\
        [::siret::xschem::shown $values], written $signoffTime. Each CACE figure is compared with sign-off's at\
        every corner, temperature, supply and mismatch sample that sign-off ran, and the largest difference is\
        shown." ""
    set over {}
    lappend lines "| Row | Limit | CACE worst | At | Sign-off worst | At | Largest difference | Compared | Status |" \
        "|---|---|---|---|---|---|---|---|---|"
    dict for {row figure} $compared {
        set entry [dict get $parameters $row]
        set unit [dict get $figure unit]
        lappend lines "| $row | [Limit [dict get $entry limits] $unit] | [Shown [dict get $figure cace]] $unit\
            | [dict get $figure cace_at] | [Shown [dict get $figure signoff]] $unit | [dict get $figure signoff_at]\
            | [Percent [dict get $figure difference]] at [dict get $figure difference_at]\
            | [dict get $figure count] | [Status [dict get $figure cace] [dict get $entry limits] [dict get $entry stretch]] |"
        if {[dict get $figure difference] > $tolerance} {
            lappend over $row
        }
    }
    lappend lines ""

    lappend lines "### Rows that CACE does not run" ""
    lappend lines "| Row | Limit | Sign-off | From |" "|---|---|---|---|"
    dict for {row entry} [dict get $plan others] {
        set limits {}
        foreach {key word} {min minimum max maximum} {
            if {[dict exists $entry $key]} {
                lappend limits $word [dict get $entry $key]
            }
        }
        set unit [expr {[dict exists $entry unit] ? [dict get $entry unit] : ""}]
        set pairs {}
        foreach figure $figures {
            if {[dict get $figure row] eq $row} {
                lappend pairs [list [dict get $figure value] [dict get $figure where text]]
            }
        }
        if {![llength $pairs]} {
            Fail SIGNOFF $values "no figure of row $row"
        }
        set least [Pick $pairs 0 least]
        set greatest [Pick $pairs 0 greatest]
        set picked [expr {[dict exists $entry min] && [dict exists $entry max] ? [list $least $greatest]
            : [dict exists $entry min] ? [list $least] : [list $greatest]}]
        set shown [join [lmap pair $picked {
            string cat [string trim "[Shown [lindex $pair 0]] $unit"] " at " [lindex $pair 1]
        }] " to "]
        lappend lines "| $row | [Limit $limits $unit] | $shown | [dict get $entry reason] |"
    }
    lappend lines ""

    # Views of the array, with the least retention of every row that the retention bench measures
    set retention {}
    dict for {row figure} $compared {
        set entry [dict get $parameters $row]
        if {[dict get $entry figure] eq "t_ret_us"
                && ($retention eq {} || [dict get $figure signoff] < [dict get $retention signoff])} {
            set retention [dict merge $figure [dict create temperature [dict get $entry conditions temperature]]]
        }
    }
    if {$retention eq {}} {
        Fail SIGNOFF $values "no retention figure for the Verilog view's timer"
    }
    lappend lines "## Views of the 8x8 array" ""
    lappend lines "| View | File | Read by |" "|---|---|---|" \
        "| Layout | build/gds/${name}_array8.gds, built by `make layout` | KLayout |" \
        "| Abstract | views/${name}_array8.lef | OpenROAD, with the kit's technology LEF |" \
        "| Behavioural model | views/${name}_array8.v | Icarus Verilog, Yosys |" ""
    lappend lines "In the behavioural model a bit reads X once RETENTION_US has passed since its write ended. The\
        parameter defaults to the target's [dict get $plan target retention_us] us, the retention that the\
        specification guarantees. The worst retention signed off is [Shown [dict get $retention signoff]]\
        [dict get $retention unit] at [dict get $retention signoff_at] and [dict get $retention temperature] C,\
        in the sign-off run written $signoffTime." ""

    lappend lines "## Plots" ""
    lappend lines "CACE draws every line of a plot in the default colours, blue, orange and green, in the order of\
        the axis label." ""
    foreach {plot title shown} $plots {
        lappend lines "### $title" "" "!\[$title\]([file tail $folder]/$plot.png)" ""
    }

    # Install
    file delete -force $folder
    file rename $stage $folder
    ::siret::xschem::replace $out [join $lines \n]
    if {[llength $over]} {
        Fail DIFFERENCE $out "CACE differs from sign-off by more than [expr {100 * $tolerance}]% in [join $over {, }]"
    }
    return $out
}
