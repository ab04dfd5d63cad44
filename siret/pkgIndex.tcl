# SIRET packages, one line each
package ifneeded siret::target 0.1 [list source -encoding utf-8 [file join $dir target.tcl]]
package ifneeded siret::xschem 0.1 [list source -encoding utf-8 [file join $dir xschem.tcl]]
