* frolc_core
.subckt frolc_core tp tn vbn vbp sn vdd vss

* CROSS-COUPLED PAIR
* 8 x 5 um: about 20 mS at start-up, 6 mA peaks at 0.4 V overdrive in class-C
xmn tn gn sn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
* 4x the NMOS width: the PMOS conducts with TP at its peak, so it needs the margin in triode
xmp tp gp sp vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=32 ad=1.45 as=1.45 pd=10.58 ps=10.58

* GATE COUPLING AND BIAS
* 0.39 pF, five times the NMOS gate, so most of the swing reaches the gate
xccn tp gn sky130_fd_pr__cap_mim_m3_1 w=14 l=14
* 0.97 pF against about 0.25 pF of PMOS gate
xccp tn gp sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* 10 kohm: 4 ns with the gate node, far above the tank's 520 ohm. At 20 kohm its own
* noise on the gate was a tenth of the FM term at ss_hot.
xrgn gn vbn vss sky130_fd_pr__res_high_po w=0.35 l=9.6
* 5 kohm: the larger PMOS gate node needs a lower resistance to keep the CM loop pole high
xrgp gp vbp vss sky130_fd_pr__res_high_po w=1.41 l=19.5

* CLASS-C SOURCE NETWORKS
* about 180 ohm with its contact heads, 0.19 V at 1.05 mA
xrsn sn vss vss sky130_fd_pr__res_high_po w=5.73 l=1.9
* 10.8 pF: 2 ns with the 180 ohm network, five RF periods. The 36 pF first used (4.3 ns)
* let the envelope squeg at 40 MHz.
xcsn sn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6
xrsp vdd sp vss sky130_fd_pr__res_high_po w=5.73 l=1.9
xcsp vdd sp sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6

.ends frolc_core
