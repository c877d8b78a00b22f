* frolc_vco
.subckt frolc_vco tp tn vtune band0 band1 band2 en vrefamp lop lon vpk vrep vdd vss

* TANK
xcoil tp tn frolc_coil
xvar tp tn vtune vmid vpre vdd vss frolc_varactor
xbank tp tn band0 band1 band2 vmid vdd vss frolc_bank

* CORE AND BIAS
xcore tp tn vbn vbp sn vdd vss frolc_core
xnb en sn vbn vbp vdd vss frolc_nbias
xpb en vcm vmid vpre vbp tp tn vdd vss frolc_pbias
xcms tp tn vcm vss frolc_cmsense

* TANK LOADS
* each chain inverts, so LOP is taken from TN
xbufp tn lop en vdd vss frolc_buffer
xbufn tp lon en vdd vss frolc_buffer
xdet tp tn vcm vrefamp vpk vrep en vdd vss frolc_peakdet

* TANK WIRING
* Routes between the leaves, which signoff does not extract. The floorplan puts the
* varactor and the bank 166 um (TP) and 178 um (TN) of route from the core, and about
* 100 um more reach the buffers and the detector: 2 um metal 4 at 0.085 fF/um.
Cwtp tp vss 23f
Cwtn tn vss 24f
.ends frolc_vco
