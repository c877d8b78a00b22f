* frolc_pbias
.subckt frolc_pbias en vcm vmid vpre vbp tp tn vdd vss

* ENABLE
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* holds the core PMOS gate at VDD while EN is low
xoff vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* START-UP KICK
* PMOS replica, sunk by nbias on VBP. It is small against MP, so about 100 uA asks
* for the strong PMOS drive that the triode-limited half cycle needs. Like nbias, every
* current and conductance here is four times what the loop needs, so that VBP is quiet
* at 1 MHz. More MIM on VBP at the old currents took the loop's gain away instead.
xmr vbp vbp sr vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 0.8 kohm: the pair current drops across it too, which widens the loop's range on VBP
xrsr vdd sr vss sky130_fd_pr__res_high_po w=2.85 l=6.1
xcb vbp vdd sky130_fd_pr__cap_mim_m3_1 w=44 l=44

* COMMON-MODE LOOP
* No filter on VCM: the loop must follow the NMOS current as the nbias sense pair relaxes
* it, so it is kept fast and its gain low instead of slow and high.
* TAIL REFERENCE
* local 100 uA reference, three times mirrored; it sets only the loop gain, never the core current
xsw tref enb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrtr tref td vss sky130_fd_pr__res_high_po w=1.41 l=47
xmtd td td vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmt vtail td vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 m=3 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtoff td enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ERROR PAIR
* 1 kohm degeneration sets the loop gain near 3 with the plant's gain of about 15. Long and
* wide for the flicker noise, which moved the
* tank common mode at 1 MHz. At ss_cold the tail still sits near 55 mV, with XMT in triode.
xm1 pm vcm d1 vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 m=16 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm2 vbp vmid d2 vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 m=16 ad=1.74 as=1.74 pd=12.58 ps=12.58
xr1 d1 vtail vss sky130_fd_pr__res_high_po w=2.85 l=8.3
xr2 d2 vtail vss sky130_fd_pr__res_high_po w=2.85 l=8.3
* M1's current is mirrored back onto VBP, so the loop can weaken the PMOS as well as strengthen it
xpm1 pm pm vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpm2 vbp pm vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* PRECHARGE CLAMP
* holds TP and TN at VPRE, the unfiltered VDD/2 tap, while EN is low. Low threshold, because
* the gate sees only about VDD/2 over it: standard devices left the tank 0.13 to 0.18 V off
* after 100 ns at ss. Clamped to the filtered VMID instead, the leakage of MP lifted VMID by
* 38 mV at ss_hot, and the swing after a re-enable came back 3% low.
xcp tp enb vpre vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcn tn enb vpre vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends frolc_pbias
