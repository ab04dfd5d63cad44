* pattern deck whose write wordline level is 0 V, no underdrive
.param vwwl = 0
Vwwl0 wwl0 0 pwl(0 {vdd} 2n {vdd} 2.25n {vwwl} 6n {vwwl} 7.25n {vdd})
.end
