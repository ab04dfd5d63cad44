* Stand-in for gc2t_85c_bit: the kit devices at the sizes of sizes/gc2t_85c.tcl and the SN wiring of the
* drawn cell as one capacitor to VDD (1.84 fF, doc/reports/gc2t_85c_sn.md)
.subckt gc2t_85c_bit WWL WBL RWL RBL VDD
XMW sn WWL WBL VDD sg13_hv_pmos w=0.3u l=0.4u
XMR RBL sn RWL VDD sg13_lv_pmos w=0.3u l=0.3u
Csn sn VDD 1.84f
.ends
