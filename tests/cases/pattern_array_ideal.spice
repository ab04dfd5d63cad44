* Behavioural stand-in for gc2t_85c_array8 in the pattern bench tests, with answers that follow in closed form
* Parameters are global and set by each test: start (the RBL level that a read sets from 10% of
* RWL's rise), rise0 and rise1 (how far RBL then rises by 5 ns after RWL's 50% point, for a
* stored 0 and a stored 1), stuck_row and stuck_col (the cell that always stores 1); vdd and vwwl
* come from the deck
.subckt pattern_bit WWL WBL RWL RBL VDD row=0 col=0
Csn sn 0 2f
Rhold sn 0 1e15

* write: while WWL is below the 50% point of its swing, SN settles to the WBL level in 10 ps,
* or to VDD in the stuck cell
Bwrite 0 sn I = v(WWL) < {(vdd + vwwl) / 2}
+ ? ({((row == stuck_row) && (col == stuck_col)) ? vdd : 0} + {((row == stuck_row) && (col == stuck_col)) ? 0 : 1} * v(WBL) - v(sn)) / 5k
+ : 0

* read: from 10% of RWL's rise RBL follows start plus an inner ramp in a few ps; the ramp starts
* at RWL's 50% point and reaches rise0 or rise1 5 ns later; with RWL below 50% it is cleared
Cramp ramp 0 1f
Bramp 0 ramp I = v(RWL) > {vdd / 2} ? (v(sn) < {vdd / 2} ? {rise0 / 5n * 1f} : {rise1 / 5n * 1f}) : -v(ramp) * 1m
Bfollow 0 RBL I = v(RWL) > {0.1 * vdd} ? ({start} + v(ramp) - v(RBL)) * 1m : 0
Crbl RBL 0 0.2f
.ends

.subckt pattern_row WWL RWL WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 VDD row=0
X0 WWL WBL0 RWL RBL0 VDD pattern_bit row={row} col=0
X1 WWL WBL1 RWL RBL1 VDD pattern_bit row={row} col=1
X2 WWL WBL2 RWL RBL2 VDD pattern_bit row={row} col=2
X3 WWL WBL3 RWL RBL3 VDD pattern_bit row={row} col=3
X4 WWL WBL4 RWL RBL4 VDD pattern_bit row={row} col=4
X5 WWL WBL5 RWL RBL5 VDD pattern_bit row={row} col=5
X6 WWL WBL6 RWL RBL6 VDD pattern_bit row={row} col=6
X7 WWL WBL7 RWL RBL7 VDD pattern_bit row={row} col=7
.ends

.subckt gc2t_85c_array8 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7
+ WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 VDD
Xr0 WWL0 RWL0 WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 VDD pattern_row row=0
Xr1 WWL1 RWL1 WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 VDD pattern_row row=1
Xr2 WWL2 RWL2 WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 VDD pattern_row row=2
Xr3 WWL3 RWL3 WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 VDD pattern_row row=3
Xr4 WWL4 RWL4 WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 VDD pattern_row row=4
Xr5 WWL5 RWL5 WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 VDD pattern_row row=5
Xr6 WWL6 RWL6 WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 VDD pattern_row row=6
Xr7 WWL7 RWL7 WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 VDD pattern_row row=7
.ends
