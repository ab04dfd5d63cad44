* pattern source with two points at one time
.param vwwl=-1.2
Vwwl0 wwl0 0 pwl(0 {vdd} 2n {vdd} 2n {vwwl} 6n {vwwl} 7.25n {vdd})
.end
