* pattern source of a ninth row
Vrwl8 rwl8 0 pwl(0 0 162n 0 162.25n {vdd} 167.5n {vdd} 167.75n 0)
.end
