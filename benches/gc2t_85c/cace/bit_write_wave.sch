v {xschem version=3.4.7 file_version=1.2 * gc2t_85c_bit_write_wave CACE form: written by siret/benches.tcl from sizes/gc2t_85c.tcl and targets/gc2t_85c.target; do not edit}
G {}
K {}
V {}
S {}
E {}
T {gc2t_85c_bit write and WWL disturb on a 16-cell column} 0 -340 0 0 0.5 0.5 {}
T {WBL is driven by an inverter of kit devices from DIN. The cell under test
is written 0, 1 and 0. The other cells of its column hold with WWL at VDD.} 0 -280 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 120 0 0 {name=Mdrvn
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 0 120 80 120 {lab=din}
C {devices/lab_pin.sym} 0 120 0 0 {name=Mdrvn_g lab=din}
N 120 20 120 90 {lab=wbl}
C {devices/lab_pin.sym} 120 20 0 1 {name=Mdrvn_s lab=wbl}
N 120 120 180 120 {lab=0}
C {devices/lab_pin.sym} 180 120 0 1 {name=Mdrvn_b lab=0}
N 120 150 120 220 {lab=0}
C {devices/lab_pin.sym} 120 220 2 0 {name=Mdrvn_d lab=0}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 120 0 0 {name=Mdrvp
w=2u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 260 120 340 120 {lab=din}
C {devices/lab_pin.sym} 260 120 0 0 {name=Mdrvp_g lab=din}
N 380 20 380 90 {lab=vdd}
C {devices/lab_pin.sym} 380 20 0 1 {name=Mdrvp_s lab=vdd}
N 380 120 440 120 {lab=vdd}
C {devices/lab_pin.sym} 440 120 0 1 {name=Mdrvp_b lab=vdd}
N 380 150 380 220 {lab=wbl}
C {devices/lab_pin.sym} 380 220 2 0 {name=Mdrvp_d lab=wbl}
C {gc2t_85c_bit.sym} 0 420 0 0 {name=Xdut}
C {devices/lab_pin.sym} -80 400 0 0 {name=l1 lab=wwl}
C {devices/lab_pin.sym} -20 360 1 0 {name=l2 lab=wbl}
C {devices/lab_pin.sym} -80 440 0 0 {name=l3 lab=rwl}
C {devices/lab_pin.sym} 20 360 1 0 {name=l4 lab=rbl}
C {devices/lab_pin.sym} 80 440 0 1 {name=l5 lab=vdd}
C {gc2t_85c_bit.sym} 300 420 0 0 {name=X1}
C {devices/lab_pin.sym} 220 400 0 0 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 280 360 1 0 {name=l7 lab=wbl}
C {devices/lab_pin.sym} 220 440 0 0 {name=l8 lab=rwl}
C {devices/lab_pin.sym} 320 360 1 0 {name=l9 lab=rbl}
C {devices/lab_pin.sym} 380 440 0 1 {name=l10 lab=vdd}
C {gc2t_85c_bit.sym} 600 420 0 0 {name=X2}
C {devices/lab_pin.sym} 520 400 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 580 360 1 0 {name=l12 lab=wbl}
C {devices/lab_pin.sym} 520 440 0 0 {name=l13 lab=rwl}
C {devices/lab_pin.sym} 620 360 1 0 {name=l14 lab=rbl}
C {devices/lab_pin.sym} 680 440 0 1 {name=l15 lab=vdd}
C {gc2t_85c_bit.sym} 900 420 0 0 {name=X3}
C {devices/lab_pin.sym} 820 400 0 0 {name=l16 lab=vdd}
C {devices/lab_pin.sym} 880 360 1 0 {name=l17 lab=wbl}
C {devices/lab_pin.sym} 820 440 0 0 {name=l18 lab=rwl}
C {devices/lab_pin.sym} 920 360 1 0 {name=l19 lab=rbl}
C {devices/lab_pin.sym} 980 440 0 1 {name=l20 lab=vdd}
C {gc2t_85c_bit.sym} 1200 420 0 0 {name=X4}
C {devices/lab_pin.sym} 1120 400 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 1180 360 1 0 {name=l22 lab=wbl}
C {devices/lab_pin.sym} 1120 440 0 0 {name=l23 lab=rwl}
C {devices/lab_pin.sym} 1220 360 1 0 {name=l24 lab=rbl}
C {devices/lab_pin.sym} 1280 440 0 1 {name=l25 lab=vdd}
C {gc2t_85c_bit.sym} 1500 420 0 0 {name=X5}
C {devices/lab_pin.sym} 1420 400 0 0 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 1480 360 1 0 {name=l27 lab=wbl}
C {devices/lab_pin.sym} 1420 440 0 0 {name=l28 lab=rwl}
C {devices/lab_pin.sym} 1520 360 1 0 {name=l29 lab=rbl}
C {devices/lab_pin.sym} 1580 440 0 1 {name=l30 lab=vdd}
C {gc2t_85c_bit.sym} 1800 420 0 0 {name=X6}
C {devices/lab_pin.sym} 1720 400 0 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 1780 360 1 0 {name=l32 lab=wbl}
C {devices/lab_pin.sym} 1720 440 0 0 {name=l33 lab=rwl}
C {devices/lab_pin.sym} 1820 360 1 0 {name=l34 lab=rbl}
C {devices/lab_pin.sym} 1880 440 0 1 {name=l35 lab=vdd}
C {gc2t_85c_bit.sym} 2100 420 0 0 {name=X7}
C {devices/lab_pin.sym} 2020 400 0 0 {name=l36 lab=vdd}
C {devices/lab_pin.sym} 2080 360 1 0 {name=l37 lab=wbl}
C {devices/lab_pin.sym} 2020 440 0 0 {name=l38 lab=rwl}
C {devices/lab_pin.sym} 2120 360 1 0 {name=l39 lab=rbl}
C {devices/lab_pin.sym} 2180 440 0 1 {name=l40 lab=vdd}
C {gc2t_85c_bit.sym} 0 640 0 0 {name=X8}
C {devices/lab_pin.sym} -80 620 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} -20 580 1 0 {name=l42 lab=wbl}
C {devices/lab_pin.sym} -80 660 0 0 {name=l43 lab=rwl}
C {devices/lab_pin.sym} 20 580 1 0 {name=l44 lab=rbl}
C {devices/lab_pin.sym} 80 660 0 1 {name=l45 lab=vdd}
C {gc2t_85c_bit.sym} 300 640 0 0 {name=X9}
C {devices/lab_pin.sym} 220 620 0 0 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 280 580 1 0 {name=l47 lab=wbl}
C {devices/lab_pin.sym} 220 660 0 0 {name=l48 lab=rwl}
C {devices/lab_pin.sym} 320 580 1 0 {name=l49 lab=rbl}
C {devices/lab_pin.sym} 380 660 0 1 {name=l50 lab=vdd}
C {gc2t_85c_bit.sym} 600 640 0 0 {name=X10}
C {devices/lab_pin.sym} 520 620 0 0 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 580 580 1 0 {name=l52 lab=wbl}
C {devices/lab_pin.sym} 520 660 0 0 {name=l53 lab=rwl}
C {devices/lab_pin.sym} 620 580 1 0 {name=l54 lab=rbl}
C {devices/lab_pin.sym} 680 660 0 1 {name=l55 lab=vdd}
C {gc2t_85c_bit.sym} 900 640 0 0 {name=X11}
C {devices/lab_pin.sym} 820 620 0 0 {name=l56 lab=vdd}
C {devices/lab_pin.sym} 880 580 1 0 {name=l57 lab=wbl}
C {devices/lab_pin.sym} 820 660 0 0 {name=l58 lab=rwl}
C {devices/lab_pin.sym} 920 580 1 0 {name=l59 lab=rbl}
C {devices/lab_pin.sym} 980 660 0 1 {name=l60 lab=vdd}
C {gc2t_85c_bit.sym} 1200 640 0 0 {name=X12}
C {devices/lab_pin.sym} 1120 620 0 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 1180 580 1 0 {name=l62 lab=wbl}
C {devices/lab_pin.sym} 1120 660 0 0 {name=l63 lab=rwl}
C {devices/lab_pin.sym} 1220 580 1 0 {name=l64 lab=rbl}
C {devices/lab_pin.sym} 1280 660 0 1 {name=l65 lab=vdd}
C {gc2t_85c_bit.sym} 1500 640 0 0 {name=X13}
C {devices/lab_pin.sym} 1420 620 0 0 {name=l66 lab=vdd}
C {devices/lab_pin.sym} 1480 580 1 0 {name=l67 lab=wbl}
C {devices/lab_pin.sym} 1420 660 0 0 {name=l68 lab=rwl}
C {devices/lab_pin.sym} 1520 580 1 0 {name=l69 lab=rbl}
C {devices/lab_pin.sym} 1580 660 0 1 {name=l70 lab=vdd}
C {gc2t_85c_bit.sym} 1800 640 0 0 {name=X14}
C {devices/lab_pin.sym} 1720 620 0 0 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 1780 580 1 0 {name=l72 lab=wbl}
C {devices/lab_pin.sym} 1720 660 0 0 {name=l73 lab=rwl}
C {devices/lab_pin.sym} 1820 580 1 0 {name=l74 lab=rbl}
C {devices/lab_pin.sym} 1880 660 0 1 {name=l75 lab=vdd}
C {gc2t_85c_bit.sym} 2100 640 0 0 {name=X15}
C {devices/lab_pin.sym} 2020 620 0 0 {name=l76 lab=vdd}
C {devices/lab_pin.sym} 2080 580 1 0 {name=l77 lab=wbl}
C {devices/lab_pin.sym} 2020 660 0 0 {name=l78 lab=rwl}
C {devices/lab_pin.sym} 2120 580 1 0 {name=l79 lab=rbl}
C {devices/lab_pin.sym} 2180 660 0 1 {name=l80 lab=vdd}
C {devices/vsource.sym} 0 960 0 0 {name=Vdd value="\{vdd\}"}
C {devices/lab_pin.sym} 0 930 0 0 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 0 990 0 0 {name=l82 lab=0}
C {devices/vsource.sym} 0 1060 0 0 {name=Vdin value="pwl(0 \{vdd\} 10n \{vdd\} 10.1n 0 20n 0 20.1n \{vdd\})"}
C {devices/lab_pin.sym} 0 1030 0 0 {name=l83 lab=din}
C {devices/lab_pin.sym} 0 1090 0 0 {name=l84 lab=0}
C {devices/vsource.sym} 0 1160 0 0 {name=Vwwl value="pwl(0 \{vdd\} 1n \{vdd\} 1.25n \{vwwl\} 7n \{vwwl\} 8.25n \{vdd\} 11n \{vdd\} 11.25n \{vwwl\} 17n \{vwwl\} 18.25n \{vdd\} 21n \{vdd\} 21.25n \{vwwl\} 27n \{vwwl\} 28.25n \{vdd\})"}
C {devices/lab_pin.sym} 0 1130 0 0 {name=l85 lab=wwl}
C {devices/lab_pin.sym} 0 1190 0 0 {name=l86 lab=0}
C {devices/vsource.sym} 0 1260 0 0 {name=Vrwl value="0"}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l87 lab=rwl}
C {devices/lab_pin.sym} 0 1290 0 0 {name=l88 lab=0}
C {devices/vsource.sym} 0 1360 0 0 {name=Vrbl value="0"}
C {devices/lab_pin.sym} 0 1330 0 0 {name=l89 lab=rbl}
C {devices/lab_pin.sym} 0 1390 0 0 {name=l90 lab=0}
C {devices/code_shown.sym} -1500 -340 0 0 {name=bench only_toplevel=false value="* WBL is driven by an inverter of kit devices from DIN. The cell under test
* is written 0, 1 and 0. The other cells of its column hold with WWL at VDD.
.lib CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/ngspice/models/cornerMOSlv.lib mos_CACE\{corner\}CACE\{mismatch\}
.lib CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/ngspice/models/cornerMOShv.lib mos_CACE\{corner\}CACE\{mismatch\}
.option seed=CACE\{seed\}
.temp CACE\{temperature\}
.param vdd=CACE\{vdd\}
.include CACE\{DUT_path\}
.param vwwl=-1.2
.csparam vsup=\{vdd\} vlow=\{vwwl\}
.control
tran 10p 32n 0 20p

* waves for CACE, one time column
set wr_singlescale
let time_ns = time * 1e9
let wwl = v(wwl)
let wbl = v(wbl)
let sn = v(xdut.sn)
wrdata CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data time_ns wwl wbl sn
.endc"}
