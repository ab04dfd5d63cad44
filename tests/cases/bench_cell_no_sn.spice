* Stand-in for gc2t_85c_bit whose storage node is not named sn, so the benches that probe it must fail
.subckt gc2t_85c_bit WWL WBL RWL RBL VDD
Rwrite WBL store 10k
Cstore store 0 2f
Crbl RBL 0 1f
Rrwl RWL 0 1g
Rwwl WWL 0 1g
.ends
