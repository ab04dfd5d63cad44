* capacitors but no subcircuit
Cw0 sn A 1e-15
