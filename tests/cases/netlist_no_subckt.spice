* gc2t_85c_bit: written by siret/xschem.tcl from sizes/gc2t_85c.tcl; do not edit
* nothing but comments
