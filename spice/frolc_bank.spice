* frolc_bank
.subckt frolc_bank tp tn band0 band1 band2 vmid vdd vss
* FIXED PART
* 0.37 pF across the tank sets the top band; two halves with their bottom plates on opposite nodes.
* It was 0.48 pF until the drawn core, bank and varactor added about 0.1 pF of their own.
xfp tp tn sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
xfn tn tp sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6

* SWITCHED UNITS
xu0 tp tn band0 vmid vdd vss frolc_bank_unit
xu1a tp tn band1 vmid vdd vss frolc_bank_unit
xu1b tp tn band1 vmid vdd vss frolc_bank_unit
xu2a tp tn band2 vmid vdd vss frolc_bank_unit
xu2b tp tn band2 vmid vdd vss frolc_bank_unit
xu2c tp tn band2 vmid vdd vss frolc_bank_unit
xu2d tp tn band2 vmid vdd vss frolc_bank_unit
.ends frolc_bank

.subckt frolc_bank_unit tp tn on vmid vdd vss
* 65 fF a side, 32 fF across the tank when the switch is on: a 30 MHz step
xca tp a sky130_fd_pr__cap_mim_m3_1 w=5.7 l=5.7
xcb tn b sky130_fd_pr__cap_mim_m3_1 w=5.7 l=5.7
* 20 um: 35 ohm on, a unit Q near 40
xsw a on b vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58

* SWITCH NODE BIAS
* 150 kohm pulls, far above the 1.4 kohm of the unit MIM at 2.45 GHz
xpa a s vss sky130_fd_pr__res_high_po w=0.35 l=160
xpb b s vss sky130_fd_pr__res_high_po w=0.35 l=160
* Off, a transmission gate ties s to VMID, the filtered VDD/2 of the varactor reference, so
* the switch nodes swing about VDD/2: at ff_cold, 1.33 V peak differential, the band bench
* reads a 1.56 V peak on them. On, s goes to VSS. No DC flows in either state. The first pull-up, an
* NMOS a threshold below VDD, left s near 1.5 V at ff_cold and the nodes peaked at 2.06 V.
xinvn onb on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvp onb on vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xtgn vmid onb s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtgp vmid on s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpd s on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends frolc_bank_unit
