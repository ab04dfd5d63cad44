# Chosen from the write, hold and layout-probe studies of the plan, not by the sizing search, which will write this file later.
#
# The write study deck, rerun with 2.3 fF on SN and a 1 ns WWL return, gave for
# VWWL_ON = -1.3 V a write of 0 to 90% in 0.50 ns at ss and -40 C and SN steps
# of 80 mV (stored 0) and 59 mV (stored 1) at ff and 85 C; with only 1.5 fF the
# steps were 107 mV and 70 mV. -1.2 V wrote in 0.73 ns and -1.5 V stepped 90 mV.
# The shielded-comb probe reached 2.32 fF with one SN finger on Metal2 and Metal3.
# The pitch grew from 1.22 to 1.24 um to fit a Metal5 VDD line between the RBLs of
# mirrored columns, after the pattern bench read 24 bits wrong without it.

set cell            gc2t_85c

# write device
set mw_model        sg13_hv_pmos
set mw_w_um         0.30
set mw_l_um         0.40

# read device
set mr_model        sg13_lv_pmos
set mr_w_um         0.30
set mr_l_um         0.30

# write wordline levels
set vwwl_on_v       -1.3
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
set comb_finger_um  1.49
