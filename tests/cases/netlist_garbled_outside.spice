* gc2t_85c_bit: written by siret/xschem.tcl from sizes/gc2t_85c.tcl; do not edit
MMX SN WWL WBL VDD sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1
.subckt gc2t_85c_bit WWL WBL RWL RBL VDD
*.PININFO WWL:B WBL:B RWL:B RBL:B VDD:B
MMW SN WWL WBL VDD sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1
MMR RBL SN RWL VDD sg13_lv_pmos w=0.3u l=0.3u ng=1 m=1
.ends
