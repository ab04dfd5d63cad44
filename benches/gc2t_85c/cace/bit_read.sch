v {xschem version=3.4.7 file_version=1.2 * gc2t_85c_bit_read CACE form: written by siret/benches.tcl from sizes/gc2t_85c.tcl and targets/gc2t_85c.target; do not edit}
G {}
K {}
V {}
S {}
E {}
T {gc2t_85c_bit read of a stored 0 on a 16-cell read bitline, and MR gate stress} 0 -340 0 0 0.5 0.5 {}
T {Rows 1 to 15 are written 1 and the cell under test 0, then rows 1 to 15 are
rewritten 0. WBL returns to VDD before each read, which couples the stored 0
up (the weaker 0) and the held 1s up (the higher MR stress). Read A, with
the others holding 1, lasts 100 ns so that RBL charges fully for the stress
figure. Read B has the others holding 0.} 0 -280 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 120 0 0 {name=Mpre
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 0 120 80 120 {lab=pre}
C {devices/lab_pin.sym} 0 120 0 0 {name=Mpre_g lab=pre}
N 120 20 120 90 {lab=rbl}
C {devices/lab_pin.sym} 120 20 0 1 {name=Mpre_s lab=rbl}
N 120 120 180 120 {lab=0}
C {devices/lab_pin.sym} 180 120 0 1 {name=Mpre_b lab=0}
N 120 150 120 220 {lab=0}
C {devices/lab_pin.sym} 120 220 2 0 {name=Mpre_d lab=0}
C {gc2t_85c_bit.sym} 0 420 0 0 {name=Xdut}
C {devices/lab_pin.sym} -80 400 0 0 {name=l1 lab=wwl}
C {devices/lab_pin.sym} -20 360 1 0 {name=l2 lab=wbl}
C {devices/lab_pin.sym} -80 440 0 0 {name=l3 lab=rwl}
C {devices/lab_pin.sym} 20 360 1 0 {name=l4 lab=rbl}
C {devices/lab_pin.sym} 80 440 0 1 {name=l5 lab=vdd}
C {gc2t_85c_bit.sym} 300 420 0 0 {name=X1}
C {devices/lab_pin.sym} 220 400 0 0 {name=l6 lab=wwlo}
C {devices/lab_pin.sym} 280 360 1 0 {name=l7 lab=wbl}
C {devices/lab_pin.sym} 220 440 0 0 {name=l8 lab=rwlo}
C {devices/lab_pin.sym} 320 360 1 0 {name=l9 lab=rbl}
C {devices/lab_pin.sym} 380 440 0 1 {name=l10 lab=vdd}
C {gc2t_85c_bit.sym} 600 420 0 0 {name=X2}
C {devices/lab_pin.sym} 520 400 0 0 {name=l11 lab=wwlo}
C {devices/lab_pin.sym} 580 360 1 0 {name=l12 lab=wbl}
C {devices/lab_pin.sym} 520 440 0 0 {name=l13 lab=rwlo}
C {devices/lab_pin.sym} 620 360 1 0 {name=l14 lab=rbl}
C {devices/lab_pin.sym} 680 440 0 1 {name=l15 lab=vdd}
C {gc2t_85c_bit.sym} 900 420 0 0 {name=X3}
C {devices/lab_pin.sym} 820 400 0 0 {name=l16 lab=wwlo}
C {devices/lab_pin.sym} 880 360 1 0 {name=l17 lab=wbl}
C {devices/lab_pin.sym} 820 440 0 0 {name=l18 lab=rwlo}
C {devices/lab_pin.sym} 920 360 1 0 {name=l19 lab=rbl}
C {devices/lab_pin.sym} 980 440 0 1 {name=l20 lab=vdd}
C {gc2t_85c_bit.sym} 1200 420 0 0 {name=X4}
C {devices/lab_pin.sym} 1120 400 0 0 {name=l21 lab=wwlo}
C {devices/lab_pin.sym} 1180 360 1 0 {name=l22 lab=wbl}
C {devices/lab_pin.sym} 1120 440 0 0 {name=l23 lab=rwlo}
C {devices/lab_pin.sym} 1220 360 1 0 {name=l24 lab=rbl}
C {devices/lab_pin.sym} 1280 440 0 1 {name=l25 lab=vdd}
C {gc2t_85c_bit.sym} 1500 420 0 0 {name=X5}
C {devices/lab_pin.sym} 1420 400 0 0 {name=l26 lab=wwlo}
C {devices/lab_pin.sym} 1480 360 1 0 {name=l27 lab=wbl}
C {devices/lab_pin.sym} 1420 440 0 0 {name=l28 lab=rwlo}
C {devices/lab_pin.sym} 1520 360 1 0 {name=l29 lab=rbl}
C {devices/lab_pin.sym} 1580 440 0 1 {name=l30 lab=vdd}
C {gc2t_85c_bit.sym} 1800 420 0 0 {name=X6}
C {devices/lab_pin.sym} 1720 400 0 0 {name=l31 lab=wwlo}
C {devices/lab_pin.sym} 1780 360 1 0 {name=l32 lab=wbl}
C {devices/lab_pin.sym} 1720 440 0 0 {name=l33 lab=rwlo}
C {devices/lab_pin.sym} 1820 360 1 0 {name=l34 lab=rbl}
C {devices/lab_pin.sym} 1880 440 0 1 {name=l35 lab=vdd}
C {gc2t_85c_bit.sym} 2100 420 0 0 {name=X7}
C {devices/lab_pin.sym} 2020 400 0 0 {name=l36 lab=wwlo}
C {devices/lab_pin.sym} 2080 360 1 0 {name=l37 lab=wbl}
C {devices/lab_pin.sym} 2020 440 0 0 {name=l38 lab=rwlo}
C {devices/lab_pin.sym} 2120 360 1 0 {name=l39 lab=rbl}
C {devices/lab_pin.sym} 2180 440 0 1 {name=l40 lab=vdd}
C {gc2t_85c_bit.sym} 0 640 0 0 {name=X8}
C {devices/lab_pin.sym} -80 620 0 0 {name=l41 lab=wwlo}
C {devices/lab_pin.sym} -20 580 1 0 {name=l42 lab=wbl}
C {devices/lab_pin.sym} -80 660 0 0 {name=l43 lab=rwlo}
C {devices/lab_pin.sym} 20 580 1 0 {name=l44 lab=rbl}
C {devices/lab_pin.sym} 80 660 0 1 {name=l45 lab=vdd}
C {gc2t_85c_bit.sym} 300 640 0 0 {name=X9}
C {devices/lab_pin.sym} 220 620 0 0 {name=l46 lab=wwlo}
C {devices/lab_pin.sym} 280 580 1 0 {name=l47 lab=wbl}
C {devices/lab_pin.sym} 220 660 0 0 {name=l48 lab=rwlo}
C {devices/lab_pin.sym} 320 580 1 0 {name=l49 lab=rbl}
C {devices/lab_pin.sym} 380 660 0 1 {name=l50 lab=vdd}
C {gc2t_85c_bit.sym} 600 640 0 0 {name=X10}
C {devices/lab_pin.sym} 520 620 0 0 {name=l51 lab=wwlo}
C {devices/lab_pin.sym} 580 580 1 0 {name=l52 lab=wbl}
C {devices/lab_pin.sym} 520 660 0 0 {name=l53 lab=rwlo}
C {devices/lab_pin.sym} 620 580 1 0 {name=l54 lab=rbl}
C {devices/lab_pin.sym} 680 660 0 1 {name=l55 lab=vdd}
C {gc2t_85c_bit.sym} 900 640 0 0 {name=X11}
C {devices/lab_pin.sym} 820 620 0 0 {name=l56 lab=wwlo}
C {devices/lab_pin.sym} 880 580 1 0 {name=l57 lab=wbl}
C {devices/lab_pin.sym} 820 660 0 0 {name=l58 lab=rwlo}
C {devices/lab_pin.sym} 920 580 1 0 {name=l59 lab=rbl}
C {devices/lab_pin.sym} 980 660 0 1 {name=l60 lab=vdd}
C {gc2t_85c_bit.sym} 1200 640 0 0 {name=X12}
C {devices/lab_pin.sym} 1120 620 0 0 {name=l61 lab=wwlo}
C {devices/lab_pin.sym} 1180 580 1 0 {name=l62 lab=wbl}
C {devices/lab_pin.sym} 1120 660 0 0 {name=l63 lab=rwlo}
C {devices/lab_pin.sym} 1220 580 1 0 {name=l64 lab=rbl}
C {devices/lab_pin.sym} 1280 660 0 1 {name=l65 lab=vdd}
C {gc2t_85c_bit.sym} 1500 640 0 0 {name=X13}
C {devices/lab_pin.sym} 1420 620 0 0 {name=l66 lab=wwlo}
C {devices/lab_pin.sym} 1480 580 1 0 {name=l67 lab=wbl}
C {devices/lab_pin.sym} 1420 660 0 0 {name=l68 lab=rwlo}
C {devices/lab_pin.sym} 1520 580 1 0 {name=l69 lab=rbl}
C {devices/lab_pin.sym} 1580 660 0 1 {name=l70 lab=vdd}
C {gc2t_85c_bit.sym} 1800 640 0 0 {name=X14}
C {devices/lab_pin.sym} 1720 620 0 0 {name=l71 lab=wwlo}
C {devices/lab_pin.sym} 1780 580 1 0 {name=l72 lab=wbl}
C {devices/lab_pin.sym} 1720 660 0 0 {name=l73 lab=rwlo}
C {devices/lab_pin.sym} 1820 580 1 0 {name=l74 lab=rbl}
C {devices/lab_pin.sym} 1880 660 0 1 {name=l75 lab=vdd}
C {gc2t_85c_bit.sym} 2100 640 0 0 {name=X15}
C {devices/lab_pin.sym} 2020 620 0 0 {name=l76 lab=wwlo}
C {devices/lab_pin.sym} 2080 580 1 0 {name=l77 lab=wbl}
C {devices/lab_pin.sym} 2020 660 0 0 {name=l78 lab=rwlo}
C {devices/lab_pin.sym} 2120 580 1 0 {name=l79 lab=rbl}
C {devices/lab_pin.sym} 2180 660 0 1 {name=l80 lab=vdd}
C {devices/vsource.sym} 0 960 0 0 {name=Vdd value="\{vdd\}"}
C {devices/lab_pin.sym} 0 930 0 0 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 0 990 0 0 {name=l82 lab=0}
C {devices/vsource.sym} 0 1060 0 0 {name=Vwbl value="pwl(0 \{vdd\} 9.9n \{vdd\} 10n 0 18n 0 18.1n \{vdd\} 121.5n \{vdd\} 121.6n 0 129n 0 129.1n \{vdd\})"}
C {devices/lab_pin.sym} 0 1030 0 0 {name=l83 lab=wbl}
C {devices/lab_pin.sym} 0 1090 0 0 {name=l84 lab=0}
C {devices/vsource.sym} 0 1160 0 0 {name=Vwwl value="pwl(0 \{vdd\} 11n \{vdd\} 11.25n \{vwwl\} 15n \{vwwl\} 16.25n \{vdd\})"}
C {devices/lab_pin.sym} 0 1130 0 0 {name=l85 lab=wwl}
C {devices/lab_pin.sym} 0 1190 0 0 {name=l86 lab=0}
C {devices/vsource.sym} 0 1260 0 0 {name=Vwwlo value="pwl(0 \{vdd\} 1n \{vdd\} 1.25n \{vwwl\} 5n \{vwwl\} 6.25n \{vdd\} 122n \{vdd\} 122.25n \{vwwl\} 126n \{vwwl\} 127.25n \{vdd\})"}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l87 lab=wwlo}
C {devices/lab_pin.sym} 0 1290 0 0 {name=l88 lab=0}
C {devices/vsource.sym} 0 1360 0 0 {name=Vpre value="pwl(0 \{vdd\} 20.8n \{vdd\} 20.9n 0 121.5n 0 121.6n \{vdd\} 131.8n \{vdd\} 131.9n 0)"}
C {devices/lab_pin.sym} 0 1330 0 0 {name=l89 lab=pre}
C {devices/lab_pin.sym} 0 1390 0 0 {name=l90 lab=0}
C {devices/vsource.sym} 0 1460 0 0 {name=Vrwl value="pwl(0 0 21n 0 21.25n \{vdd\} 121n \{vdd\} 121.25n 0 132n 0 132.25n \{vdd\})"}
C {devices/lab_pin.sym} 0 1430 0 0 {name=l91 lab=rwl}
C {devices/lab_pin.sym} 0 1490 0 0 {name=l92 lab=0}
C {devices/vsource.sym} 0 1560 0 0 {name=Vrwlo value="0"}
C {devices/lab_pin.sym} 0 1530 0 0 {name=l93 lab=rwlo}
C {devices/lab_pin.sym} 0 1590 0 0 {name=l94 lab=0}
C {devices/code_shown.sym} -1500 -340 0 0 {name=bench only_toplevel=false value="* Rows 1 to 15 are written 1 and the cell under test 0, then rows 1 to 15 are
* rewritten 0. WBL returns to VDD before each read, which couples the stored 0
* up (the weaker 0) and the held 1s up (the higher MR stress). Read A, with
* the others holding 1, lasts 100 ns so that RBL charges fully for the stress
* figure. Read B has the others holding 0.
.lib CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/ngspice/models/cornerMOSlv.lib mos_CACE\{corner\}CACE\{mismatch\}
.lib CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/ngspice/models/cornerMOShv.lib mos_CACE\{corner\}CACE\{mismatch\}
.option seed=CACE\{seed\}
.temp CACE\{temperature\}
.param vdd=CACE\{vdd\}
.include CACE\{DUT_path\}
.param vwwl=-1.2
.csparam vsup=\{vdd\}
.control
tran 10p 141n 0 50p

* read time of the stored 0, from the 50% point of RWL until RBL reaches 100 mV above its
* pre-discharge level of 0 V, others holding 1 and 0
meas tran t_rwl_a when v(rwl)=\{vsup/2\} rise=1
meas tran t_rbl_a when v(rbl)=0.1 rise=1 from=21n to=121n
meas tran t_rwl_b when v(rwl)=\{vsup/2\} rise=2
meas tran t_rbl_b when v(rbl)=0.1 rise=1 from=132n
let t_read_a_ns = (t_rbl_a - t_rwl_a) * 1e9
let t_read_b_ns = (t_rbl_b - t_rwl_b) * 1e9
let t_read_ns = max(t_read_a_ns, t_read_b_ns)

* MR gate stress: highest SN of rows 1 to 15, held 1 with RWL at 0 V, while read A charges RBL.
* Where a node is missing its measure fails and the count below stays short.
let v_mr_gate_v = 0
let rows = 0
foreach sn x1.sn x2.sn x3.sn x4.sn x5.sn x6.sn x7.sn x8.sn x9.sn x10.sn x11.sn x12.sn x13.sn x14.sn x15.sn
  unlet sn_peak
  meas tran sn_peak max v($sn) from=21n to=121n
  let v_mr_gate_v = max(v_mr_gate_v, sn_peak)
  let rows = rows + (sn_peak gt -1000)
end
if rows < 15
  echo \\\"error: the SN of a held 1 was not found in every row\\\"
  quit 1
end
print t_read_a_ns t_read_b_ns t_read_ns v_mr_gate_v

* results for CACE, in SI units and then as printed
let t_read_a = t_read_a_ns * 1e-9
let t_read_b = t_read_b_ns * 1e-9
let t_read = t_read_ns * 1e-9
let v_mr_gate = v_mr_gate_v * 1

* A figure whose measure failed is no vector, and echo would leave its column out
* and shift the others, so the run stops without results.
let measured = 0
let measured = measured + (t_read_a gt -1e30)
let measured = measured + (t_read_b gt -1e30)
let measured = measured + (t_read gt -1e30)
let measured = measured + (v_mr_gate gt -1e30)
if measured < 4
  echo \\\"error: 4 figures expected, $&measured measured\\\"
  quit 1
end
echo $&t_read_a $&t_read_b $&t_read $&v_mr_gate $&t_read_a_ns $&t_read_b_ns $&t_read_ns $&v_mr_gate_v > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc"}
