* pattern source whose pwl is not closed
Vd0 d0 0 pwl(0 {vdd} 20n {vdd} 20.1n 0
+ 30n 0 30.1n {vdd}
.end
