v {xschem version=3.4.7 file_version=1.2 * gc2t_85c_bit_retention_read CACE form: written by siret/benches.tcl from sizes/gc2t_85c.tcl and targets/gc2t_85c.target; do not edit}
G {}
K {}
V {}
S {}
E {}
T {gc2t_85c_bit retention on two 16-cell columns, a stored 1 and a stored 0} 0 -340 0 0 0.5 0.5 {}
T {Column a is written 1 and column b 0 in every row. During the hold each WBL
moves to the opposite level. Row 0 of both is read at the end of the hold,
and the RBL pre-discharge is released 0.2 ns before RWL. thold is set by
the search in the control block.} 0 -280 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 120 0 0 {name=Mprea
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 0 120 80 120 {lab=pre}
C {devices/lab_pin.sym} 0 120 0 0 {name=Mprea_g lab=pre}
N 120 20 120 90 {lab=rbla}
C {devices/lab_pin.sym} 120 20 0 1 {name=Mprea_s lab=rbla}
N 120 120 180 120 {lab=0}
C {devices/lab_pin.sym} 180 120 0 1 {name=Mprea_b lab=0}
N 120 150 120 220 {lab=0}
C {devices/lab_pin.sym} 120 220 2 0 {name=Mprea_d lab=0}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 120 0 0 {name=Mpreb
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 260 120 340 120 {lab=pre}
C {devices/lab_pin.sym} 260 120 0 0 {name=Mpreb_g lab=pre}
N 380 20 380 90 {lab=rblb}
C {devices/lab_pin.sym} 380 20 0 1 {name=Mpreb_s lab=rblb}
N 380 120 440 120 {lab=0}
C {devices/lab_pin.sym} 440 120 0 1 {name=Mpreb_b lab=0}
N 380 150 380 220 {lab=0}
C {devices/lab_pin.sym} 380 220 2 0 {name=Mpreb_d lab=0}
C {gc2t_85c_bit.sym} 0 420 0 0 {name=Xa0}
C {devices/lab_pin.sym} -80 400 0 0 {name=l1 lab=wwl}
C {devices/lab_pin.sym} -20 360 1 0 {name=l2 lab=wbla}
C {devices/lab_pin.sym} -80 440 0 0 {name=l3 lab=rwl}
C {devices/lab_pin.sym} 20 360 1 0 {name=l4 lab=rbla}
C {devices/lab_pin.sym} 80 440 0 1 {name=l5 lab=vdd}
C {gc2t_85c_bit.sym} 300 420 0 0 {name=Xb0}
C {devices/lab_pin.sym} 220 400 0 0 {name=l6 lab=wwl}
C {devices/lab_pin.sym} 280 360 1 0 {name=l7 lab=wblb}
C {devices/lab_pin.sym} 220 440 0 0 {name=l8 lab=rwl}
C {devices/lab_pin.sym} 320 360 1 0 {name=l9 lab=rblb}
C {devices/lab_pin.sym} 380 440 0 1 {name=l10 lab=vdd}
C {gc2t_85c_bit.sym} 600 420 0 0 {name=Xa1}
C {devices/lab_pin.sym} 520 400 0 0 {name=l11 lab=wwl}
C {devices/lab_pin.sym} 580 360 1 0 {name=l12 lab=wbla}
C {devices/lab_pin.sym} 520 440 0 0 {name=l13 lab=rwlo}
C {devices/lab_pin.sym} 620 360 1 0 {name=l14 lab=rbla}
C {devices/lab_pin.sym} 680 440 0 1 {name=l15 lab=vdd}
C {gc2t_85c_bit.sym} 900 420 0 0 {name=Xa2}
C {devices/lab_pin.sym} 820 400 0 0 {name=l16 lab=wwl}
C {devices/lab_pin.sym} 880 360 1 0 {name=l17 lab=wbla}
C {devices/lab_pin.sym} 820 440 0 0 {name=l18 lab=rwlo}
C {devices/lab_pin.sym} 920 360 1 0 {name=l19 lab=rbla}
C {devices/lab_pin.sym} 980 440 0 1 {name=l20 lab=vdd}
C {gc2t_85c_bit.sym} 1200 420 0 0 {name=Xa3}
C {devices/lab_pin.sym} 1120 400 0 0 {name=l21 lab=wwl}
C {devices/lab_pin.sym} 1180 360 1 0 {name=l22 lab=wbla}
C {devices/lab_pin.sym} 1120 440 0 0 {name=l23 lab=rwlo}
C {devices/lab_pin.sym} 1220 360 1 0 {name=l24 lab=rbla}
C {devices/lab_pin.sym} 1280 440 0 1 {name=l25 lab=vdd}
C {gc2t_85c_bit.sym} 1500 420 0 0 {name=Xa4}
C {devices/lab_pin.sym} 1420 400 0 0 {name=l26 lab=wwl}
C {devices/lab_pin.sym} 1480 360 1 0 {name=l27 lab=wbla}
C {devices/lab_pin.sym} 1420 440 0 0 {name=l28 lab=rwlo}
C {devices/lab_pin.sym} 1520 360 1 0 {name=l29 lab=rbla}
C {devices/lab_pin.sym} 1580 440 0 1 {name=l30 lab=vdd}
C {gc2t_85c_bit.sym} 1800 420 0 0 {name=Xa5}
C {devices/lab_pin.sym} 1720 400 0 0 {name=l31 lab=wwl}
C {devices/lab_pin.sym} 1780 360 1 0 {name=l32 lab=wbla}
C {devices/lab_pin.sym} 1720 440 0 0 {name=l33 lab=rwlo}
C {devices/lab_pin.sym} 1820 360 1 0 {name=l34 lab=rbla}
C {devices/lab_pin.sym} 1880 440 0 1 {name=l35 lab=vdd}
C {gc2t_85c_bit.sym} 2100 420 0 0 {name=Xa6}
C {devices/lab_pin.sym} 2020 400 0 0 {name=l36 lab=wwl}
C {devices/lab_pin.sym} 2080 360 1 0 {name=l37 lab=wbla}
C {devices/lab_pin.sym} 2020 440 0 0 {name=l38 lab=rwlo}
C {devices/lab_pin.sym} 2120 360 1 0 {name=l39 lab=rbla}
C {devices/lab_pin.sym} 2180 440 0 1 {name=l40 lab=vdd}
C {gc2t_85c_bit.sym} 0 640 0 0 {name=Xa7}
C {devices/lab_pin.sym} -80 620 0 0 {name=l41 lab=wwl}
C {devices/lab_pin.sym} -20 580 1 0 {name=l42 lab=wbla}
C {devices/lab_pin.sym} -80 660 0 0 {name=l43 lab=rwlo}
C {devices/lab_pin.sym} 20 580 1 0 {name=l44 lab=rbla}
C {devices/lab_pin.sym} 80 660 0 1 {name=l45 lab=vdd}
C {gc2t_85c_bit.sym} 300 640 0 0 {name=Xa8}
C {devices/lab_pin.sym} 220 620 0 0 {name=l46 lab=wwl}
C {devices/lab_pin.sym} 280 580 1 0 {name=l47 lab=wbla}
C {devices/lab_pin.sym} 220 660 0 0 {name=l48 lab=rwlo}
C {devices/lab_pin.sym} 320 580 1 0 {name=l49 lab=rbla}
C {devices/lab_pin.sym} 380 660 0 1 {name=l50 lab=vdd}
C {gc2t_85c_bit.sym} 600 640 0 0 {name=Xa9}
C {devices/lab_pin.sym} 520 620 0 0 {name=l51 lab=wwl}
C {devices/lab_pin.sym} 580 580 1 0 {name=l52 lab=wbla}
C {devices/lab_pin.sym} 520 660 0 0 {name=l53 lab=rwlo}
C {devices/lab_pin.sym} 620 580 1 0 {name=l54 lab=rbla}
C {devices/lab_pin.sym} 680 660 0 1 {name=l55 lab=vdd}
C {gc2t_85c_bit.sym} 900 640 0 0 {name=Xa10}
C {devices/lab_pin.sym} 820 620 0 0 {name=l56 lab=wwl}
C {devices/lab_pin.sym} 880 580 1 0 {name=l57 lab=wbla}
C {devices/lab_pin.sym} 820 660 0 0 {name=l58 lab=rwlo}
C {devices/lab_pin.sym} 920 580 1 0 {name=l59 lab=rbla}
C {devices/lab_pin.sym} 980 660 0 1 {name=l60 lab=vdd}
C {gc2t_85c_bit.sym} 1200 640 0 0 {name=Xa11}
C {devices/lab_pin.sym} 1120 620 0 0 {name=l61 lab=wwl}
C {devices/lab_pin.sym} 1180 580 1 0 {name=l62 lab=wbla}
C {devices/lab_pin.sym} 1120 660 0 0 {name=l63 lab=rwlo}
C {devices/lab_pin.sym} 1220 580 1 0 {name=l64 lab=rbla}
C {devices/lab_pin.sym} 1280 660 0 1 {name=l65 lab=vdd}
C {gc2t_85c_bit.sym} 1500 640 0 0 {name=Xa12}
C {devices/lab_pin.sym} 1420 620 0 0 {name=l66 lab=wwl}
C {devices/lab_pin.sym} 1480 580 1 0 {name=l67 lab=wbla}
C {devices/lab_pin.sym} 1420 660 0 0 {name=l68 lab=rwlo}
C {devices/lab_pin.sym} 1520 580 1 0 {name=l69 lab=rbla}
C {devices/lab_pin.sym} 1580 660 0 1 {name=l70 lab=vdd}
C {gc2t_85c_bit.sym} 1800 640 0 0 {name=Xa13}
C {devices/lab_pin.sym} 1720 620 0 0 {name=l71 lab=wwl}
C {devices/lab_pin.sym} 1780 580 1 0 {name=l72 lab=wbla}
C {devices/lab_pin.sym} 1720 660 0 0 {name=l73 lab=rwlo}
C {devices/lab_pin.sym} 1820 580 1 0 {name=l74 lab=rbla}
C {devices/lab_pin.sym} 1880 660 0 1 {name=l75 lab=vdd}
C {gc2t_85c_bit.sym} 2100 640 0 0 {name=Xa14}
C {devices/lab_pin.sym} 2020 620 0 0 {name=l76 lab=wwl}
C {devices/lab_pin.sym} 2080 580 1 0 {name=l77 lab=wbla}
C {devices/lab_pin.sym} 2020 660 0 0 {name=l78 lab=rwlo}
C {devices/lab_pin.sym} 2120 580 1 0 {name=l79 lab=rbla}
C {devices/lab_pin.sym} 2180 660 0 1 {name=l80 lab=vdd}
C {gc2t_85c_bit.sym} 0 860 0 0 {name=Xa15}
C {devices/lab_pin.sym} -80 840 0 0 {name=l81 lab=wwl}
C {devices/lab_pin.sym} -20 800 1 0 {name=l82 lab=wbla}
C {devices/lab_pin.sym} -80 880 0 0 {name=l83 lab=rwlo}
C {devices/lab_pin.sym} 20 800 1 0 {name=l84 lab=rbla}
C {devices/lab_pin.sym} 80 880 0 1 {name=l85 lab=vdd}
C {gc2t_85c_bit.sym} 300 860 0 0 {name=Xb1}
C {devices/lab_pin.sym} 220 840 0 0 {name=l86 lab=wwl}
C {devices/lab_pin.sym} 280 800 1 0 {name=l87 lab=wblb}
C {devices/lab_pin.sym} 220 880 0 0 {name=l88 lab=rwlo}
C {devices/lab_pin.sym} 320 800 1 0 {name=l89 lab=rblb}
C {devices/lab_pin.sym} 380 880 0 1 {name=l90 lab=vdd}
C {gc2t_85c_bit.sym} 600 860 0 0 {name=Xb2}
C {devices/lab_pin.sym} 520 840 0 0 {name=l91 lab=wwl}
C {devices/lab_pin.sym} 580 800 1 0 {name=l92 lab=wblb}
C {devices/lab_pin.sym} 520 880 0 0 {name=l93 lab=rwlo}
C {devices/lab_pin.sym} 620 800 1 0 {name=l94 lab=rblb}
C {devices/lab_pin.sym} 680 880 0 1 {name=l95 lab=vdd}
C {gc2t_85c_bit.sym} 900 860 0 0 {name=Xb3}
C {devices/lab_pin.sym} 820 840 0 0 {name=l96 lab=wwl}
C {devices/lab_pin.sym} 880 800 1 0 {name=l97 lab=wblb}
C {devices/lab_pin.sym} 820 880 0 0 {name=l98 lab=rwlo}
C {devices/lab_pin.sym} 920 800 1 0 {name=l99 lab=rblb}
C {devices/lab_pin.sym} 980 880 0 1 {name=l100 lab=vdd}
C {gc2t_85c_bit.sym} 1200 860 0 0 {name=Xb4}
C {devices/lab_pin.sym} 1120 840 0 0 {name=l101 lab=wwl}
C {devices/lab_pin.sym} 1180 800 1 0 {name=l102 lab=wblb}
C {devices/lab_pin.sym} 1120 880 0 0 {name=l103 lab=rwlo}
C {devices/lab_pin.sym} 1220 800 1 0 {name=l104 lab=rblb}
C {devices/lab_pin.sym} 1280 880 0 1 {name=l105 lab=vdd}
C {gc2t_85c_bit.sym} 1500 860 0 0 {name=Xb5}
C {devices/lab_pin.sym} 1420 840 0 0 {name=l106 lab=wwl}
C {devices/lab_pin.sym} 1480 800 1 0 {name=l107 lab=wblb}
C {devices/lab_pin.sym} 1420 880 0 0 {name=l108 lab=rwlo}
C {devices/lab_pin.sym} 1520 800 1 0 {name=l109 lab=rblb}
C {devices/lab_pin.sym} 1580 880 0 1 {name=l110 lab=vdd}
C {gc2t_85c_bit.sym} 1800 860 0 0 {name=Xb6}
C {devices/lab_pin.sym} 1720 840 0 0 {name=l111 lab=wwl}
C {devices/lab_pin.sym} 1780 800 1 0 {name=l112 lab=wblb}
C {devices/lab_pin.sym} 1720 880 0 0 {name=l113 lab=rwlo}
C {devices/lab_pin.sym} 1820 800 1 0 {name=l114 lab=rblb}
C {devices/lab_pin.sym} 1880 880 0 1 {name=l115 lab=vdd}
C {gc2t_85c_bit.sym} 2100 860 0 0 {name=Xb7}
C {devices/lab_pin.sym} 2020 840 0 0 {name=l116 lab=wwl}
C {devices/lab_pin.sym} 2080 800 1 0 {name=l117 lab=wblb}
C {devices/lab_pin.sym} 2020 880 0 0 {name=l118 lab=rwlo}
C {devices/lab_pin.sym} 2120 800 1 0 {name=l119 lab=rblb}
C {devices/lab_pin.sym} 2180 880 0 1 {name=l120 lab=vdd}
C {gc2t_85c_bit.sym} 0 1080 0 0 {name=Xb8}
C {devices/lab_pin.sym} -80 1060 0 0 {name=l121 lab=wwl}
C {devices/lab_pin.sym} -20 1020 1 0 {name=l122 lab=wblb}
C {devices/lab_pin.sym} -80 1100 0 0 {name=l123 lab=rwlo}
C {devices/lab_pin.sym} 20 1020 1 0 {name=l124 lab=rblb}
C {devices/lab_pin.sym} 80 1100 0 1 {name=l125 lab=vdd}
C {gc2t_85c_bit.sym} 300 1080 0 0 {name=Xb9}
C {devices/lab_pin.sym} 220 1060 0 0 {name=l126 lab=wwl}
C {devices/lab_pin.sym} 280 1020 1 0 {name=l127 lab=wblb}
C {devices/lab_pin.sym} 220 1100 0 0 {name=l128 lab=rwlo}
C {devices/lab_pin.sym} 320 1020 1 0 {name=l129 lab=rblb}
C {devices/lab_pin.sym} 380 1100 0 1 {name=l130 lab=vdd}
C {gc2t_85c_bit.sym} 600 1080 0 0 {name=Xb10}
C {devices/lab_pin.sym} 520 1060 0 0 {name=l131 lab=wwl}
C {devices/lab_pin.sym} 580 1020 1 0 {name=l132 lab=wblb}
C {devices/lab_pin.sym} 520 1100 0 0 {name=l133 lab=rwlo}
C {devices/lab_pin.sym} 620 1020 1 0 {name=l134 lab=rblb}
C {devices/lab_pin.sym} 680 1100 0 1 {name=l135 lab=vdd}
C {gc2t_85c_bit.sym} 900 1080 0 0 {name=Xb11}
C {devices/lab_pin.sym} 820 1060 0 0 {name=l136 lab=wwl}
C {devices/lab_pin.sym} 880 1020 1 0 {name=l137 lab=wblb}
C {devices/lab_pin.sym} 820 1100 0 0 {name=l138 lab=rwlo}
C {devices/lab_pin.sym} 920 1020 1 0 {name=l139 lab=rblb}
C {devices/lab_pin.sym} 980 1100 0 1 {name=l140 lab=vdd}
C {gc2t_85c_bit.sym} 1200 1080 0 0 {name=Xb12}
C {devices/lab_pin.sym} 1120 1060 0 0 {name=l141 lab=wwl}
C {devices/lab_pin.sym} 1180 1020 1 0 {name=l142 lab=wblb}
C {devices/lab_pin.sym} 1120 1100 0 0 {name=l143 lab=rwlo}
C {devices/lab_pin.sym} 1220 1020 1 0 {name=l144 lab=rblb}
C {devices/lab_pin.sym} 1280 1100 0 1 {name=l145 lab=vdd}
C {gc2t_85c_bit.sym} 1500 1080 0 0 {name=Xb13}
C {devices/lab_pin.sym} 1420 1060 0 0 {name=l146 lab=wwl}
C {devices/lab_pin.sym} 1480 1020 1 0 {name=l147 lab=wblb}
C {devices/lab_pin.sym} 1420 1100 0 0 {name=l148 lab=rwlo}
C {devices/lab_pin.sym} 1520 1020 1 0 {name=l149 lab=rblb}
C {devices/lab_pin.sym} 1580 1100 0 1 {name=l150 lab=vdd}
C {gc2t_85c_bit.sym} 1800 1080 0 0 {name=Xb14}
C {devices/lab_pin.sym} 1720 1060 0 0 {name=l151 lab=wwl}
C {devices/lab_pin.sym} 1780 1020 1 0 {name=l152 lab=wblb}
C {devices/lab_pin.sym} 1720 1100 0 0 {name=l153 lab=rwlo}
C {devices/lab_pin.sym} 1820 1020 1 0 {name=l154 lab=rblb}
C {devices/lab_pin.sym} 1880 1100 0 1 {name=l155 lab=vdd}
C {gc2t_85c_bit.sym} 2100 1080 0 0 {name=Xb15}
C {devices/lab_pin.sym} 2020 1060 0 0 {name=l156 lab=wwl}
C {devices/lab_pin.sym} 2080 1020 1 0 {name=l157 lab=wblb}
C {devices/lab_pin.sym} 2020 1100 0 0 {name=l158 lab=rwlo}
C {devices/lab_pin.sym} 2120 1020 1 0 {name=l159 lab=rblb}
C {devices/lab_pin.sym} 2180 1100 0 1 {name=l160 lab=vdd}
C {devices/vsource.sym} 0 1400 0 0 {name=Vdd value="\{vdd\}"}
C {devices/lab_pin.sym} 0 1370 0 0 {name=l161 lab=vdd}
C {devices/lab_pin.sym} 0 1430 0 0 {name=l162 lab=0}
C {devices/vsource.sym} 0 1500 0 0 {name=Vwwl value="pwl(0 \{vdd\} 1n \{vdd\} 1.25n \{vwwl\} 5n \{vwwl\} 6.25n \{vdd\})"}
C {devices/lab_pin.sym} 0 1470 0 0 {name=l163 lab=wwl}
C {devices/lab_pin.sym} 0 1530 0 0 {name=l164 lab=0}
C {devices/vsource.sym} 0 1600 0 0 {name=Vwbla value="pwl(0 \{vdd\} 7n \{vdd\} 7.1n 0)"}
C {devices/lab_pin.sym} 0 1570 0 0 {name=l165 lab=wbla}
C {devices/lab_pin.sym} 0 1630 0 0 {name=l166 lab=0}
C {devices/vsource.sym} 0 1700 0 0 {name=Vwblb value="pwl(0 0 7n 0 7.1n \{vdd\})"}
C {devices/lab_pin.sym} 0 1670 0 0 {name=l167 lab=wblb}
C {devices/lab_pin.sym} 0 1730 0 0 {name=l168 lab=0}
C {devices/vsource.sym} 0 1800 0 0 {name=Vpre value="pwl(0 \{vdd\} \{tread - 0.2n\} \{vdd\} \{tread - 0.1n\} 0)"}
C {devices/lab_pin.sym} 0 1770 0 0 {name=l169 lab=pre}
C {devices/lab_pin.sym} 0 1830 0 0 {name=l170 lab=0}
C {devices/vsource.sym} 0 1900 0 0 {name=Vrwl value="pwl(0 0 \{tread\} 0 \{tread + 0.25n\} \{vdd\})"}
C {devices/lab_pin.sym} 0 1870 0 0 {name=l171 lab=rwl}
C {devices/lab_pin.sym} 0 1930 0 0 {name=l172 lab=0}
C {devices/vsource.sym} 0 2000 0 0 {name=Vrwlo value="0"}
C {devices/lab_pin.sym} 0 1970 0 0 {name=l173 lab=rwlo}
C {devices/lab_pin.sym} 0 2030 0 0 {name=l174 lab=0}
C {devices/vsource.sym} 0 2100 0 0 {name=Vsense value="pwl(0 0 \{tsense\} 0 \{tsense + 1n\} 1)"}
C {devices/lab_pin.sym} 0 2070 0 0 {name=l175 lab=sense}
C {devices/lab_pin.sym} 0 2130 0 0 {name=l176 lab=0}
C {devices/code_shown.sym} -1500 -340 0 0 {name=bench only_toplevel=false value="* Column a is written 1 and column b 0 in every row. During the hold each WBL
* moves to the opposite level. Row 0 of both is read at the end of the hold,
* and the RBL pre-discharge is released 0.2 ns before RWL. thold is set by
* the search in the control block.
.lib CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/ngspice/models/cornerMOSlv.lib mos_CACE\{corner\}CACE\{mismatch\}
.lib CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/ngspice/models/cornerMOShv.lib mos_CACE\{corner\}CACE\{mismatch\}
.option seed=CACE\{seed\}
.temp CACE\{temperature\}
.param vdd=CACE\{vdd\}
.include CACE\{DUT_path\}
.param vwwl=-1.2 thold=1e-7
.param tread=\{6.25n + thold\}
.param tsense=\{tread + 5.125n\}
.csparam vsup=\{vdd\}
.control
alterparam thold = 10e-9
reset
tran 10p 31.375n 0 20p

* waves for CACE, one time column
set wr_singlescale
let time_ns = time * 1e9
let rwl = v(rwl)
let rbl1 = v(rbla)
let rbl0 = v(rblb)
wrdata CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data time_ns rwl rbl1 rbl0
.endc"}
