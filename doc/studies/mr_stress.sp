* MR gate stress on a 16-cell read bitline: row 0 reads a 0, rows 1 to 15 hold 1
* mr_stress.sh runs it from a scratch folder with the kit's .spiceinit and the extracted bit cell
.lib cornerMOSlv.lib mos_CORNER
.lib cornerMOShv.lib mos_CORNER
.include cell.spice
.param vdd=VDD vwwl=-1.3
.option temp=TEMP
Vdd vdd 0 {vdd}

* write: every row's WWL pulses together, then returns with a 1 ns edge (10% to 90%)
Vwwl wwl 0 pwl(0 {vdd} 1n {vdd} 1.2n {vwwl} 5n {vwwl} 6.25n {vdd})
Vwbl0 wbl0 0 0
Vwbl1 wbl1 0 {vdd}

* read of row 0 from 10 ns, held for 200 ns; RBL pre-discharged until 9 ns, then floating
Vrwl0 rwl0 0 pwl(0 0 10n 0 10.2n {vdd})
Vrwlx rwlx 0 0
Vpre pre 0 pwl(0 {vdd} 9n {vdd} 9.1n 0)
Spre rbl 0 pre 0 swpre
.model swpre sw vt=0.6 vh=0.05 ron=100 roff=1e15

X0 wwl wbl0 rwl0 rbl vdd gc2t_85c_bit
X1 wwl wbl1 rwlx rbl vdd gc2t_85c_bit
X2 wwl wbl1 rwlx rbl vdd gc2t_85c_bit
X3 wwl wbl1 rwlx rbl vdd gc2t_85c_bit
X4 wwl wbl1 rwlx rbl vdd gc2t_85c_bit
X5 wwl wbl1 rwlx rbl vdd gc2t_85c_bit
X6 wwl wbl1 rwlx rbl vdd gc2t_85c_bit
X7 wwl wbl1 rwlx rbl vdd gc2t_85c_bit
X8 wwl wbl1 rwlx rbl vdd gc2t_85c_bit
X9 wwl wbl1 rwlx rbl vdd gc2t_85c_bit
X10 wwl wbl1 rwlx rbl vdd gc2t_85c_bit
X11 wwl wbl1 rwlx rbl vdd gc2t_85c_bit
X12 wwl wbl1 rwlx rbl vdd gc2t_85c_bit
X13 wwl wbl1 rwlx rbl vdd gc2t_85c_bit
X14 wwl wbl1 rwlx rbl vdd gc2t_85c_bit
X15 wwl wbl1 rwlx rbl vdd gc2t_85c_bit
.ic v(x0.sn)={vdd} v(x1.sn)=0 v(x2.sn)=0 v(x3.sn)=0 v(x4.sn)=0 v(x5.sn)=0 v(x6.sn)=0 v(x7.sn)=0
+ v(x8.sn)=0 v(x9.sn)=0 v(x10.sn)=0 v(x11.sn)=0 v(x12.sn)=0 v(x13.sn)=0 v(x14.sn)=0 v(x15.sn)=0

.control
option noinit
tran 10p 210n
meas tran sn1_held find v(x1.sn) at=9n
meas tran sn0_held find v(x0.sn) at=9n
meas tran rbl_end find v(rbl) at=210n
meas tran t_rwl when v(rwl0)={vdd/2} rise=1
meas tran t_rbl when v(rbl)=0.1 rise=1 from=10n
let t_read_ns = (t_rbl - t_rwl) * 1e9
print t_read_ns
meas tran sn1_max max v(x1.sn) from=9n to=210n
* MR of an unselected row has its source on RWL at 0 V, so sn1_max is its gate-source stress
.endc
.end
