* leaf, extracted by Magic
.subckt leaf a b g vdd vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.8 pd=5.3 as=0.4 ps=2.7 w=5 l=0.15
X1 b g a vss sky130_fd_pr__nfet_01v8 ad=0.4 pd=2.7 as=0.8 ps=5.3 w=5 l=0.15
X2 a g b vss sky130_fd_pr__nfet_01v8 ad=0.8 pd=5.3 as=0.4 ps=2.7 w=4 l=0.15
X3 g vt vss sky130_fd_pr__cap_var_lvt w=5 l=0.18
X4 g vt vss sky130_fd_pr__cap_var_lvt w=5 l=0.18
X5 g vt vss sky130_fd_pr__cap_var_lvt w=5 l=0.18 m=2
X6 a b vss sky130_fd_pr__res_high_po_0p35 l=20
X7 b a vss sky130_fd_pr__res_high_po_0p35 l=20
C0 a vss 1.2e-15
.ends leaf
