* frolc_nbias
.subckt frolc_nbias en sn vbn vkick vdd vss

* ENABLE
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsw ref enb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* holds the core gate at VSS while EN is low
xoff vbn enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* REFERENCE
* 250 kohm: a 5 uA floor that leaves the core in class-C once the sense pair lets go
xrref ref vbn vss sky130_fd_pr__res_high_po w=0.35 l=250
* replica of MN at 1/16 with 16 x its source resistor; 2.5 um fingers, since narrower ones mirror high
xmb vbn vbn sb vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.73 as=0.73 pd=5.58 ps=5.58
xrsb sb vss vss sky130_fd_pr__res_high_po w=0.69 l=5.6
* 2 pF bypass on the gate bias
xcb vbn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* CURRENT TARGET
* 275k over 32k: 0.19 V at 1.8 V, the source node at about 1.05 mA of core current
xra ref vtg vss sky130_fd_pr__res_high_po w=0.35 l=296
xrt vtg vss vss sky130_fd_pr__res_high_po w=0.35 l=34.5
xct vtg vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* SENSE PAIR
* PMOS pair, since both gates sit near 0.15 V. While the core source node is below the
* target the pair steers its 80 uA tail into the replica, which gives the strong start-up
* drive; as the class-C current builds up the tail moves over and the gate bias relaxes.
xrsf sn snf vss sky130_fd_pr__res_high_po w=0.35 l=21
xcsf snf vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xrtl ref tl vss sky130_fd_pr__res_high_po w=0.69 l=17
xsa vbn snf tl vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsb vss vtg tl vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* KICK
* sinks the PMOS replica current in pbias at 0.6 of the NMOS replica current
xmk vkick vbn sk vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xrsk sk vss vss sky130_fd_pr__res_high_po w=0.69 l=6.3
.ends frolc_nbias
