* frolc_buffer
.subckt frolc_buffer in out en vdd vss

* INPUT COUPLING
* The two gates are coupled separately because Vthn + |Vthp| reaches 1.6 V at ss -40 C, so an
* inverter biased at its own trip point would sit in weak inversion with no gain at 3.2 GHz.
xccn in gaten sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8            $ 7.6 fF, with xccp holds the tank load under 8 fF
xccp in gatep sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6            $ 6.1 fF, the smaller gate of the pair
Cwgaten gaten vss 0.4f                                           $ wire and MIM bottom plate
Cwgatep gatep vss 0.4f                                           $ wire and MIM bottom plate

* FIRST STAGE
* The feedback is split by a MIM to ground, so the gate sees 120k with no Miller division.
* EN low opens the foot, so FIRST rises to VDD and the PMOS fingers leak with no drain-source voltage.
xrf1 first mid vss sky130_fd_pr__res_high_po w=0.35 l=60         $ 56k
xcm mid vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5                   $ 53 fF, grounds the feedback at RF
xrf2 mid gaten vss sky130_fd_pr__res_high_po w=0.35 l=130        $ 120k, keeps the tank loss above 50k
xrb1 gatep pbias vss sky130_fd_pr__res_high_po w=0.35 l=100      $ 93k, isolates the gate from the mirror
xn1 first gaten foot1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58        $ gain 2 at 3.2 GHz, ss -40 C
xf1 foot1 en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58             $ twice xn1, 4% less swing at 3.2 GHz, ss -40 C
xp1a first gatep vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ 1 um fingers have the lowest |Vth|
xp1b first gatep vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1c first gatep vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1d first gatep vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cwfirst first vss 0.3f                                           $ wire

* SECOND STAGE
xc2n first gate2n sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8          $ same coupling as the first stage
xc2p first gate2p sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
Cwgate2n gate2n vss 0.3f                                         $ wire and MIM bottom plate
Cwgate2p gate2p vss 0.3f                                         $ wire and MIM bottom plate
xr2 gate2n second vss sky130_fd_pr__res_high_po w=0.35 l=40      $ 37k, off the tank so Miller loss is harmless
xrb2 gate2p pbias vss sky130_fd_pr__res_high_po w=0.35 l=60      $ 56k
xn2 second gate2n foot2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ copy of the first stage
xf2 foot2 en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2a second gate2p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2b second gate2p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2c second gate2p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2d second gate2p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cwsecond second vss 0.3f                                         $ wire

* PMOS BIAS
* Each stage carries four times the reference. EN low opens the reference and pulls PBIAS to VDD.
xpr pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ one finger of the stage PMOS
xrr pbias rref vss sky130_fd_pr__res_high_po w=0.35 l=28         $ 26k, about 20 uA at tt
xnr rref en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58              $ small drop against xrr
xpu pbias en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ minimum, only holds PBIAS
Cwpbias pbias vss 0.5f                                           $ wire

* THIRD STAGE
* AC coupled and biased at its own trip point, so the duty cycle does not depend on the DC level
* of the class-A stages. EN low opens the foot and lifts THIRD.
* The NMOS is one wide finger because the model gives a 0.84 um finger 24 mV of Vth mismatch,
* which set most of the duty spread at ss -40 C. Twice the old unit inverter for the same reason.
xc3 second gate3 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6          $ 15 fF
Cwgate3 gate3 vss 0.3f                                           $ wire and MIM bottom plate
xr3 gate3 third vss sky130_fd_pr__res_high_po w=0.35 l=30        $ 28k
xp3a third gate3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp3b third gate3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp3c third gate3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp3d third gate3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn3 third gate3 foot3 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94   $ 13 mV Vth sigma
xf3 foot3 en vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02       $ four times xn3 so the trip point moves little
xu3 third en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ minimum, only holds THIRD
Cwthird third vss 0.3f                                           $ wire

* OUTPUT STAGES
* The third stage gives a duty cycle near its trip point over VDD, 48% at ss -40 C and 50% at 85 C.
* The fourth stage is slower than the fifth, so their rise and fall imbalance lifts the duty by 1 to
* 2% at every corner rather than adding to that drift. OUT is the inverse of IN.
* FOURTH is low with EN low, so its PMOS has the full supply across it. At L = 0.17 um it leaks
* about 2 nA/um at ff 85 C against 26 nA/um at 0.15 um, for a fifth less drive.
xp4a fourth third vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.17 ad=0.348 as=0.348 pd=2.98 ps=2.98
xp4b fourth third vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.17 ad=0.348 as=0.348 pd=2.98 ps=2.98
xp4c fourth third vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.17 ad=0.348 as=0.348 pd=2.98 ps=2.98
xn4 fourth third vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1    $ one finger for matching, sets the duty
Cwfourth fourth vss 0.3f                                         $ wire
xp5a out fourth vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp5b out fourth vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp5c out fourth vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp5d out fourth vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp5e out fourth vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp5f out fourth vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp5g out fourth vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn5a out fourth vss vss sky130_fd_pr__nfet_01v8 w=0.98 l=0.15 ad=0.2842 as=0.2842 pd=2.54 ps=2.54
xn5b out fourth vss vss sky130_fd_pr__nfet_01v8 w=0.98 l=0.15 ad=0.2842 as=0.2842 pd=2.54 ps=2.54
xn5c out fourth vss vss sky130_fd_pr__nfet_01v8 w=0.98 l=0.15 ad=0.2842 as=0.2842 pd=2.54 ps=2.54

.ends frolc_buffer
