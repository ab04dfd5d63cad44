* pattern source with a time and no level at its end
Vd0 d0 0 pwl(0 {vdd} 20n {vdd} 20.1n)
.end
