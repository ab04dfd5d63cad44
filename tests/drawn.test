# Tests of the search's drawn cells: their wiring between reference cells, and the kept draws

package require tcltest 2.5

namespace eval ::drawnTest {
    namespace import ::tcltest::*

    variable tests [file dirname [file normalize [info script]]]
    variable root [file dirname $tests]
    variable cases [file join $tests cases]
    variable work [file join $root build test drawn]

    set ::auto_path [linsert $::auto_path 0 [file join $root siret]]
    package require siret::drawn 0.1
    source [file join $tests helpers.tcl]

    variable references [dict create \
        1.0 {wires {VDD 1.0e-15 RWL 0.2e-15} rbl 1.5e-15 report a.md} \
        1.5 {wires {VDD 1.5e-15 RWL 0.2e-15} rbl 1.6e-15 report b.md} \
        2.0 {wires {VDD 2.5e-15 RWL 0.3e-15} rbl 1.8e-15 report c.md}]

    proc femto {wiring} {
        list [lmap {terminal value} [dict get $wiring wires] {format "%s %.4g" $terminal [expr {$value * 1e15}]}] \
            [format %.4g [expr {[dict get $wiring rbl] * 1e15}]]
    }

    # wiring between the references
    test drawn-1.1 {a finger between two references takes each terminal on the line between them} -body {
        variable references
        list [femto [::siret::drawn::wiring_at $references 1.25]] [femto [::siret::drawn::wiring_at $references 1.75]]
    } -result {{{{VDD 1.25} {RWL 0.2}} 1.55} {{{VDD 2} {RWL 0.25}} 1.7}}

    test drawn-1.2 {a finger at a reference takes its wiring, at both ends} -body {
        variable references
        list [femto [::siret::drawn::wiring_at $references 1.0]] [femto [::siret::drawn::wiring_at $references 2.0]]
    } -result {{{{VDD 1} {RWL 0.2}} 1.5} {{{VDD 2.5} {RWL 0.3}} 1.8}}

    test drawn-1.3 {a finger just past the longest reference stops the search} -body {
        variable references
        outcome {::siret::drawn::wiring_at $references 2.01}
    } -result {{SIRET DRAWN RANGE} {2.01: the SN finger is outside the reference cells, 1.0 to 2.0 um}}

    test drawn-1.4 {a finger just short of the shortest reference stops the search} -body {
        variable references
        outcome {::siret::drawn::wiring_at $references 0.99}
    } -result {{SIRET DRAWN RANGE} {0.99: the SN finger is outside the reference cells, 1.0 to 2.0 um}}

    test drawn-1.5 {a modelled cell adds the correction of each size that is not the smallest} -body {
        variable references
        set model [dict create fingers $references sizes {
            mr_w_um {0.50 {wires {VDD 0.1e-15 RWL 0.05e-15} rbl 0.02e-15}}
            mr_l_um {0.30 {wires {VDD 0.03e-15 RWL 0.01e-15} rbl 0.01e-15}}}]
        set smallest {mw_w_um 0.30 mw_l_um 0.40 mr_w_um 0.30 mr_l_um 0.13 comb_finger_um 1.25}
        list [femto [::siret::drawn::modelled $model $smallest]] \
            [femto [::siret::drawn::modelled $model [dict replace $smallest mr_w_um 0.50 mr_l_um 0.30]]]
    } -result {{{{VDD 1.25} {RWL 0.2}} 1.55} {{{VDD 1.38} {RWL 0.26}} 1.58}}

    # drawn and kept cells
    variable cell {mw_w_um 0.30 mw_l_um 0.40 mr_w_um 0.30 mr_l_um 0.30 comb_finger_um 1.37}

    test drawn-2.1 {a template without a comb length stops the draw with its name} -body {
        variable cell
        variable work
        file mkdir $work
        set template [file join $work no_comb.tcl]
        set channel [open $template w]
        puts $channel "set cell gc2t_85c\nset mw_w_um 0.30\nset mw_l_um 0.40\nset mr_w_um 0.30\nset mr_l_um 0.30"
        close $channel
        outcome {::siret::drawn::reports $template [list $cell] [file join $work none]}
    } -match glob -result {{SIRET DRAWN TEMPLATE} {*no_comb.tcl: no line sets comb_finger_um}}

