* Ports of the small block of lef_no_supply.lef
.subckt lef_case WBL0 RBL0
.ends
