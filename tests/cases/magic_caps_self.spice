* extracted cell with a capacitor from sn to itself
.subckt cell A sn VDD
Cw0 sn VDD 1e-15
Cw1 sn sn 4e-16
Cw2 A sn 2e-16
.ends cell
