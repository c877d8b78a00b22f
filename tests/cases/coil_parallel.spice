* a coil with a parallel capacitor, which the model does not read
.subckt frolc_coil a b
L1 a m 2.5n
R1 m b 0.5
C1 a b 10f
.ends frolc_coil
