* pattern source whose time goes back
.param vwwl=-1.2
Vwwl0 wwl0 0 pwl(0 {vdd} 2n {vdd} 2.25n {vwwl} 6n {vwwl} 5.25n {vdd})
.end
