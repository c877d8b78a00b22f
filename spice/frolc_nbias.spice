* frolc_nbias
.subckt frolc_nbias en sn vbn vkick vdd vss

* ENABLE
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsw ref enb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* holds the core gate at VSS while EN is low
xoff vbn enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* REFERENCE
* Every current and conductance of this block is four times what the loops need. The noise
* current of a bias device grows as the root of its current and the node impedances fall with
* it, so the noise on VBN at 1 MHz falls as the root. At one unit the bias noise led the FM term.
* Low-threshold PMOS throughout: at ss, 85 C and 1.62 V a standard PMOS diode took 1.0 V
* of Vsg and left a low unit. 31 kohm under the diode gives a unit of about 40 uA at tt.
xrpd pd vss vss sky130_fd_pr__res_high_po w=1.41 l=132
xpd pd pd ref vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 11 units into the replica: the most gate drive the loop can ask for. At ss, 85 C the core
* needs VBN near 1.0 V, so this source must stay saturated up to about 1.1 V; the first
* sense pair fed VBN from its own drain and could not rise above 0.88 V.
xpmax vbn pd ref vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 m=22 ad=2.32 as=2.32 pd=16.58 ps=16.58
* replica of MN: 5 um fingers (narrow ones mirror high) at twice the length over a quarter of
* twice 16 x the core's source resistor, so it runs at about 1/8 of the core current.
* The loop sets the core current, so the ratio only scales the bias block's own current.
xmb vbn vbn sb vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xrsb sb vss vss sky130_fd_pr__res_high_po w=2.85 l=11.2
* 8 pF bypass on the gate bias
xcb vbn vss sky130_fd_pr__cap_mim_m3_1 w=60 l=60

* CURRENT TARGET
* 67k over 8.4k: 0.2 V at 1.8 V, the source node at about 1.1 mA of core current. The 9% more
* tank loss of the gate feeds left the swing at ss_hot 1.4% over its limit at 1.05 mA.
xra ref vtg vss sky130_fd_pr__res_high_po w=1.41 l=296
xrt vtg vss vss sky130_fd_pr__res_high_po w=1.41 l=36.3
xct vtg vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* SENSE PAIR
* PMOS pair, since both gates sit near 0.15 V. While the core source node is below the
* target the 4-unit tail goes to VSS through XSA and the replica gets all of XPMAX, which
* gives the strong start-up drive. As the class-C current builds up the tail moves over
* to XSB, whose current is mirrored three times over to sink from VBN: balanced, the pair
* sinks 6 units and leaves 5 to the replica, its share at the target current; fully over,
* it sinks 12 of the 11 units and takes VBN down to the class-C floor.
xrsf sn snf vss sky130_fd_pr__res_high_po w=1.41 l=21
xcsf snf vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14
* holds the tail node at VSS while EN is low; left floating, it stalled the simulator
xtloff tl enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xptl tl pd ref vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 m=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsa vss snf tl vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 m=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsb sd vtg tl vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 m=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* low-threshold mirror, so its diode leaves XSB out of triode at ss, 85 C
xnd sd sd vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xns vbn sd vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 m=6 ad=2.32 as=2.32 pd=16.58 ps=16.58

* KICK
* sinks the PMOS replica current in pbias
* 3 um long: a short device with the same current from VBN 0.9 to 1.3 V had four times the
* noise, and its flicker noise on VBP led the tank common mode at 1 MHz. The resistor under it is
* half the old one. At a quarter the common-mode loop, with its gain of 3, left the tank 0.12 V
* over VMID at ss_hot, and the weaker kick leaves 0.09 V, 4% more swing and 1 dB less phase
* noise there.
xmk vkick vbn sk vss sky130_fd_pr__nfet_01v8 w=10 l=3 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrsk sk vss vss sky130_fd_pr__res_high_po w=5.73 l=8
.ends frolc_nbias
