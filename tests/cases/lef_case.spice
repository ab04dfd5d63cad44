* Ports of the small block of lef_good.lef
.subckt lef_case WBL0 RBL0
+ VDD
.ends
