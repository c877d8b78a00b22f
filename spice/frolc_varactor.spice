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
* Gate oxide in the two outer columns of the capacitor grid, where 10 pF MIMs used to be.
* VGB takes about 50 pF, the most the columns hold beside VMID. It is the far end of the gate
* feeds, and at 1 MHz its 3.2 kohm adds to their 1 kohm of common mode. VMID takes about 13 pF,
* 40 kHz with 300 kohm.
xrfg r4 vgb vss sky130_fd_pr__res_high_po w=0.35 l=320
xcgw vss vgb vss vss sky130_fd_pr__nfet_01v8 w=25 l=8 m=30
xcgn vss vgb vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 m=6
xrfm vpre vmid vss sky130_fd_pr__res_high_po w=0.35 l=320
xcmw vss vmid vss vss sky130_fd_pr__nfet_01v8 w=25 l=8 m=6
xcmn vss vmid vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 m=6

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
* 1.9 kohm gate feeds tie the gates to VGB. Fed through the 100 kohm first used, the gates
* followed the tank common mode through the 3 pF MIMs above 0.4 MHz, and with it the flicker
* noise of the bias blocks, at the full Kvco. Now about a tenth of the tank common mode reaches
* them at 1 MHz, set mostly by the 3.2 kohm of VGB's filter. The feeds take 9 to 11% of the
* tank loss. At 3.9 kohm their own noise was a sixth of the FM term at ss_hot.
xrbp vgb gp vss sky130_fd_pr__res_high_po w=0.35 l=1
xrbn vgb gn vss sky130_fd_pr__res_high_po w=0.35 l=1
.ends frolc_varactor
