v {xschem version=3.4.7 file_version=1.2 * gc2t_85c_bit_leakage CACE form: written by siret/benches.tcl from sizes/gc2t_85c.tcl and targets/gc2t_85c.target; do not edit}
G {}
K {}
V {}
S {}
E {}
T {gc2t_85c_bit storage-node hold leakage on two 16-cell columns, stored 1 and stored 0} 0 -340 0 0 0.5 0.5 {}
T {Hold levels: WWL at VDD, RWL and RBL at 0 V, WBL at the opposite of the
stored level. The SN of row 0 of each column is held by a source.} 0 -280 0 0 0.25 0.25 {}
C {gc2t_85c_bit.sym} 0 80 0 0 {name=X0}
C {devices/lab_pin.sym} -80 60 0 0 {name=l1 lab=wwl}
C {devices/lab_pin.sym} -20 20 1 0 {name=l2 lab=wbl0}
C {devices/lab_pin.sym} -80 100 0 0 {name=l3 lab=rwl}
C {devices/lab_pin.sym} 20 20 1 0 {name=l4 lab=rbl0}
C {devices/lab_pin.sym} 80 100 0 1 {name=l5 lab=vdd}
C {gc2t_85c_bit.sym} 300 80 0 0 {name=X1}
C {devices/lab_pin.sym} 220 60 0 0 {name=l6 lab=wwl}
C {devices/lab_pin.sym} 280 20 1 0 {name=l7 lab=wbl1}
C {devices/lab_pin.sym} 220 100 0 0 {name=l8 lab=rwl}
C {devices/lab_pin.sym} 320 20 1 0 {name=l9 lab=rbl1}
C {devices/lab_pin.sym} 380 100 0 1 {name=l10 lab=vdd}
C {gc2t_85c_bit.sym} 600 80 0 0 {name=X0_1}
C {devices/lab_pin.sym} 520 60 0 0 {name=l11 lab=wwl}
C {devices/lab_pin.sym} 580 20 1 0 {name=l12 lab=wbl0}
C {devices/lab_pin.sym} 520 100 0 0 {name=l13 lab=rwl}
C {devices/lab_pin.sym} 620 20 1 0 {name=l14 lab=rbl0}
C {devices/lab_pin.sym} 680 100 0 1 {name=l15 lab=vdd}
C {gc2t_85c_bit.sym} 900 80 0 0 {name=X0_2}
C {devices/lab_pin.sym} 820 60 0 0 {name=l16 lab=wwl}
C {devices/lab_pin.sym} 880 20 1 0 {name=l17 lab=wbl0}
C {devices/lab_pin.sym} 820 100 0 0 {name=l18 lab=rwl}
C {devices/lab_pin.sym} 920 20 1 0 {name=l19 lab=rbl0}
C {devices/lab_pin.sym} 980 100 0 1 {name=l20 lab=vdd}
C {gc2t_85c_bit.sym} 1200 80 0 0 {name=X0_3}
C {devices/lab_pin.sym} 1120 60 0 0 {name=l21 lab=wwl}
C {devices/lab_pin.sym} 1180 20 1 0 {name=l22 lab=wbl0}
C {devices/lab_pin.sym} 1120 100 0 0 {name=l23 lab=rwl}
C {devices/lab_pin.sym} 1220 20 1 0 {name=l24 lab=rbl0}
C {devices/lab_pin.sym} 1280 100 0 1 {name=l25 lab=vdd}
C {gc2t_85c_bit.sym} 1500 80 0 0 {name=X0_4}
C {devices/lab_pin.sym} 1420 60 0 0 {name=l26 lab=wwl}
C {devices/lab_pin.sym} 1480 20 1 0 {name=l27 lab=wbl0}
C {devices/lab_pin.sym} 1420 100 0 0 {name=l28 lab=rwl}
C {devices/lab_pin.sym} 1520 20 1 0 {name=l29 lab=rbl0}
C {devices/lab_pin.sym} 1580 100 0 1 {name=l30 lab=vdd}
C {gc2t_85c_bit.sym} 1800 80 0 0 {name=X0_5}
C {devices/lab_pin.sym} 1720 60 0 0 {name=l31 lab=wwl}
C {devices/lab_pin.sym} 1780 20 1 0 {name=l32 lab=wbl0}
C {devices/lab_pin.sym} 1720 100 0 0 {name=l33 lab=rwl}
C {devices/lab_pin.sym} 1820 20 1 0 {name=l34 lab=rbl0}
C {devices/lab_pin.sym} 1880 100 0 1 {name=l35 lab=vdd}
C {gc2t_85c_bit.sym} 2100 80 0 0 {name=X0_6}
C {devices/lab_pin.sym} 2020 60 0 0 {name=l36 lab=wwl}
C {devices/lab_pin.sym} 2080 20 1 0 {name=l37 lab=wbl0}
C {devices/lab_pin.sym} 2020 100 0 0 {name=l38 lab=rwl}
C {devices/lab_pin.sym} 2120 20 1 0 {name=l39 lab=rbl0}
C {devices/lab_pin.sym} 2180 100 0 1 {name=l40 lab=vdd}
C {gc2t_85c_bit.sym} 0 300 0 0 {name=X0_7}
C {devices/lab_pin.sym} -80 280 0 0 {name=l41 lab=wwl}
C {devices/lab_pin.sym} -20 240 1 0 {name=l42 lab=wbl0}
C {devices/lab_pin.sym} -80 320 0 0 {name=l43 lab=rwl}
C {devices/lab_pin.sym} 20 240 1 0 {name=l44 lab=rbl0}
C {devices/lab_pin.sym} 80 320 0 1 {name=l45 lab=vdd}
C {gc2t_85c_bit.sym} 300 300 0 0 {name=X0_8}
C {devices/lab_pin.sym} 220 280 0 0 {name=l46 lab=wwl}
C {devices/lab_pin.sym} 280 240 1 0 {name=l47 lab=wbl0}
C {devices/lab_pin.sym} 220 320 0 0 {name=l48 lab=rwl}
C {devices/lab_pin.sym} 320 240 1 0 {name=l49 lab=rbl0}
C {devices/lab_pin.sym} 380 320 0 1 {name=l50 lab=vdd}
C {gc2t_85c_bit.sym} 600 300 0 0 {name=X0_9}
C {devices/lab_pin.sym} 520 280 0 0 {name=l51 lab=wwl}
C {devices/lab_pin.sym} 580 240 1 0 {name=l52 lab=wbl0}
C {devices/lab_pin.sym} 520 320 0 0 {name=l53 lab=rwl}
C {devices/lab_pin.sym} 620 240 1 0 {name=l54 lab=rbl0}
C {devices/lab_pin.sym} 680 320 0 1 {name=l55 lab=vdd}
C {gc2t_85c_bit.sym} 900 300 0 0 {name=X0_10}
C {devices/lab_pin.sym} 820 280 0 0 {name=l56 lab=wwl}
C {devices/lab_pin.sym} 880 240 1 0 {name=l57 lab=wbl0}
C {devices/lab_pin.sym} 820 320 0 0 {name=l58 lab=rwl}
C {devices/lab_pin.sym} 920 240 1 0 {name=l59 lab=rbl0}
C {devices/lab_pin.sym} 980 320 0 1 {name=l60 lab=vdd}
C {gc2t_85c_bit.sym} 1200 300 0 0 {name=X0_11}
C {devices/lab_pin.sym} 1120 280 0 0 {name=l61 lab=wwl}
C {devices/lab_pin.sym} 1180 240 1 0 {name=l62 lab=wbl0}
C {devices/lab_pin.sym} 1120 320 0 0 {name=l63 lab=rwl}
C {devices/lab_pin.sym} 1220 240 1 0 {name=l64 lab=rbl0}
C {devices/lab_pin.sym} 1280 320 0 1 {name=l65 lab=vdd}
C {gc2t_85c_bit.sym} 1500 300 0 0 {name=X0_12}
C {devices/lab_pin.sym} 1420 280 0 0 {name=l66 lab=wwl}
C {devices/lab_pin.sym} 1480 240 1 0 {name=l67 lab=wbl0}
C {devices/lab_pin.sym} 1420 320 0 0 {name=l68 lab=rwl}
C {devices/lab_pin.sym} 1520 240 1 0 {name=l69 lab=rbl0}
C {devices/lab_pin.sym} 1580 320 0 1 {name=l70 lab=vdd}
C {gc2t_85c_bit.sym} 1800 300 0 0 {name=X0_13}
C {devices/lab_pin.sym} 1720 280 0 0 {name=l71 lab=wwl}
C {devices/lab_pin.sym} 1780 240 1 0 {name=l72 lab=wbl0}
C {devices/lab_pin.sym} 1720 320 0 0 {name=l73 lab=rwl}
C {devices/lab_pin.sym} 1820 240 1 0 {name=l74 lab=rbl0}
C {devices/lab_pin.sym} 1880 320 0 1 {name=l75 lab=vdd}
C {gc2t_85c_bit.sym} 2100 300 0 0 {name=X0_14}
C {devices/lab_pin.sym} 2020 280 0 0 {name=l76 lab=wwl}
C {devices/lab_pin.sym} 2080 240 1 0 {name=l77 lab=wbl0}
C {devices/lab_pin.sym} 2020 320 0 0 {name=l78 lab=rwl}
C {devices/lab_pin.sym} 2120 240 1 0 {name=l79 lab=rbl0}
C {devices/lab_pin.sym} 2180 320 0 1 {name=l80 lab=vdd}
C {gc2t_85c_bit.sym} 0 520 0 0 {name=X0_15}
C {devices/lab_pin.sym} -80 500 0 0 {name=l81 lab=wwl}
C {devices/lab_pin.sym} -20 460 1 0 {name=l82 lab=wbl0}
C {devices/lab_pin.sym} -80 540 0 0 {name=l83 lab=rwl}
C {devices/lab_pin.sym} 20 460 1 0 {name=l84 lab=rbl0}
C {devices/lab_pin.sym} 80 540 0 1 {name=l85 lab=vdd}
C {gc2t_85c_bit.sym} 300 520 0 0 {name=X1_1}
C {devices/lab_pin.sym} 220 500 0 0 {name=l86 lab=wwl}
C {devices/lab_pin.sym} 280 460 1 0 {name=l87 lab=wbl1}
C {devices/lab_pin.sym} 220 540 0 0 {name=l88 lab=rwl}
C {devices/lab_pin.sym} 320 460 1 0 {name=l89 lab=rbl1}
C {devices/lab_pin.sym} 380 540 0 1 {name=l90 lab=vdd}
C {gc2t_85c_bit.sym} 600 520 0 0 {name=X1_2}
C {devices/lab_pin.sym} 520 500 0 0 {name=l91 lab=wwl}
C {devices/lab_pin.sym} 580 460 1 0 {name=l92 lab=wbl1}
C {devices/lab_pin.sym} 520 540 0 0 {name=l93 lab=rwl}
C {devices/lab_pin.sym} 620 460 1 0 {name=l94 lab=rbl1}
C {devices/lab_pin.sym} 680 540 0 1 {name=l95 lab=vdd}
C {gc2t_85c_bit.sym} 900 520 0 0 {name=X1_3}
C {devices/lab_pin.sym} 820 500 0 0 {name=l96 lab=wwl}
C {devices/lab_pin.sym} 880 460 1 0 {name=l97 lab=wbl1}
C {devices/lab_pin.sym} 820 540 0 0 {name=l98 lab=rwl}
C {devices/lab_pin.sym} 920 460 1 0 {name=l99 lab=rbl1}
C {devices/lab_pin.sym} 980 540 0 1 {name=l100 lab=vdd}
C {gc2t_85c_bit.sym} 1200 520 0 0 {name=X1_4}
C {devices/lab_pin.sym} 1120 500 0 0 {name=l101 lab=wwl}
C {devices/lab_pin.sym} 1180 460 1 0 {name=l102 lab=wbl1}
C {devices/lab_pin.sym} 1120 540 0 0 {name=l103 lab=rwl}
C {devices/lab_pin.sym} 1220 460 1 0 {name=l104 lab=rbl1}
C {devices/lab_pin.sym} 1280 540 0 1 {name=l105 lab=vdd}
C {gc2t_85c_bit.sym} 1500 520 0 0 {name=X1_5}
C {devices/lab_pin.sym} 1420 500 0 0 {name=l106 lab=wwl}
C {devices/lab_pin.sym} 1480 460 1 0 {name=l107 lab=wbl1}
C {devices/lab_pin.sym} 1420 540 0 0 {name=l108 lab=rwl}
C {devices/lab_pin.sym} 1520 460 1 0 {name=l109 lab=rbl1}
C {devices/lab_pin.sym} 1580 540 0 1 {name=l110 lab=vdd}
C {gc2t_85c_bit.sym} 1800 520 0 0 {name=X1_6}
C {devices/lab_pin.sym} 1720 500 0 0 {name=l111 lab=wwl}
C {devices/lab_pin.sym} 1780 460 1 0 {name=l112 lab=wbl1}
C {devices/lab_pin.sym} 1720 540 0 0 {name=l113 lab=rwl}
C {devices/lab_pin.sym} 1820 460 1 0 {name=l114 lab=rbl1}
C {devices/lab_pin.sym} 1880 540 0 1 {name=l115 lab=vdd}
C {gc2t_85c_bit.sym} 2100 520 0 0 {name=X1_7}
C {devices/lab_pin.sym} 2020 500 0 0 {name=l116 lab=wwl}
C {devices/lab_pin.sym} 2080 460 1 0 {name=l117 lab=wbl1}
C {devices/lab_pin.sym} 2020 540 0 0 {name=l118 lab=rwl}
C {devices/lab_pin.sym} 2120 460 1 0 {name=l119 lab=rbl1}
C {devices/lab_pin.sym} 2180 540 0 1 {name=l120 lab=vdd}
C {gc2t_85c_bit.sym} 0 740 0 0 {name=X1_8}
C {devices/lab_pin.sym} -80 720 0 0 {name=l121 lab=wwl}
C {devices/lab_pin.sym} -20 680 1 0 {name=l122 lab=wbl1}
C {devices/lab_pin.sym} -80 760 0 0 {name=l123 lab=rwl}
C {devices/lab_pin.sym} 20 680 1 0 {name=l124 lab=rbl1}
C {devices/lab_pin.sym} 80 760 0 1 {name=l125 lab=vdd}
C {gc2t_85c_bit.sym} 300 740 0 0 {name=X1_9}
C {devices/lab_pin.sym} 220 720 0 0 {name=l126 lab=wwl}
C {devices/lab_pin.sym} 280 680 1 0 {name=l127 lab=wbl1}
C {devices/lab_pin.sym} 220 760 0 0 {name=l128 lab=rwl}
C {devices/lab_pin.sym} 320 680 1 0 {name=l129 lab=rbl1}
C {devices/lab_pin.sym} 380 760 0 1 {name=l130 lab=vdd}
C {gc2t_85c_bit.sym} 600 740 0 0 {name=X1_10}
C {devices/lab_pin.sym} 520 720 0 0 {name=l131 lab=wwl}
C {devices/lab_pin.sym} 580 680 1 0 {name=l132 lab=wbl1}
C {devices/lab_pin.sym} 520 760 0 0 {name=l133 lab=rwl}
C {devices/lab_pin.sym} 620 680 1 0 {name=l134 lab=rbl1}
C {devices/lab_pin.sym} 680 760 0 1 {name=l135 lab=vdd}
C {gc2t_85c_bit.sym} 900 740 0 0 {name=X1_11}
C {devices/lab_pin.sym} 820 720 0 0 {name=l136 lab=wwl}
C {devices/lab_pin.sym} 880 680 1 0 {name=l137 lab=wbl1}
C {devices/lab_pin.sym} 820 760 0 0 {name=l138 lab=rwl}
C {devices/lab_pin.sym} 920 680 1 0 {name=l139 lab=rbl1}
C {devices/lab_pin.sym} 980 760 0 1 {name=l140 lab=vdd}
C {gc2t_85c_bit.sym} 1200 740 0 0 {name=X1_12}
C {devices/lab_pin.sym} 1120 720 0 0 {name=l141 lab=wwl}
C {devices/lab_pin.sym} 1180 680 1 0 {name=l142 lab=wbl1}
C {devices/lab_pin.sym} 1120 760 0 0 {name=l143 lab=rwl}
C {devices/lab_pin.sym} 1220 680 1 0 {name=l144 lab=rbl1}
C {devices/lab_pin.sym} 1280 760 0 1 {name=l145 lab=vdd}
C {gc2t_85c_bit.sym} 1500 740 0 0 {name=X1_13}
C {devices/lab_pin.sym} 1420 720 0 0 {name=l146 lab=wwl}
C {devices/lab_pin.sym} 1480 680 1 0 {name=l147 lab=wbl1}
C {devices/lab_pin.sym} 1420 760 0 0 {name=l148 lab=rwl}
C {devices/lab_pin.sym} 1520 680 1 0 {name=l149 lab=rbl1}
C {devices/lab_pin.sym} 1580 760 0 1 {name=l150 lab=vdd}
C {gc2t_85c_bit.sym} 1800 740 0 0 {name=X1_14}
C {devices/lab_pin.sym} 1720 720 0 0 {name=l151 lab=wwl}
C {devices/lab_pin.sym} 1780 680 1 0 {name=l152 lab=wbl1}
C {devices/lab_pin.sym} 1720 760 0 0 {name=l153 lab=rwl}
C {devices/lab_pin.sym} 1820 680 1 0 {name=l154 lab=rbl1}
C {devices/lab_pin.sym} 1880 760 0 1 {name=l155 lab=vdd}
C {gc2t_85c_bit.sym} 2100 740 0 0 {name=X1_15}
C {devices/lab_pin.sym} 2020 720 0 0 {name=l156 lab=wwl}
C {devices/lab_pin.sym} 2080 680 1 0 {name=l157 lab=wbl1}
C {devices/lab_pin.sym} 2020 760 0 0 {name=l158 lab=rwl}
C {devices/lab_pin.sym} 2120 680 1 0 {name=l159 lab=rbl1}
C {devices/lab_pin.sym} 2180 760 0 1 {name=l160 lab=vdd}
C {devices/vsource.sym} 0 1060 0 0 {name=Vdd value="\{vdd\}"}
C {devices/lab_pin.sym} 0 1030 0 0 {name=l161 lab=vdd}
C {devices/lab_pin.sym} 0 1090 0 0 {name=l162 lab=0}
C {devices/vsource.sym} 0 1160 0 0 {name=Vwwl value="\{vdd\}"}
C {devices/lab_pin.sym} 0 1130 0 0 {name=l163 lab=wwl}
C {devices/lab_pin.sym} 0 1190 0 0 {name=l164 lab=0}
C {devices/vsource.sym} 0 1260 0 0 {name=Vrwl value="0"}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l165 lab=rwl}
C {devices/lab_pin.sym} 0 1290 0 0 {name=l166 lab=0}
C {devices/vsource.sym} 0 1360 0 0 {name=Vrbl0 value="0"}
C {devices/lab_pin.sym} 0 1330 0 0 {name=l167 lab=rbl0}
C {devices/lab_pin.sym} 0 1390 0 0 {name=l168 lab=0}
C {devices/vsource.sym} 0 1460 0 0 {name=Vrbl1 value="0"}
C {devices/lab_pin.sym} 0 1430 0 0 {name=l169 lab=rbl1}
C {devices/lab_pin.sym} 0 1490 0 0 {name=l170 lab=0}
C {devices/vsource.sym} 0 1560 0 0 {name=Vwbl0 value="\{vdd\}"}
C {devices/lab_pin.sym} 0 1530 0 0 {name=l171 lab=wbl0}
C {devices/lab_pin.sym} 0 1590 0 0 {name=l172 lab=0}
C {devices/vsource.sym} 0 1660 0 0 {name=Vwbl1 value="0"}
C {devices/lab_pin.sym} 0 1630 0 0 {name=l173 lab=wbl1}
C {devices/lab_pin.sym} 0 1690 0 0 {name=l174 lab=0}
C {devices/code_shown.sym} -1500 -340 0 0 {name=bench only_toplevel=false value="* Hold levels: WWL at VDD, RWL and RBL at 0 V, WBL at the opposite of the
* stored level. The SN of row 0 of each column is held by a source.
.lib CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/ngspice/models/cornerMOSlv.lib mos_CACE\{corner\}CACE\{mismatch\}
.lib CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/ngspice/models/cornerMOShv.lib mos_CACE\{corner\}CACE\{mismatch\}
.option seed=CACE\{seed\}
.temp CACE\{temperature\}
.param vdd=CACE\{vdd\}
.include CACE\{DUT_path\}
* SN held by a source; ngspice names the flattened node x0.sn, so a top-level source reaches it.
* A drawn net cannot, so these two lines stay here.
Vsn0 x0.sn 0 0
Vsn1 x1.sn 0 \{vdd\}
.control
op
let i_hold0_fa = abs(i(vsn0)) * 1e15
let i_hold1_fa = abs(i(vsn1)) * 1e15
let i_hold_fa = max(i_hold0_fa, i_hold1_fa)

* a source on a node that no device touches draws exactly nothing
if i_hold0_fa = 0 or i_hold1_fa = 0
  echo \\\"error: no current into x0.sn or x1.sn: the cell has no storage node named sn\\\"
  quit 1
end
print i_hold0_fa i_hold1_fa i_hold_fa

* results for CACE, in SI units and then as printed
let i_hold0 = i_hold0_fa * 1e-15
let i_hold1 = i_hold1_fa * 1e-15
let i_hold = i_hold_fa * 1e-15

* A figure whose measure failed is no vector, and echo would leave its column out
* and shift the others, so the run stops without results.
let measured = 0
let measured = measured + (i_hold0 gt -1e30)
let measured = measured + (i_hold1 gt -1e30)
let measured = measured + (i_hold gt -1e30)
if measured < 3
  echo \\\"error: 3 figures expected, $&measured measured\\\"
  quit 1
end
echo $&i_hold0 $&i_hold1 $&i_hold $&i_hold0_fa $&i_hold1_fa $&i_hold_fa > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc"}
