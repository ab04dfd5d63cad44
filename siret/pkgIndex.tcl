# SIRET packages, one line each
package ifneeded siret::target 0.1 [list source -encoding utf-8 [file join $dir target.tcl]]
package ifneeded siret::xschem 0.1 [list source -encoding utf-8 [file join $dir xschem.tcl]]
package ifneeded siret::fowler 0.1 [list source -encoding utf-8 [file join $dir fowler.tcl]]
package ifneeded siret::spice 0.1 [list source -encoding utf-8 [file join $dir spice.tcl]]
package ifneeded siret::coupling 0.1 [list source -encoding utf-8 [file join $dir coupling.tcl]]
package ifneeded siret::leakage 0.1 [list source -encoding utf-8 [file join $dir leakage.tcl]]
package ifneeded siret::retention 0.1 [list source -encoding utf-8 [file join $dir retention.tcl]]
package ifneeded siret::predict 0.1 [list source -encoding utf-8 [file join $dir predict.tcl]]
