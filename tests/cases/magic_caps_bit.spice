* small extracted cell with known couplings on sn
.subckt cell A B sn VDD
X0 A sn B VDD sg13_lv_pmos w=0.3u l=0.3u
Cw0 sn VDD 1.2e-15
Cw1 VDD sn 0.3f
Cw2 A sn 5e-17
Cw3 sn B 2.5e-17
Cw4 A B 1e-15
.ends cell
