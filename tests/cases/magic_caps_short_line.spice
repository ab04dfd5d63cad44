* capacitor line with a missing value
.subckt cell A sn
Cw0 sn A
.ends cell
