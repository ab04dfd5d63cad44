* Behavioural stand-in for gc2t_85c_bit in the bench tests, with answers that follow in closed form
* Parameters are global and set by each test: csn, rwrite1, rwrite0, kfinal1, kfinal0, gleak1, gleak0,
* cwwl1, cwwl0, gread, vread, crbl, gsink1, gsink0; vdd and vwwl come from the deck
.subckt gc2t_85c_bit WWL WBL RWL RBL VDD crs=1e-21
Csn sn 0 {csn}

* write: while WWL is below the 50% point of its swing, SN settles through rwrite1 or rwrite0
* towards kfinal1 or kfinal0 of the way to the WBL level
Bwrite 0 sn I = v(WWL) < {(vdd + vwwl) / 2}
+ ? ((v(WBL) > {vdd / 2} ? {kfinal1 * vdd} : {(1 - kfinal0) * vdd}) - v(sn)) / (v(WBL) > {vdd / 2} ? {rwrite1} : {rwrite0})
+ : 0

* hold: SN leaks towards WBL, through gleak1 when WBL is low (a stored 1 losing charge) and
* through gleak0 when it is high
Bleak 0 sn I = (v(WBL) - v(sn)) * (v(WBL) < {vdd / 2} ? {gleak1} : {gleak0})

* WWL coupling: cwwl1 (SN high) or cwwl0 (SN low), as injected charge
Bcouple 0 sn I = ddt(v(WWL)) * (v(sn) > {vdd / 2} ? {cwwl1} : {cwwl0})

* read: with RWL above its 50% point, RBL charges from gread * (vread - SN), falling off as RBL nears VDD
Bread 0 RBL I = v(RWL) > {vdd / 2} ? {gread} * max({vread} - v(sn), 0) * (1 - v(RBL) / {vdd}) : 0

* unselected: RBL drained through gsink1 (SN high) or gsink0 (SN low)
Bsink RBL 0 I = v(RWL) < {vdd / 2} ? v(RBL) * (v(sn) > {vdd / 2} ? {gsink1} : {gsink0}) : 0

Crbl RBL 0 {crbl}
Crs RBL sn {crs}
.ends
