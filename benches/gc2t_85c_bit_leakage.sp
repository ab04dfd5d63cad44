* gc2t_85c_bit storage-node hold leakage, stored 1 and stored 0 (deck written directly until the bench writer produces it)
Vdd vdd 0 {vdd}

* hold levels: WWL at VDD, RWL and RBL at 0 V, WBL at the opposite of the stored level
Vwwl wwl 0 {vdd}
Vrwl rwl 0 0
Vrbl rbl 0 0
Vwbl0 wbl0 0 {vdd}
Vwbl1 wbl1 0 0

X0 wwl wbl0 rwl rbl vdd gc2t_85c_bit
X1 wwl wbl1 rwl rbl vdd gc2t_85c_bit

* SN held by a source; ngspice names the flattened node x0.sn, so a top-level source reaches it
Vsn0 x0.sn 0 0
Vsn1 x1.sn 0 {vdd}

.control
op
let i_hold0_fa = abs(i(vsn0)) * 1e15
let i_hold1_fa = abs(i(vsn1)) * 1e15
let i_hold_fa = max(i_hold0_fa, i_hold1_fa)

* a source on a node that no device touches draws exactly nothing
if i_hold0_fa = 0 or i_hold1_fa = 0
  echo "error: no current into x0.sn or x1.sn: the cell has no storage node named sn"
  quit 1
end
print i_hold0_fa i_hold1_fa i_hold_fa
.endc
.end
