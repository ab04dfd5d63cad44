# Sizes of gc2t_85c with one garbled line

set cell            gc2t_85c

# write device
set mw_model        sg13_hv_pmos
set mw_w_um         0.30
set mw_l_um         0.40 0.45

# read device
set mr_model        sg13_lv_pmos
set mr_w_um         0.30
set mr_l_um         0.30

# write wordline levels
set vwwl_on_v       -1.2
set vwwl_hold_v     1.2

# storage-node capacitor: metal comb, one SN finger a layer between VDD lines
set sn_cap          comb
set comb_layers     {Metal2 Metal3}
set comb_fingers    1

# bit lines and word lines
set wbl_layer       Metal4
set rbl_layer       Metal5
set wwl_layer       GatPoly
set rwl_layer       Metal1

# length of the SN finger on Metal3; the generator derives the pitch from it and the sizes
set comb_finger_um  1.37
