# Sizes for the reader and netlist tests

set cell            gc2t_85c

set mw_model        sg13_hv_pmos
set mw_w_um         [expr {0.1 * 3}]
set mw_l_um         0.40

set mr_model        sg13_lv_pmos
set mr_w_um         0.30
set mr_l_um         0.30

set comb_layers     {Metal2 Metal3}
