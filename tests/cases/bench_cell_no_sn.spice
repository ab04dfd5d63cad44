* Stand-in for gc2t_85c_bit whose storage node is not named sn, so the benches that probe it must fail
* even though its read works
.subckt gc2t_85c_bit WWL WBL RWL RBL VDD
Rwrite WBL store 10k
Cstore store 0 2f
Bread 0 RBL I = v(RWL) > 0.6 ? 20u * (1 - v(RBL) / 1.2) : 0
Crbl RBL 0 10f
Rrwl RWL 0 1g
Rwwl WWL 0 1g
.ends
