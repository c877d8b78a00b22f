* frolc_cmsense
.subckt frolc_cmsense tp tn vcm vss
* 20k a side, 40k across the tank: about 1.3% of its 520 ohm loss
xrp tp vcm vss sky130_fd_pr__res_high_po w=0.35 l=19.2
xrn tn vcm vss sky130_fd_pr__res_high_po w=0.35 l=19.2
.ends frolc_cmsense
