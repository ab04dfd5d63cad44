# A corner of the sizing grid, smallest MW and smallest MR, for the DRC and LVS runs of the layout generator

set cell            gc2t_85c

set mw_model        sg13_hv_pmos
set mw_w_um         0.30
set mw_l_um         0.40

set mr_model        sg13_lv_pmos
set mr_w_um         0.30
set mr_l_um         0.13

set vwwl_on_v       -1.3
set vwwl_hold_v     1.2

set sn_cap          comb
set comb_layers     {Metal2 Metal3}
set comb_fingers    1
set comb_finger_um  1.01

set wbl_layer       Metal4
set rbl_layer       Metal5
set wwl_layer       GatPoly
set rwl_layer       Metal1
