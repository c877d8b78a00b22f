* frolc_cmsense and frolc_core as an extraction writes them: segments and swapped channel ends
.subckt frolc_cmsense tp tn vcm vss
X1 tp net_4_2_10_5 vss sky130_fd_pr__res_high_po_0p35 l=9.6
X2 net_4_2_10_5 vcm vss sky130_fd_pr__res_high_po_0p35 l=9.6
X3 vcm tn vss sky130_fd_pr__res_high_po_0p35 l=19.2
.ends
.subckt frolc_core tp tn vbn vbp sn vdd vss
X0 sp gp tp vdd sky130_fd_pr__pfet_01v8 ad=0.825 as=0.825 l=0.15 pd=5.33 ps=5.33 w=5 m=32
X2 sn gn tn vss sky130_fd_pr__nfet_01v8 ad=0.825 as=0.825 l=0.15 pd=5.33 ps=5.33 w=5 m=8
X11 sn sn sn vss sky130_fd_pr__nfet_01v8 ad=0.825 as=11.55 l=0.15 pd=5.33 ps=74.62 w=5
X19 vbn gn vss sky130_fd_pr__res_high_po_0p35 l=19.2
X56 tp gn sky130_fd_pr__cap_mim_m3_1 l=14 w=14
.ends
