* pattern source whose write wordline falls to 0 V instead of VWWL_ON
.param vwwl=-1.2
Vwwl0 wwl0 0 pwl(0 {vdd} 2n {vdd} 2.25n 0 6n 0 7.25n {vdd})
.end