    test drawn-2.2 {a cell is drawn and extracted once, and kept for the next search} -body {
        variable cell
        variable work
        variable root
        set folder [file join $work kept]
        file delete -force $folder
        set report [lindex [::siret::drawn::reports [file join $root sizes gc2t_85c.tcl] [list $cell] $folder] 0]
        set first [file mtime $report]
        after 1100
        set again [lindex [::siret::drawn::reports [file join $root sizes gc2t_85c.tcl] [list $cell] $folder] 0]
        set wiring [::siret::drawn::wiring $report]
        list [file tail [file dirname $report]] [expr {$again eq $report && [file mtime $again] == $first}] \
            [format %.2f [expr {[dict get $wiring wires VDD] * 1e15}]] [glob -nocomplain -tails -directory $folder *]
    } -result {mw0.30_0.40_mr0.30_0.30_f1.37 1 1.30 mw0.30_0.40_mr0.30_0.30_f1.37}

    test drawn-2.3 {a kept cell whose checksums differ is drawn again} -body {
        variable cell
        variable work
        variable root
        set folder [file join $work kept]
        set stamp [file join $folder mw0.30_0.40_mr0.30_0.30_f1.37 stamp.txt]
        set channel [open $stamp w]
        puts $channel "an older generator"
        close $channel
        set report [lindex [::siret::drawn::reports [file join $root sizes gc2t_85c.tcl] [list $cell] $folder] 0]
        expr {[::siret::spice::slurp $stamp stamp] eq [::siret::drawn::Stamp]}
    } -result 1

    test drawn-2.4 {a cell that the generator refuses stops the search and leaves no kept cell} -body {
        variable cell
        variable work
        variable root
        set folder [file join $work refused]
        file delete -force $folder
        set result [outcome {::siret::drawn::reports [file join $root sizes gc2t_85c.tcl] \
            [list [dict replace $cell mr_l_um 0.05]] $folder}]
        list [lindex $result 0] [string match "*mr_l_um 0.05 is below*" [lindex $result 1]] \
            [file exists [file join $folder mw0.30_0.40_mr0.30_0.05_f1.37]]
    } -result {{SIRET DRAWN DRAW} 1 0}

    # Python files that the draw and the extraction load: the two scripts that drawn.tcl runs and
    # every project file they import, read from their import lines
    proc imported {root} {
        set found {}
        set queue {layout/cells.py extract/wiring.py}
        while {$queue ne {}} {
            set queue [lassign $queue file]
            if {$file in $found} {
                continue
            }
            lappend found $file
            foreach line [split [::siret::spice::slurp [file join $root $file] script] \n] {
                if {![regexp {^(?:import|from)\s+(\w+)} $line -> module]} {
                    continue
                }
                foreach folder {layout extract} {
                    if {[file exists [file join $root $folder $module.py]]} {
                        lappend queue $folder/$module.py
                    }
                }
            }
        }
        lsort $found
    }

    # Stamp of the tree at ROOT, with the tests' own venv
    proc stampOf {root} {
        set saved $::siret::drawn::root
        set ::siret::drawn::root $root
        set ::siret::drawn::stamp ""
        try {
            ::siret::drawn::Stamp
        } finally {
            set ::siret::drawn::root $saved
            set ::siret::drawn::stamp ""
        }
    }

    test drawn-3.1 {one byte more in any file that the draw or the extraction loads changes the stamp} -body {
        variable root
        variable work
        set scratch [file join $work stamp]
        file delete -force $scratch
        foreach folder {layout extract} {
            file mkdir [file join $scratch $folder]
            foreach file [glob -directory [file join $root $folder] *.py] {
                file copy $file [file join $scratch $folder]
            }
        }
        file mkdir [file join $scratch build]
        file link -symbolic [file join $scratch build venv] [file join $root build venv]
        set files [imported $scratch]
        set base [stampOf $scratch]
        set unchanged {}
        foreach file $files {
            set path [file join $scratch $file]
            set text [::siret::spice::slurp $path script]
            set channel [open $path a]
            puts -nonewline $channel \n
            close $channel
            if {[stampOf $scratch] eq $base} {
                lappend unchanged $file
            }
            set channel [open $path w]
            puts -nonewline $channel $text
            close $channel
        }
        list $files $unchanged
    } -result {{extract/capacitance.py extract/tables.py extract/wiring.py layout/bitcell.py layout/cells.py layout/rules.py layout/sizes.py} {}}

    cleanupTests
}
namespace delete ::drawnTest
