* frolc_varactor
.subckt frolc_varactor tp tn vtune vmid vpre vdd vss

* ALWAYS-ON REFERENCE
* six 150 kohm segments, 2 uA at 1.8 V; taps at 4/6 (1.2 V) for the varactor gates and 3/6 for VDD/2.
* The 3/6 tap itself (VPRE) feeds the precharge clamp, so that the leakage of MP, which the
* clamp sinks while EN is low, stays off the filtered VMID of the common-mode loop.
xr1 vdd r5 vss sky130_fd_pr__res_high_po w=0.35 l=160
xr2 r5 r4 vss sky130_fd_pr__res_high_po w=0.35 l=160
xr3 r4 vpre vss sky130_fd_pr__res_high_po w=0.35 l=160
xr4 vpre r2 vss sky130_fd_pr__res_high_po w=0.35 l=160
xr5 r2 r1 vss sky130_fd_pr__res_high_po w=0.35 l=160
xr6 r1 vss vss sky130_fd_pr__res_high_po w=0.35 l=160

* REFERENCE FILTERS
* 300 kohm and 10 pF: 53 kHz, far below the 1 MHz offset
xrfg r4 vgb vss sky130_fd_pr__res_high_po w=0.35 l=320
xcfg vgb vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 m=2
xrfm vpre vmid vss sky130_fd_pr__res_high_po w=0.35 l=320
xcfm vmid vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 m=2

* TUNING NODE
* About 100 ohm: the 1 kohm of the loop filter already takes most of the VT noise budget.
* 20 pF keeps the second harmonic of the well current off the pin, 1.6 ohm against 100 ohm
* at 4.9 GHz, the isolation that 20 kohm with 0.2 pF gave.
xrvt vtune vt vss sky130_fd_pr__res_high_po w=5.73 l=0.6
xcvt vt vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 m=4

* VARACTORS
* 87 units of 5 x 0.18 um a side, short channel for Q; gates on their own bias, wells on VT
xvp gp vt vss sky130_fd_pr__cap_var_lvt w=5 l=0.18 m=87
xvn gn vt vss sky130_fd_pr__cap_var_lvt w=5 l=0.18 m=87
* 3 pF, four times the varactor's largest capacitance, so the series loss of range stays under 20%
xcp tp gp sky130_fd_pr__cap_mim_m3_1 w=39 l=39
xcn tn gn sky130_fd_pr__cap_mim_m3_1 w=39 l=39
* 100 kohm gate feeds; their noise and the gate node capacitance set the FM term
xrbp vgb gp vss sky130_fd_pr__res_high_po w=0.35 l=100
xrbn vgb gn vss sky130_fd_pr__res_high_po w=0.35 l=100
.ends frolc_varactor
