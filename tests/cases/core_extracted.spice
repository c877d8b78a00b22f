* a drawn core as Magic writes it, for the noise model's reader
.subckt frolc_core tp tn vbn vbp sn vdd vss
X0 sp gp tp vdd sky130_fd_pr__pfet_01v8 ad=0.825 as=0.825 l=0.15 pd=5.33 ps=5.33 w=5 m=32
X2 sn gn tn vss sky130_fd_pr__nfet_01v8 ad=0.825 as=0.825 l=0.15 pd=5.33 ps=5.33 w=5 m=8
X6 sp sp sp vdd sky130_fd_pr__pfet_01v8 ad=0.825 as=31.35 l=0.15 pd=5.33 ps=202.53999 w=5
X19 vbn gn vss sky130_fd_pr__res_high_po_0p35 l=19.2
X20 vss sn vss sky130_fd_pr__res_high_po_5p73 l=1.9
X23 tn gp sky130_fd_pr__cap_mim_m3_1 l=22 w=22
X25 vbp gp vss sky130_fd_pr__res_high_po_1p41 l=19.5
X56 tp gn sky130_fd_pr__cap_mim_m3_1 l=14 w=14
Cw4 gn tp 1.72159e-14
Cw9 gp tn 4.18364e-14
.ends frolc_core
