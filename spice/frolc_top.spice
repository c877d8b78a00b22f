* frolc_top
.subckt frolc_top vdd vss en vtune band0 band1 band2 lop lon div16 tclk trst_n tshort vrefamp
+ count0 count1 count2 count3 count4 count5 count6 count7 count8 count9 count10 count11 count12
+ done amplow
xvco tp tn vtune band0 band1 band2 en vrefamp lop lon vpk vrep vdd vss frolc_vco

* DIVIDE BY 16
xtspc lon div2 vdd vss frolc_tspc
xdiv4 div2 div4 vdd vss frolc_div2
xdiv8 div4 div8 vdd vss frolc_div2
xdiv16 div8 div16 vdd vss frolc_div2

* AMPLITUDE FLAG
xcmp vpk vrep tclk amp_low vdd vss frolc_strongarm

* TEST LOGIC
xlogic tclk trst_n tshort div16 amp_low done amplow count0 count1 count2 count3 count4 count5
+ count6 count7 count8 count9 count10 count11 count12 vdd vss frolc_logic
.ends frolc_top
