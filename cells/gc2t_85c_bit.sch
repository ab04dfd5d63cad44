v {xschem version=3.4.7 file_version=1.2 * gc2t_85c_bit: written by siret/xschem.tcl from sizes/gc2t_85c.tcl; do not edit}
G {}
K {}
V {}
S {}
E {}
T {gc2t_85c_bit} -380 -320 0 0 0.5 0.5 {}
T {MW writes WBL onto SN, MR reads SN onto RBL.
The SN capacitor is a metal comb in the layout, so it is not drawn here.} -380 -270 0 0 0.25 0.25 {}
C {devices/iopin.sym} -380 -200 0 0 {name=p1 lab=WWL}
C {devices/iopin.sym} -380 -170 0 0 {name=p2 lab=WBL}
C {devices/iopin.sym} -380 -140 0 0 {name=p3 lab=RWL}
C {devices/iopin.sym} -380 -110 0 0 {name=p4 lab=RBL}
C {devices/iopin.sym} -380 -80 0 0 {name=p5 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 0 0 0 {name=MW
w=0.3u
l=0.4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N -200 0 -120 0 {lab=WWL}
C {devices/lab_pin.sym} -200 0 0 0 {name=MW_g lab=WWL}
N -80 -100 -80 -30 {lab=WBL}
C {devices/lab_pin.sym} -80 -100 0 1 {name=MW_s lab=WBL}
N -80 0 -20 0 {lab=VDD}
C {devices/lab_pin.sym} -20 0 0 1 {name=MW_b lab=VDD}
N -80 30 -80 100 {lab=SN}
N -80 100 100 100 {lab=SN}
N 100 0 100 100 {lab=SN}
N 100 0 180 0 {lab=SN}
C {devices/lab_pin.sym} 100 100 0 0 {name=sn lab=SN}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MR
w=0.3u
l=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 220 -100 220 -30 {lab=RWL}
C {devices/lab_pin.sym} 220 -100 0 1 {name=MR_s lab=RWL}
N 220 0 280 0 {lab=VDD}
C {devices/lab_pin.sym} 280 0 0 1 {name=MR_b lab=VDD}
N 220 30 220 100 {lab=RBL}
C {devices/lab_pin.sym} 220 100 2 0 {name=MR_d lab=RBL}
