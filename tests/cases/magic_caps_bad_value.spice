* capacitor value that is not a number
.subckt cell A sn
Cw0 sn A 1.2x
.ends cell
