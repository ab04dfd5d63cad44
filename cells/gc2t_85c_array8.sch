v {xschem version=3.4.7 file_version=1.2 * gc2t_85c_array8: written by siret/xschem.tcl from sizes/gc2t_85c.tcl; do not edit}
G {}
K {}
V {}
S {}
E {}
T {gc2t_85c_array8: 8 rows by 8 columns of gc2t_85c_bit} -760 -420 0 0 0.5 0.5 {}
C {devices/iopin.sym} -760 -300 0 0 {name=p1 lab=WWL0}
C {devices/iopin.sym} -760 -270 0 0 {name=p2 lab=WWL1}
C {devices/iopin.sym} -760 -240 0 0 {name=p3 lab=WWL2}
C {devices/iopin.sym} -760 -210 0 0 {name=p4 lab=WWL3}
C {devices/iopin.sym} -760 -180 0 0 {name=p5 lab=WWL4}
C {devices/iopin.sym} -760 -150 0 0 {name=p6 lab=WWL5}
C {devices/iopin.sym} -760 -120 0 0 {name=p7 lab=WWL6}
C {devices/iopin.sym} -760 -90 0 0 {name=p8 lab=WWL7}
C {devices/iopin.sym} -650 -300 0 0 {name=p9 lab=RWL0}
C {devices/iopin.sym} -650 -270 0 0 {name=p10 lab=RWL1}
C {devices/iopin.sym} -650 -240 0 0 {name=p11 lab=RWL2}
C {devices/iopin.sym} -650 -210 0 0 {name=p12 lab=RWL3}
C {devices/iopin.sym} -650 -180 0 0 {name=p13 lab=RWL4}
C {devices/iopin.sym} -650 -150 0 0 {name=p14 lab=RWL5}
C {devices/iopin.sym} -650 -120 0 0 {name=p15 lab=RWL6}
C {devices/iopin.sym} -650 -90 0 0 {name=p16 lab=RWL7}
C {devices/iopin.sym} -540 -300 0 0 {name=p17 lab=WBL0}
C {devices/iopin.sym} -540 -270 0 0 {name=p18 lab=WBL1}
C {devices/iopin.sym} -540 -240 0 0 {name=p19 lab=WBL2}
C {devices/iopin.sym} -540 -210 0 0 {name=p20 lab=WBL3}
C {devices/iopin.sym} -540 -180 0 0 {name=p21 lab=WBL4}
C {devices/iopin.sym} -540 -150 0 0 {name=p22 lab=WBL5}
C {devices/iopin.sym} -540 -120 0 0 {name=p23 lab=WBL6}
C {devices/iopin.sym} -540 -90 0 0 {name=p24 lab=WBL7}
C {devices/iopin.sym} -430 -300 0 0 {name=p25 lab=RBL0}
C {devices/iopin.sym} -430 -270 0 0 {name=p26 lab=RBL1}
C {devices/iopin.sym} -430 -240 0 0 {name=p27 lab=RBL2}
C {devices/iopin.sym} -430 -210 0 0 {name=p28 lab=RBL3}
C {devices/iopin.sym} -430 -180 0 0 {name=p29 lab=RBL4}
C {devices/iopin.sym} -430 -150 0 0 {name=p30 lab=RBL5}
C {devices/iopin.sym} -430 -120 0 0 {name=p31 lab=RBL6}
C {devices/iopin.sym} -430 -90 0 0 {name=p32 lab=RBL7}
C {devices/iopin.sym} -760 -20 0 0 {name=p33 lab=VDD}
C {gc2t_85c_bit.sym} 0 -240 0 0 {name=Xr0c0}
C {devices/lab_pin.sym} -80 -260 0 0 {name=l1 lab=WWL0}
C {devices/lab_pin.sym} -20 -300 1 0 {name=l2 lab=WBL0}
C {devices/lab_pin.sym} -80 -220 0 0 {name=l3 lab=RWL0}
C {devices/lab_pin.sym} 20 -300 1 0 {name=l4 lab=RBL0}
C {devices/lab_pin.sym} 80 -220 0 1 {name=l5 lab=VDD}
C {gc2t_85c_bit.sym} 320 -240 0 0 {name=Xr0c1}
C {devices/lab_pin.sym} 240 -260 0 0 {name=l6 lab=WWL0}
C {devices/lab_pin.sym} 300 -300 1 0 {name=l7 lab=WBL1}
C {devices/lab_pin.sym} 240 -220 0 0 {name=l8 lab=RWL0}
C {devices/lab_pin.sym} 340 -300 1 0 {name=l9 lab=RBL1}
C {devices/lab_pin.sym} 400 -220 0 1 {name=l10 lab=VDD}
C {gc2t_85c_bit.sym} 640 -240 0 0 {name=Xr0c2}
C {devices/lab_pin.sym} 560 -260 0 0 {name=l11 lab=WWL0}
C {devices/lab_pin.sym} 620 -300 1 0 {name=l12 lab=WBL2}
C {devices/lab_pin.sym} 560 -220 0 0 {name=l13 lab=RWL0}
C {devices/lab_pin.sym} 660 -300 1 0 {name=l14 lab=RBL2}
C {devices/lab_pin.sym} 720 -220 0 1 {name=l15 lab=VDD}
C {gc2t_85c_bit.sym} 960 -240 0 0 {name=Xr0c3}
C {devices/lab_pin.sym} 880 -260 0 0 {name=l16 lab=WWL0}
C {devices/lab_pin.sym} 940 -300 1 0 {name=l17 lab=WBL3}
C {devices/lab_pin.sym} 880 -220 0 0 {name=l18 lab=RWL0}
C {devices/lab_pin.sym} 980 -300 1 0 {name=l19 lab=RBL3}
C {devices/lab_pin.sym} 1040 -220 0 1 {name=l20 lab=VDD}
C {gc2t_85c_bit.sym} 1280 -240 0 0 {name=Xr0c4}
C {devices/lab_pin.sym} 1200 -260 0 0 {name=l21 lab=WWL0}
C {devices/lab_pin.sym} 1260 -300 1 0 {name=l22 lab=WBL4}
C {devices/lab_pin.sym} 1200 -220 0 0 {name=l23 lab=RWL0}
C {devices/lab_pin.sym} 1300 -300 1 0 {name=l24 lab=RBL4}
C {devices/lab_pin.sym} 1360 -220 0 1 {name=l25 lab=VDD}
C {gc2t_85c_bit.sym} 1600 -240 0 0 {name=Xr0c5}
C {devices/lab_pin.sym} 1520 -260 0 0 {name=l26 lab=WWL0}
C {devices/lab_pin.sym} 1580 -300 1 0 {name=l27 lab=WBL5}
C {devices/lab_pin.sym} 1520 -220 0 0 {name=l28 lab=RWL0}
C {devices/lab_pin.sym} 1620 -300 1 0 {name=l29 lab=RBL5}
C {devices/lab_pin.sym} 1680 -220 0 1 {name=l30 lab=VDD}
C {gc2t_85c_bit.sym} 1920 -240 0 0 {name=Xr0c6}
C {devices/lab_pin.sym} 1840 -260 0 0 {name=l31 lab=WWL0}
C {devices/lab_pin.sym} 1900 -300 1 0 {name=l32 lab=WBL6}
C {devices/lab_pin.sym} 1840 -220 0 0 {name=l33 lab=RWL0}
C {devices/lab_pin.sym} 1940 -300 1 0 {name=l34 lab=RBL6}
C {devices/lab_pin.sym} 2000 -220 0 1 {name=l35 lab=VDD}
C {gc2t_85c_bit.sym} 2240 -240 0 0 {name=Xr0c7}
C {devices/lab_pin.sym} 2160 -260 0 0 {name=l36 lab=WWL0}
C {devices/lab_pin.sym} 2220 -300 1 0 {name=l37 lab=WBL7}
C {devices/lab_pin.sym} 2160 -220 0 0 {name=l38 lab=RWL0}
C {devices/lab_pin.sym} 2260 -300 1 0 {name=l39 lab=RBL7}
C {devices/lab_pin.sym} 2320 -220 0 1 {name=l40 lab=VDD}
C {gc2t_85c_bit.sym} 0 -20 0 0 {name=Xr1c0}
C {devices/lab_pin.sym} -80 -40 0 0 {name=l41 lab=WWL1}
C {devices/lab_pin.sym} -20 -80 1 0 {name=l42 lab=WBL0}
C {devices/lab_pin.sym} -80 0 0 0 {name=l43 lab=RWL1}
C {devices/lab_pin.sym} 20 -80 1 0 {name=l44 lab=RBL0}
C {devices/lab_pin.sym} 80 0 0 1 {name=l45 lab=VDD}
C {gc2t_85c_bit.sym} 320 -20 0 0 {name=Xr1c1}
C {devices/lab_pin.sym} 240 -40 0 0 {name=l46 lab=WWL1}
C {devices/lab_pin.sym} 300 -80 1 0 {name=l47 lab=WBL1}
C {devices/lab_pin.sym} 240 0 0 0 {name=l48 lab=RWL1}
C {devices/lab_pin.sym} 340 -80 1 0 {name=l49 lab=RBL1}
C {devices/lab_pin.sym} 400 0 0 1 {name=l50 lab=VDD}
C {gc2t_85c_bit.sym} 640 -20 0 0 {name=Xr1c2}
C {devices/lab_pin.sym} 560 -40 0 0 {name=l51 lab=WWL1}
C {devices/lab_pin.sym} 620 -80 1 0 {name=l52 lab=WBL2}
C {devices/lab_pin.sym} 560 0 0 0 {name=l53 lab=RWL1}
C {devices/lab_pin.sym} 660 -80 1 0 {name=l54 lab=RBL2}
C {devices/lab_pin.sym} 720 0 0 1 {name=l55 lab=VDD}
C {gc2t_85c_bit.sym} 960 -20 0 0 {name=Xr1c3}
C {devices/lab_pin.sym} 880 -40 0 0 {name=l56 lab=WWL1}
C {devices/lab_pin.sym} 940 -80 1 0 {name=l57 lab=WBL3}
C {devices/lab_pin.sym} 880 0 0 0 {name=l58 lab=RWL1}
C {devices/lab_pin.sym} 980 -80 1 0 {name=l59 lab=RBL3}
C {devices/lab_pin.sym} 1040 0 0 1 {name=l60 lab=VDD}
C {gc2t_85c_bit.sym} 1280 -20 0 0 {name=Xr1c4}
C {devices/lab_pin.sym} 1200 -40 0 0 {name=l61 lab=WWL1}
C {devices/lab_pin.sym} 1260 -80 1 0 {name=l62 lab=WBL4}
C {devices/lab_pin.sym} 1200 0 0 0 {name=l63 lab=RWL1}
C {devices/lab_pin.sym} 1300 -80 1 0 {name=l64 lab=RBL4}
C {devices/lab_pin.sym} 1360 0 0 1 {name=l65 lab=VDD}
C {gc2t_85c_bit.sym} 1600 -20 0 0 {name=Xr1c5}
C {devices/lab_pin.sym} 1520 -40 0 0 {name=l66 lab=WWL1}
C {devices/lab_pin.sym} 1580 -80 1 0 {name=l67 lab=WBL5}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l68 lab=RWL1}
C {devices/lab_pin.sym} 1620 -80 1 0 {name=l69 lab=RBL5}
C {devices/lab_pin.sym} 1680 0 0 1 {name=l70 lab=VDD}
C {gc2t_85c_bit.sym} 1920 -20 0 0 {name=Xr1c6}
C {devices/lab_pin.sym} 1840 -40 0 0 {name=l71 lab=WWL1}
C {devices/lab_pin.sym} 1900 -80 1 0 {name=l72 lab=WBL6}
C {devices/lab_pin.sym} 1840 0 0 0 {name=l73 lab=RWL1}
C {devices/lab_pin.sym} 1940 -80 1 0 {name=l74 lab=RBL6}
C {devices/lab_pin.sym} 2000 0 0 1 {name=l75 lab=VDD}
C {gc2t_85c_bit.sym} 2240 -20 0 0 {name=Xr1c7}
C {devices/lab_pin.sym} 2160 -40 0 0 {name=l76 lab=WWL1}
C {devices/lab_pin.sym} 2220 -80 1 0 {name=l77 lab=WBL7}
C {devices/lab_pin.sym} 2160 0 0 0 {name=l78 lab=RWL1}
C {devices/lab_pin.sym} 2260 -80 1 0 {name=l79 lab=RBL7}
C {devices/lab_pin.sym} 2320 0 0 1 {name=l80 lab=VDD}
C {gc2t_85c_bit.sym} 0 200 0 0 {name=Xr2c0}
C {devices/lab_pin.sym} -80 180 0 0 {name=l81 lab=WWL2}
C {devices/lab_pin.sym} -20 140 1 0 {name=l82 lab=WBL0}
C {devices/lab_pin.sym} -80 220 0 0 {name=l83 lab=RWL2}
C {devices/lab_pin.sym} 20 140 1 0 {name=l84 lab=RBL0}
C {devices/lab_pin.sym} 80 220 0 1 {name=l85 lab=VDD}
C {gc2t_85c_bit.sym} 320 200 0 0 {name=Xr2c1}
C {devices/lab_pin.sym} 240 180 0 0 {name=l86 lab=WWL2}
C {devices/lab_pin.sym} 300 140 1 0 {name=l87 lab=WBL1}
C {devices/lab_pin.sym} 240 220 0 0 {name=l88 lab=RWL2}
C {devices/lab_pin.sym} 340 140 1 0 {name=l89 lab=RBL1}
C {devices/lab_pin.sym} 400 220 0 1 {name=l90 lab=VDD}
C {gc2t_85c_bit.sym} 640 200 0 0 {name=Xr2c2}
C {devices/lab_pin.sym} 560 180 0 0 {name=l91 lab=WWL2}
C {devices/lab_pin.sym} 620 140 1 0 {name=l92 lab=WBL2}
C {devices/lab_pin.sym} 560 220 0 0 {name=l93 lab=RWL2}
C {devices/lab_pin.sym} 660 140 1 0 {name=l94 lab=RBL2}
C {devices/lab_pin.sym} 720 220 0 1 {name=l95 lab=VDD}
C {gc2t_85c_bit.sym} 960 200 0 0 {name=Xr2c3}
C {devices/lab_pin.sym} 880 180 0 0 {name=l96 lab=WWL2}
C {devices/lab_pin.sym} 940 140 1 0 {name=l97 lab=WBL3}
C {devices/lab_pin.sym} 880 220 0 0 {name=l98 lab=RWL2}
C {devices/lab_pin.sym} 980 140 1 0 {name=l99 lab=RBL3}
C {devices/lab_pin.sym} 1040 220 0 1 {name=l100 lab=VDD}
C {gc2t_85c_bit.sym} 1280 200 0 0 {name=Xr2c4}
C {devices/lab_pin.sym} 1200 180 0 0 {name=l101 lab=WWL2}
C {devices/lab_pin.sym} 1260 140 1 0 {name=l102 lab=WBL4}
C {devices/lab_pin.sym} 1200 220 0 0 {name=l103 lab=RWL2}
C {devices/lab_pin.sym} 1300 140 1 0 {name=l104 lab=RBL4}
C {devices/lab_pin.sym} 1360 220 0 1 {name=l105 lab=VDD}
C {gc2t_85c_bit.sym} 1600 200 0 0 {name=Xr2c5}
C {devices/lab_pin.sym} 1520 180 0 0 {name=l106 lab=WWL2}
C {devices/lab_pin.sym} 1580 140 1 0 {name=l107 lab=WBL5}
C {devices/lab_pin.sym} 1520 220 0 0 {name=l108 lab=RWL2}
C {devices/lab_pin.sym} 1620 140 1 0 {name=l109 lab=RBL5}
C {devices/lab_pin.sym} 1680 220 0 1 {name=l110 lab=VDD}
C {gc2t_85c_bit.sym} 1920 200 0 0 {name=Xr2c6}
C {devices/lab_pin.sym} 1840 180 0 0 {name=l111 lab=WWL2}
C {devices/lab_pin.sym} 1900 140 1 0 {name=l112 lab=WBL6}
C {devices/lab_pin.sym} 1840 220 0 0 {name=l113 lab=RWL2}
C {devices/lab_pin.sym} 1940 140 1 0 {name=l114 lab=RBL6}
C {devices/lab_pin.sym} 2000 220 0 1 {name=l115 lab=VDD}
C {gc2t_85c_bit.sym} 2240 200 0 0 {name=Xr2c7}
C {devices/lab_pin.sym} 2160 180 0 0 {name=l116 lab=WWL2}
C {devices/lab_pin.sym} 2220 140 1 0 {name=l117 lab=WBL7}
C {devices/lab_pin.sym} 2160 220 0 0 {name=l118 lab=RWL2}
C {devices/lab_pin.sym} 2260 140 1 0 {name=l119 lab=RBL7}
C {devices/lab_pin.sym} 2320 220 0 1 {name=l120 lab=VDD}
C {gc2t_85c_bit.sym} 0 420 0 0 {name=Xr3c0}
C {devices/lab_pin.sym} -80 400 0 0 {name=l121 lab=WWL3}
C {devices/lab_pin.sym} -20 360 1 0 {name=l122 lab=WBL0}
C {devices/lab_pin.sym} -80 440 0 0 {name=l123 lab=RWL3}
C {devices/lab_pin.sym} 20 360 1 0 {name=l124 lab=RBL0}
C {devices/lab_pin.sym} 80 440 0 1 {name=l125 lab=VDD}
C {gc2t_85c_bit.sym} 320 420 0 0 {name=Xr3c1}
C {devices/lab_pin.sym} 240 400 0 0 {name=l126 lab=WWL3}
C {devices/lab_pin.sym} 300 360 1 0 {name=l127 lab=WBL1}
C {devices/lab_pin.sym} 240 440 0 0 {name=l128 lab=RWL3}
C {devices/lab_pin.sym} 340 360 1 0 {name=l129 lab=RBL1}
C {devices/lab_pin.sym} 400 440 0 1 {name=l130 lab=VDD}
C {gc2t_85c_bit.sym} 640 420 0 0 {name=Xr3c2}
C {devices/lab_pin.sym} 560 400 0 0 {name=l131 lab=WWL3}
C {devices/lab_pin.sym} 620 360 1 0 {name=l132 lab=WBL2}
C {devices/lab_pin.sym} 560 440 0 0 {name=l133 lab=RWL3}
C {devices/lab_pin.sym} 660 360 1 0 {name=l134 lab=RBL2}
C {devices/lab_pin.sym} 720 440 0 1 {name=l135 lab=VDD}
C {gc2t_85c_bit.sym} 960 420 0 0 {name=Xr3c3}
C {devices/lab_pin.sym} 880 400 0 0 {name=l136 lab=WWL3}
C {devices/lab_pin.sym} 940 360 1 0 {name=l137 lab=WBL3}
C {devices/lab_pin.sym} 880 440 0 0 {name=l138 lab=RWL3}
C {devices/lab_pin.sym} 980 360 1 0 {name=l139 lab=RBL3}
C {devices/lab_pin.sym} 1040 440 0 1 {name=l140 lab=VDD}
C {gc2t_85c_bit.sym} 1280 420 0 0 {name=Xr3c4}
C {devices/lab_pin.sym} 1200 400 0 0 {name=l141 lab=WWL3}
C {devices/lab_pin.sym} 1260 360 1 0 {name=l142 lab=WBL4}
C {devices/lab_pin.sym} 1200 440 0 0 {name=l143 lab=RWL3}
C {devices/lab_pin.sym} 1300 360 1 0 {name=l144 lab=RBL4}
C {devices/lab_pin.sym} 1360 440 0 1 {name=l145 lab=VDD}
C {gc2t_85c_bit.sym} 1600 420 0 0 {name=Xr3c5}
C {devices/lab_pin.sym} 1520 400 0 0 {name=l146 lab=WWL3}
C {devices/lab_pin.sym} 1580 360 1 0 {name=l147 lab=WBL5}
C {devices/lab_pin.sym} 1520 440 0 0 {name=l148 lab=RWL3}
C {devices/lab_pin.sym} 1620 360 1 0 {name=l149 lab=RBL5}
C {devices/lab_pin.sym} 1680 440 0 1 {name=l150 lab=VDD}
C {gc2t_85c_bit.sym} 1920 420 0 0 {name=Xr3c6}
C {devices/lab_pin.sym} 1840 400 0 0 {name=l151 lab=WWL3}
C {devices/lab_pin.sym} 1900 360 1 0 {name=l152 lab=WBL6}
C {devices/lab_pin.sym} 1840 440 0 0 {name=l153 lab=RWL3}
C {devices/lab_pin.sym} 1940 360 1 0 {name=l154 lab=RBL6}
C {devices/lab_pin.sym} 2000 440 0 1 {name=l155 lab=VDD}
C {gc2t_85c_bit.sym} 2240 420 0 0 {name=Xr3c7}
C {devices/lab_pin.sym} 2160 400 0 0 {name=l156 lab=WWL3}
C {devices/lab_pin.sym} 2220 360 1 0 {name=l157 lab=WBL7}
C {devices/lab_pin.sym} 2160 440 0 0 {name=l158 lab=RWL3}
C {devices/lab_pin.sym} 2260 360 1 0 {name=l159 lab=RBL7}
C {devices/lab_pin.sym} 2320 440 0 1 {name=l160 lab=VDD}
C {gc2t_85c_bit.sym} 0 640 0 0 {name=Xr4c0}
C {devices/lab_pin.sym} -80 620 0 0 {name=l161 lab=WWL4}
C {devices/lab_pin.sym} -20 580 1 0 {name=l162 lab=WBL0}
C {devices/lab_pin.sym} -80 660 0 0 {name=l163 lab=RWL4}
C {devices/lab_pin.sym} 20 580 1 0 {name=l164 lab=RBL0}
C {devices/lab_pin.sym} 80 660 0 1 {name=l165 lab=VDD}
C {gc2t_85c_bit.sym} 320 640 0 0 {name=Xr4c1}
C {devices/lab_pin.sym} 240 620 0 0 {name=l166 lab=WWL4}
C {devices/lab_pin.sym} 300 580 1 0 {name=l167 lab=WBL1}
C {devices/lab_pin.sym} 240 660 0 0 {name=l168 lab=RWL4}
C {devices/lab_pin.sym} 340 580 1 0 {name=l169 lab=RBL1}
C {devices/lab_pin.sym} 400 660 0 1 {name=l170 lab=VDD}
C {gc2t_85c_bit.sym} 640 640 0 0 {name=Xr4c2}
C {devices/lab_pin.sym} 560 620 0 0 {name=l171 lab=WWL4}
C {devices/lab_pin.sym} 620 580 1 0 {name=l172 lab=WBL2}
C {devices/lab_pin.sym} 560 660 0 0 {name=l173 lab=RWL4}
C {devices/lab_pin.sym} 660 580 1 0 {name=l174 lab=RBL2}
C {devices/lab_pin.sym} 720 660 0 1 {name=l175 lab=VDD}
C {gc2t_85c_bit.sym} 960 640 0 0 {name=Xr4c3}
C {devices/lab_pin.sym} 880 620 0 0 {name=l176 lab=WWL4}
C {devices/lab_pin.sym} 940 580 1 0 {name=l177 lab=WBL3}
C {devices/lab_pin.sym} 880 660 0 0 {name=l178 lab=RWL4}
C {devices/lab_pin.sym} 980 580 1 0 {name=l179 lab=RBL3}
C {devices/lab_pin.sym} 1040 660 0 1 {name=l180 lab=VDD}
C {gc2t_85c_bit.sym} 1280 640 0 0 {name=Xr4c4}
C {devices/lab_pin.sym} 1200 620 0 0 {name=l181 lab=WWL4}
C {devices/lab_pin.sym} 1260 580 1 0 {name=l182 lab=WBL4}
C {devices/lab_pin.sym} 1200 660 0 0 {name=l183 lab=RWL4}
C {devices/lab_pin.sym} 1300 580 1 0 {name=l184 lab=RBL4}
C {devices/lab_pin.sym} 1360 660 0 1 {name=l185 lab=VDD}
C {gc2t_85c_bit.sym} 1600 640 0 0 {name=Xr4c5}
C {devices/lab_pin.sym} 1520 620 0 0 {name=l186 lab=WWL4}
C {devices/lab_pin.sym} 1580 580 1 0 {name=l187 lab=WBL5}
C {devices/lab_pin.sym} 1520 660 0 0 {name=l188 lab=RWL4}
C {devices/lab_pin.sym} 1620 580 1 0 {name=l189 lab=RBL5}
C {devices/lab_pin.sym} 1680 660 0 1 {name=l190 lab=VDD}
C {gc2t_85c_bit.sym} 1920 640 0 0 {name=Xr4c6}
C {devices/lab_pin.sym} 1840 620 0 0 {name=l191 lab=WWL4}
C {devices/lab_pin.sym} 1900 580 1 0 {name=l192 lab=WBL6}
C {devices/lab_pin.sym} 1840 660 0 0 {name=l193 lab=RWL4}
C {devices/lab_pin.sym} 1940 580 1 0 {name=l194 lab=RBL6}
C {devices/lab_pin.sym} 2000 660 0 1 {name=l195 lab=VDD}
C {gc2t_85c_bit.sym} 2240 640 0 0 {name=Xr4c7}
C {devices/lab_pin.sym} 2160 620 0 0 {name=l196 lab=WWL4}
C {devices/lab_pin.sym} 2220 580 1 0 {name=l197 lab=WBL7}
C {devices/lab_pin.sym} 2160 660 0 0 {name=l198 lab=RWL4}
C {devices/lab_pin.sym} 2260 580 1 0 {name=l199 lab=RBL7}
C {devices/lab_pin.sym} 2320 660 0 1 {name=l200 lab=VDD}
C {gc2t_85c_bit.sym} 0 860 0 0 {name=Xr5c0}
C {devices/lab_pin.sym} -80 840 0 0 {name=l201 lab=WWL5}
C {devices/lab_pin.sym} -20 800 1 0 {name=l202 lab=WBL0}
C {devices/lab_pin.sym} -80 880 0 0 {name=l203 lab=RWL5}
C {devices/lab_pin.sym} 20 800 1 0 {name=l204 lab=RBL0}
C {devices/lab_pin.sym} 80 880 0 1 {name=l205 lab=VDD}
C {gc2t_85c_bit.sym} 320 860 0 0 {name=Xr5c1}
C {devices/lab_pin.sym} 240 840 0 0 {name=l206 lab=WWL5}
C {devices/lab_pin.sym} 300 800 1 0 {name=l207 lab=WBL1}
C {devices/lab_pin.sym} 240 880 0 0 {name=l208 lab=RWL5}
C {devices/lab_pin.sym} 340 800 1 0 {name=l209 lab=RBL1}
C {devices/lab_pin.sym} 400 880 0 1 {name=l210 lab=VDD}
C {gc2t_85c_bit.sym} 640 860 0 0 {name=Xr5c2}
C {devices/lab_pin.sym} 560 840 0 0 {name=l211 lab=WWL5}
C {devices/lab_pin.sym} 620 800 1 0 {name=l212 lab=WBL2}
C {devices/lab_pin.sym} 560 880 0 0 {name=l213 lab=RWL5}
C {devices/lab_pin.sym} 660 800 1 0 {name=l214 lab=RBL2}
C {devices/lab_pin.sym} 720 880 0 1 {name=l215 lab=VDD}
C {gc2t_85c_bit.sym} 960 860 0 0 {name=Xr5c3}
C {devices/lab_pin.sym} 880 840 0 0 {name=l216 lab=WWL5}
C {devices/lab_pin.sym} 940 800 1 0 {name=l217 lab=WBL3}
C {devices/lab_pin.sym} 880 880 0 0 {name=l218 lab=RWL5}
C {devices/lab_pin.sym} 980 800 1 0 {name=l219 lab=RBL3}
C {devices/lab_pin.sym} 1040 880 0 1 {name=l220 lab=VDD}
C {gc2t_85c_bit.sym} 1280 860 0 0 {name=Xr5c4}
C {devices/lab_pin.sym} 1200 840 0 0 {name=l221 lab=WWL5}
C {devices/lab_pin.sym} 1260 800 1 0 {name=l222 lab=WBL4}
C {devices/lab_pin.sym} 1200 880 0 0 {name=l223 lab=RWL5}
C {devices/lab_pin.sym} 1300 800 1 0 {name=l224 lab=RBL4}
C {devices/lab_pin.sym} 1360 880 0 1 {name=l225 lab=VDD}
C {gc2t_85c_bit.sym} 1600 860 0 0 {name=Xr5c5}
C {devices/lab_pin.sym} 1520 840 0 0 {name=l226 lab=WWL5}
C {devices/lab_pin.sym} 1580 800 1 0 {name=l227 lab=WBL5}
C {devices/lab_pin.sym} 1520 880 0 0 {name=l228 lab=RWL5}
C {devices/lab_pin.sym} 1620 800 1 0 {name=l229 lab=RBL5}
C {devices/lab_pin.sym} 1680 880 0 1 {name=l230 lab=VDD}
C {gc2t_85c_bit.sym} 1920 860 0 0 {name=Xr5c6}
C {devices/lab_pin.sym} 1840 840 0 0 {name=l231 lab=WWL5}
C {devices/lab_pin.sym} 1900 800 1 0 {name=l232 lab=WBL6}
C {devices/lab_pin.sym} 1840 880 0 0 {name=l233 lab=RWL5}
C {devices/lab_pin.sym} 1940 800 1 0 {name=l234 lab=RBL6}
C {devices/lab_pin.sym} 2000 880 0 1 {name=l235 lab=VDD}
C {gc2t_85c_bit.sym} 2240 860 0 0 {name=Xr5c7}
C {devices/lab_pin.sym} 2160 840 0 0 {name=l236 lab=WWL5}
C {devices/lab_pin.sym} 2220 800 1 0 {name=l237 lab=WBL7}
C {devices/lab_pin.sym} 2160 880 0 0 {name=l238 lab=RWL5}
C {devices/lab_pin.sym} 2260 800 1 0 {name=l239 lab=RBL7}
C {devices/lab_pin.sym} 2320 880 0 1 {name=l240 lab=VDD}
C {gc2t_85c_bit.sym} 0 1080 0 0 {name=Xr6c0}
C {devices/lab_pin.sym} -80 1060 0 0 {name=l241 lab=WWL6}
C {devices/lab_pin.sym} -20 1020 1 0 {name=l242 lab=WBL0}
C {devices/lab_pin.sym} -80 1100 0 0 {name=l243 lab=RWL6}
C {devices/lab_pin.sym} 20 1020 1 0 {name=l244 lab=RBL0}
C {devices/lab_pin.sym} 80 1100 0 1 {name=l245 lab=VDD}
C {gc2t_85c_bit.sym} 320 1080 0 0 {name=Xr6c1}
C {devices/lab_pin.sym} 240 1060 0 0 {name=l246 lab=WWL6}
C {devices/lab_pin.sym} 300 1020 1 0 {name=l247 lab=WBL1}
C {devices/lab_pin.sym} 240 1100 0 0 {name=l248 lab=RWL6}
C {devices/lab_pin.sym} 340 1020 1 0 {name=l249 lab=RBL1}
C {devices/lab_pin.sym} 400 1100 0 1 {name=l250 lab=VDD}
C {gc2t_85c_bit.sym} 640 1080 0 0 {name=Xr6c2}
C {devices/lab_pin.sym} 560 1060 0 0 {name=l251 lab=WWL6}
C {devices/lab_pin.sym} 620 1020 1 0 {name=l252 lab=WBL2}
C {devices/lab_pin.sym} 560 1100 0 0 {name=l253 lab=RWL6}
C {devices/lab_pin.sym} 660 1020 1 0 {name=l254 lab=RBL2}
C {devices/lab_pin.sym} 720 1100 0 1 {name=l255 lab=VDD}
C {gc2t_85c_bit.sym} 960 1080 0 0 {name=Xr6c3}
C {devices/lab_pin.sym} 880 1060 0 0 {name=l256 lab=WWL6}
C {devices/lab_pin.sym} 940 1020 1 0 {name=l257 lab=WBL3}
C {devices/lab_pin.sym} 880 1100 0 0 {name=l258 lab=RWL6}
C {devices/lab_pin.sym} 980 1020 1 0 {name=l259 lab=RBL3}
C {devices/lab_pin.sym} 1040 1100 0 1 {name=l260 lab=VDD}
C {gc2t_85c_bit.sym} 1280 1080 0 0 {name=Xr6c4}
C {devices/lab_pin.sym} 1200 1060 0 0 {name=l261 lab=WWL6}
C {devices/lab_pin.sym} 1260 1020 1 0 {name=l262 lab=WBL4}
C {devices/lab_pin.sym} 1200 1100 0 0 {name=l263 lab=RWL6}
C {devices/lab_pin.sym} 1300 1020 1 0 {name=l264 lab=RBL4}
C {devices/lab_pin.sym} 1360 1100 0 1 {name=l265 lab=VDD}
C {gc2t_85c_bit.sym} 1600 1080 0 0 {name=Xr6c5}
C {devices/lab_pin.sym} 1520 1060 0 0 {name=l266 lab=WWL6}
C {devices/lab_pin.sym} 1580 1020 1 0 {name=l267 lab=WBL5}
C {devices/lab_pin.sym} 1520 1100 0 0 {name=l268 lab=RWL6}
C {devices/lab_pin.sym} 1620 1020 1 0 {name=l269 lab=RBL5}
C {devices/lab_pin.sym} 1680 1100 0 1 {name=l270 lab=VDD}
C {gc2t_85c_bit.sym} 1920 1080 0 0 {name=Xr6c6}
C {devices/lab_pin.sym} 1840 1060 0 0 {name=l271 lab=WWL6}
C {devices/lab_pin.sym} 1900 1020 1 0 {name=l272 lab=WBL6}
C {devices/lab_pin.sym} 1840 1100 0 0 {name=l273 lab=RWL6}
C {devices/lab_pin.sym} 1940 1020 1 0 {name=l274 lab=RBL6}
C {devices/lab_pin.sym} 2000 1100 0 1 {name=l275 lab=VDD}
C {gc2t_85c_bit.sym} 2240 1080 0 0 {name=Xr6c7}
C {devices/lab_pin.sym} 2160 1060 0 0 {name=l276 lab=WWL6}
C {devices/lab_pin.sym} 2220 1020 1 0 {name=l277 lab=WBL7}
C {devices/lab_pin.sym} 2160 1100 0 0 {name=l278 lab=RWL6}
C {devices/lab_pin.sym} 2260 1020 1 0 {name=l279 lab=RBL7}
C {devices/lab_pin.sym} 2320 1100 0 1 {name=l280 lab=VDD}
C {gc2t_85c_bit.sym} 0 1300 0 0 {name=Xr7c0}
C {devices/lab_pin.sym} -80 1280 0 0 {name=l281 lab=WWL7}
C {devices/lab_pin.sym} -20 1240 1 0 {name=l282 lab=WBL0}
C {devices/lab_pin.sym} -80 1320 0 0 {name=l283 lab=RWL7}
C {devices/lab_pin.sym} 20 1240 1 0 {name=l284 lab=RBL0}
C {devices/lab_pin.sym} 80 1320 0 1 {name=l285 lab=VDD}
C {gc2t_85c_bit.sym} 320 1300 0 0 {name=Xr7c1}
C {devices/lab_pin.sym} 240 1280 0 0 {name=l286 lab=WWL7}
C {devices/lab_pin.sym} 300 1240 1 0 {name=l287 lab=WBL1}
C {devices/lab_pin.sym} 240 1320 0 0 {name=l288 lab=RWL7}
C {devices/lab_pin.sym} 340 1240 1 0 {name=l289 lab=RBL1}
C {devices/lab_pin.sym} 400 1320 0 1 {name=l290 lab=VDD}
C {gc2t_85c_bit.sym} 640 1300 0 0 {name=Xr7c2}
C {devices/lab_pin.sym} 560 1280 0 0 {name=l291 lab=WWL7}
C {devices/lab_pin.sym} 620 1240 1 0 {name=l292 lab=WBL2}
C {devices/lab_pin.sym} 560 1320 0 0 {name=l293 lab=RWL7}
C {devices/lab_pin.sym} 660 1240 1 0 {name=l294 lab=RBL2}
C {devices/lab_pin.sym} 720 1320 0 1 {name=l295 lab=VDD}
C {gc2t_85c_bit.sym} 960 1300 0 0 {name=Xr7c3}
C {devices/lab_pin.sym} 880 1280 0 0 {name=l296 lab=WWL7}
C {devices/lab_pin.sym} 940 1240 1 0 {name=l297 lab=WBL3}
C {devices/lab_pin.sym} 880 1320 0 0 {name=l298 lab=RWL7}
C {devices/lab_pin.sym} 980 1240 1 0 {name=l299 lab=RBL3}
C {devices/lab_pin.sym} 1040 1320 0 1 {name=l300 lab=VDD}
C {gc2t_85c_bit.sym} 1280 1300 0 0 {name=Xr7c4}
C {devices/lab_pin.sym} 1200 1280 0 0 {name=l301 lab=WWL7}
C {devices/lab_pin.sym} 1260 1240 1 0 {name=l302 lab=WBL4}
C {devices/lab_pin.sym} 1200 1320 0 0 {name=l303 lab=RWL7}
C {devices/lab_pin.sym} 1300 1240 1 0 {name=l304 lab=RBL4}
C {devices/lab_pin.sym} 1360 1320 0 1 {name=l305 lab=VDD}
C {gc2t_85c_bit.sym} 1600 1300 0 0 {name=Xr7c5}
C {devices/lab_pin.sym} 1520 1280 0 0 {name=l306 lab=WWL7}
C {devices/lab_pin.sym} 1580 1240 1 0 {name=l307 lab=WBL5}
C {devices/lab_pin.sym} 1520 1320 0 0 {name=l308 lab=RWL7}
C {devices/lab_pin.sym} 1620 1240 1 0 {name=l309 lab=RBL5}
C {devices/lab_pin.sym} 1680 1320 0 1 {name=l310 lab=VDD}
C {gc2t_85c_bit.sym} 1920 1300 0 0 {name=Xr7c6}
C {devices/lab_pin.sym} 1840 1280 0 0 {name=l311 lab=WWL7}
C {devices/lab_pin.sym} 1900 1240 1 0 {name=l312 lab=WBL6}
C {devices/lab_pin.sym} 1840 1320 0 0 {name=l313 lab=RWL7}
C {devices/lab_pin.sym} 1940 1240 1 0 {name=l314 lab=RBL6}
C {devices/lab_pin.sym} 2000 1320 0 1 {name=l315 lab=VDD}
C {gc2t_85c_bit.sym} 2240 1300 0 0 {name=Xr7c7}
C {devices/lab_pin.sym} 2160 1280 0 0 {name=l316 lab=WWL7}
C {devices/lab_pin.sym} 2220 1240 1 0 {name=l317 lab=WBL7}
C {devices/lab_pin.sym} 2160 1320 0 0 {name=l318 lab=RWL7}
C {devices/lab_pin.sym} 2260 1240 1 0 {name=l319 lab=RBL7}
C {devices/lab_pin.sym} 2320 1320 0 1 {name=l320 lab=VDD}
