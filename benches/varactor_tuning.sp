frolc_varactor tuning capacitance at 2.45 GHz

* Two varactor blocks on balanced 1 V differential drives at the tank common mode, one at each
* end of the VTUNE range. The current into TP over the drive gives the effective differential
* capacitance, and its change from VTUNE 0.3 V to 1.5 V sets the span of one band.
vdd vdd 0 {vdd}
vss vss 0 0

vtunelow vtunelow 0 0.3
vtplow tplow 0 dc 0.9 ac 0.5
vtnlow tnlow 0 dc 0.9 ac 0.5 180
xlow tplow tnlow vtunelow vmidlow vprelow vdd vss frolc_varactor

vtunehigh vtunehigh 0 1.5
vtphigh tphigh 0 dc 0.9 ac 0.5
vtnhigh tnhigh 0 dc 0.9 ac 0.5 180
xhigh tphigh tnhigh vtunehigh vmidhigh vprehigh vdd vss frolc_varactor

.control
set num_threads=1
ac lin 1 2.45g 2.45g
let clow = imag(-i(vtplow)) / (2 * pi * 2.45e9)
let chigh = imag(-i(vtphigh)) / (2 * pi * 2.45e9)
let span = real((clow - chigh) * 1e15)
let cmax = real(clow * 1e15)
let cmin = real(chigh * 1e15)
echo "tuning_ff = $&span"
echo "c_max_ff = $&cmax"
echo "c_min_ff = $&cmin"
.endc
.end
