* two-element coil for the model's reader
.subckt frolc_coil a b
L1 a m 2.5n
R1 m b 500m
.ends frolc_coil
