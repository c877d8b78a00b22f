frolc trip-amplitude sweep: detector and StrongARM on a slow amplitude ramp at 2.45 GHz

.include ../spice/frolc_cmsense.spice
.include ../spice/frolc_peakdet.spice
.include ../spice/frolc_strongarm.spice

* SUPPLIES
vdet vddd 0 {vdd}
vcmp vddc 0 {vdd}
vlog vddl 0 {vdd}

* TANK DRIVE
* Amplitude in volts peak differential: 0.5 V settled for 250 ns, then a ramp down to
* 0.35 V over 3 us, 96 TCLK decisions of 1.56 mV each.
vamp amp 0 pwl(0 0.5 250n 0.5 3250n 0.35)
bsp srcp 0 v = {vdd/2} + 0.5*v(amp)*sin(1.5393804e10*time)
bsn srcn 0 v = {vdd/2} - 0.5*v(amp)*sin(1.5393804e10*time)
rsp srcp tp 50
rsn srcn tn 50

* TESTER PINS
vref refsrc 0 0.2125
rref refsrc vrefamp 1k
cref vrefamp 0 10p
vtclk clksrc 0 pulse(0 {vdd} 0 0.5n 0.5n 15.125n 31.25n)
rtclk clksrc clk 50
ven ensrc 0 {vdd}
ren ensrc en 1k

* DEVICE UNDER TEST
xsense tp tn vcm 0 frolc_cmsense
vivcm vcm vcmdet 0
xdet tp tn vcmdet vrefamp vpk vrep en vddd 0 frolc_peakdet
xcmp vpk vrep clk low vddc 0 frolc_strongarm

* NEXT STAGE
* Negative-edge flip-flop of the counter logic, as its D input and sampling edge
xflop clk low vddl 0 0 vddl vddl q sky130_fd_sc_hd__dfrtn_1

.save v(vddl) v(q)

.control
set num_threads=1
tran 10p 3260n 0 40p

let period = 31.25e-9
let half = v(vddl)[0]/2
let qhigh = v(q) gt half

* TRIP POINT
* Q high means the comparator read the swing as low. The trip is the first decision on
* the ramp that reads low, after the settled part has read the 0.5 V swing as above the
* threshold. The flip-flop captures on the falling TCLK edge, half a period after the
* decision, and the trip lies half a step above the decision's amplitude.
let late = time gt 250e-9
let tfirst = vecmin(time*qhigh*late + (1 - qhigh*late))
let edge = floor((tfirst - period/2)/period)*period
let above = vecmax((1 - qhigh)*(time gt 200e-9)*(time lt 250e-9))
if above > 0
  if edge > 250e-9
    let step = 0.15*period/3000e-9
    let trip = 1000*(0.5 - 0.15*(edge - 250e-9)/3000e-9 + step/2)
    echo "trip_mv = $&trip"
  else
    echo "the trip point lies outside the ramp"
  end
else
  echo "no decision read the 0.5 V swing as above the threshold"
end
.endc
.end
