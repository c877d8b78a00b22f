* frolc_coil
.subckt frolc_coil a b
* 4.54 nH, Q 10 at 2.45 GHz
L1 a m 4.54n
R1 m b 6.99
.ends frolc_coil
