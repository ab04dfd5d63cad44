* gc2t_85c_array8: written by siret/xschem.tcl from sizes/gc2t_85c.tcl; do not edit
.subckt gc2t_85c_array8 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 WBL0 WBL1 WBL2 WBL3 WBL4
+ WBL5 WBL6 WBL7 RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 VDD
*.PININFO WWL0:B WWL1:B WWL2:B WWL3:B WWL4:B WWL5:B WWL6:B WWL7:B RWL0:B RWL1:B RWL2:B RWL3:B RWL4:B RWL5:B RWL6:B RWL7:B WBL0:B
*+ WBL1:B WBL2:B WBL3:B WBL4:B WBL5:B WBL6:B WBL7:B RBL0:B RBL1:B RBL2:B RBL3:B RBL4:B RBL5:B RBL6:B RBL7:B VDD:B
Xr0c0 WWL0 WBL0 RWL0 RBL0 VDD gc2t_85c_bit
Xr0c1 WWL0 WBL1 RWL0 RBL1 VDD gc2t_85c_bit
Xr0c2 WWL0 WBL2 RWL0 RBL2 VDD gc2t_85c_bit
Xr0c3 WWL0 WBL3 RWL0 RBL3 VDD gc2t_85c_bit
Xr0c4 WWL0 WBL4 RWL0 RBL4 VDD gc2t_85c_bit
Xr0c5 WWL0 WBL5 RWL0 RBL5 VDD gc2t_85c_bit
Xr0c6 WWL0 WBL6 RWL0 RBL6 VDD gc2t_85c_bit
Xr0c7 WWL0 WBL7 RWL0 RBL7 VDD gc2t_85c_bit
Xr1c0 WWL1 WBL0 RWL1 RBL0 VDD gc2t_85c_bit
Xr1c1 WWL1 WBL1 RWL1 RBL1 VDD gc2t_85c_bit
Xr1c2 WWL1 WBL2 RWL1 RBL2 VDD gc2t_85c_bit
Xr1c3 WWL1 WBL3 RWL1 RBL3 VDD gc2t_85c_bit
Xr1c4 WWL1 WBL4 RWL1 RBL4 VDD gc2t_85c_bit
Xr1c5 WWL1 WBL5 RWL1 RBL5 VDD gc2t_85c_bit
Xr1c6 WWL1 WBL6 RWL1 RBL6 VDD gc2t_85c_bit
Xr1c7 WWL1 WBL7 RWL1 RBL7 VDD gc2t_85c_bit
Xr2c0 WWL2 WBL0 RWL2 RBL0 VDD gc2t_85c_bit
Xr2c1 WWL2 WBL1 RWL2 RBL1 VDD gc2t_85c_bit
Xr2c2 WWL2 WBL2 RWL2 RBL2 VDD gc2t_85c_bit
Xr2c3 WWL2 WBL3 RWL2 RBL3 VDD gc2t_85c_bit
Xr2c4 WWL2 WBL4 RWL2 RBL4 VDD gc2t_85c_bit
Xr2c5 WWL2 WBL5 RWL2 RBL5 VDD gc2t_85c_bit
Xr2c6 WWL2 WBL6 RWL2 RBL6 VDD gc2t_85c_bit
Xr2c7 WWL2 WBL7 RWL2 RBL7 VDD gc2t_85c_bit
Xr3c0 WWL3 WBL0 RWL3 RBL0 VDD gc2t_85c_bit
Xr3c1 WWL3 WBL1 RWL3 RBL1 VDD gc2t_85c_bit
Xr3c2 WWL3 WBL2 RWL3 RBL2 VDD gc2t_85c_bit
Xr3c3 WWL3 WBL3 RWL3 RBL3 VDD gc2t_85c_bit
Xr3c4 WWL3 WBL4 RWL3 RBL4 VDD gc2t_85c_bit
Xr3c5 WWL3 WBL5 RWL3 RBL5 VDD gc2t_85c_bit
Xr3c6 WWL3 WBL6 RWL3 RBL6 VDD gc2t_85c_bit
Xr3c7 WWL3 WBL7 RWL3 RBL7 VDD gc2t_85c_bit
Xr4c0 WWL4 WBL0 RWL4 RBL0 VDD gc2t_85c_bit
Xr4c1 WWL4 WBL1 RWL4 RBL1 VDD gc2t_85c_bit
Xr4c2 WWL4 WBL2 RWL4 RBL2 VDD gc2t_85c_bit
Xr4c3 WWL4 WBL3 RWL4 RBL3 VDD gc2t_85c_bit
Xr4c4 WWL4 WBL4 RWL4 RBL4 VDD gc2t_85c_bit
Xr4c5 WWL4 WBL5 RWL4 RBL5 VDD gc2t_85c_bit
Xr4c6 WWL4 WBL6 RWL4 RBL6 VDD gc2t_85c_bit
Xr4c7 WWL4 WBL7 RWL4 RBL7 VDD gc2t_85c_bit
Xr5c0 WWL5 WBL0 RWL5 RBL0 VDD gc2t_85c_bit
Xr5c1 WWL5 WBL1 RWL5 RBL1 VDD gc2t_85c_bit
Xr5c2 WWL5 WBL2 RWL5 RBL2 VDD gc2t_85c_bit
Xr5c3 WWL5 WBL3 RWL5 RBL3 VDD gc2t_85c_bit
Xr5c4 WWL5 WBL4 RWL5 RBL4 VDD gc2t_85c_bit
Xr5c5 WWL5 WBL5 RWL5 RBL5 VDD gc2t_85c_bit
Xr5c6 WWL5 WBL6 RWL5 RBL6 VDD gc2t_85c_bit
Xr5c7 WWL5 WBL7 RWL5 RBL7 VDD gc2t_85c_bit
Xr6c0 WWL6 WBL0 RWL6 RBL0 VDD gc2t_85c_bit
Xr6c1 WWL6 WBL1 RWL6 RBL1 VDD gc2t_85c_bit
Xr6c2 WWL6 WBL2 RWL6 RBL2 VDD gc2t_85c_bit
Xr6c3 WWL6 WBL3 RWL6 RBL3 VDD gc2t_85c_bit
Xr6c4 WWL6 WBL4 RWL6 RBL4 VDD gc2t_85c_bit
Xr6c5 WWL6 WBL5 RWL6 RBL5 VDD gc2t_85c_bit
Xr6c6 WWL6 WBL6 RWL6 RBL6 VDD gc2t_85c_bit
Xr6c7 WWL6 WBL7 RWL6 RBL7 VDD gc2t_85c_bit
Xr7c0 WWL7 WBL0 RWL7 RBL0 VDD gc2t_85c_bit
Xr7c1 WWL7 WBL1 RWL7 RBL1 VDD gc2t_85c_bit
Xr7c2 WWL7 WBL2 RWL7 RBL2 VDD gc2t_85c_bit
Xr7c3 WWL7 WBL3 RWL7 RBL3 VDD gc2t_85c_bit
Xr7c4 WWL7 WBL4 RWL7 RBL4 VDD gc2t_85c_bit
Xr7c5 WWL7 WBL5 RWL7 RBL5 VDD gc2t_85c_bit
Xr7c6 WWL7 WBL6 RWL7 RBL6 VDD gc2t_85c_bit
Xr7c7 WWL7 WBL7 RWL7 RBL7 VDD gc2t_85c_bit
.ends
