* pattern data source at the write wordline level
.param vwwl=-1.2
Vd4 d4 0 pwl(0 {vdd} 50n {vdd} 50.1n {vwwl})
.end
