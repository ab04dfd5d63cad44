* Operating point of a held cell: MW's gate overlap on SN and the total SN capacitance, stored 1 and 0
Vdd vdd 0 {vdd}
Vwwl wwl 0 {vdd}
Vrwl rwl 0 0
Vrbl rbl 0 0
Vwbl1 wbl1 0 {vdd}
Vwbl0 wbl0 0 0
X1 wwl wbl1 rwl rbl vdd gc2t_85c_bit
X0 wwl wbl0 rwl rbl vdd gc2t_85c_bit
Vsn1 x1.sn 0 {vdd}
Vsn0 x0.sn 0 0

.control
op
let cov1 = @n.x1.xmw.nsg13_hv_pmos[cgdol]
let cov0 = @n.x0.xmw.nsg13_hv_pmos[cgdol]
let csn1 = 1.84e-15 + cov1 + @n.x1.xmw.nsg13_hv_pmos[cjd] + @n.x1.xmr.nsg13_lv_pmos[cgg]
let csn0 = 1.84e-15 + cov0 + @n.x0.xmw.nsg13_hv_pmos[cjd] + @n.x0.xmr.nsg13_lv_pmos[cgg]
print cov1 cov0 csn1 csn0
.endc
.end
