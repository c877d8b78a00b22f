* frolc_tspc
.subckt frolc_tspc clk q vdd vss

* INPUT STAGE
xp1 a1 state vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58        $ series pair must charge A in half a 3.2 GHz period
xp2 a clk a1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xn1 a state vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ minimum
Cwa a vss 0.2f                                                   $ wire

* PRECHARGE STAGE
* B must precharge within a clock low phase whose low level stays near 0.2 V at ss -40 C with low MIM
* capacitance. A single 0.84 um device leaves B half charged there, and the stage divides by three.
xp3a b clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58              $ 1 um fingers have the lowest |Vth|
xp3b b clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2 b a b1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                  $ series pair discharges B early in the high phase
xn3 b1 clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cwb b vss 0.2f                                                   $ wire

* OUTPUT STAGE
* STATE feeds back to the input stage, so the flip-flop toggles on each rising clock edge.
xp4 state b vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xn4 state clk c1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn5 c1 b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cwstate state vss 0.2f                                           $ wire

* OUTPUT BUFFER
* Keeps the next stage's clock load off the dynamic STATE node.
xp6 q state vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn6 q state vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cwq q vss 0.5f                                                   $ wire to the first static stage

.ends frolc_tspc
