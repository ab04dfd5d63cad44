v {xschem version=3.4.7 file_version=1.2 * gc2t_85c_bit: written by siret/xschem.tcl from sizes/gc2t_85c.tcl; do not edit}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 -60 40 60 40 {}
L 4 -60 -40 -60 40 {}
L 4 -80 -20 -60 -20 {}
L 4 -20 -60 -20 -40 {}
L 4 -80 20 -60 20 {}
L 4 20 -60 20 -40 {}
L 4 60 20 80 20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=WWL dir=inout}
B 5 -22.5 -62.5 -17.5 -57.5 {name=WBL dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=RWL dir=inout}
B 5 17.5 -62.5 22.5 -57.5 {name=RBL dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=VDD dir=inout}
T {WWL} -55 -26 0 0 0.2 0.2 {}
T {WBL} -14 -35 1 0 0.2 0.2 {}
T {RWL} -55 14 0 0 0.2 0.2 {}
T {RBL} 26 -35 1 0 0.2 0.2 {}
T {VDD} 55 14 0 1 0.2 0.2 {}
T {@name} -60 45 0 0 0.25 0.25 {}
T {@symname} -60 62 0 0 0.25 0.25 {}
