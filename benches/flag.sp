frolc amplitude flag: detector and StrongARM fed at 2.45 GHz through 50 ohm

.include ../spice/frolc_cmsense.spice
.include ../spice/frolc_peakdet.spice
.include ../spice/frolc_strongarm.spice

* SUPPLIES
vdet vddd 0 {vdd}
vcmp vddc 0 {vdd}
vlog vddl 0 {vdd}

* TANK DRIVE
* Amplitude schedule in volts peak differential: 0.35 V, then 0.5 V. The trip point is
* swept on a slow ramp by make sweep-trip, outside the sign-off run.
vamp amp 0 pwl(0 0.35 312.5n 0.35 313.5n 0.5)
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

.save v(vddl) v(q) i(vivcm) i(vdet) i(vcmp) i(vref)

.control
set num_threads=1
tran 10p 630n 0 40p

let period = 31.25e-9
let half = v(vddl)[0]/2
let qhigh = v(q) gt half

* DECISIONS
* Eight at 0.35 V (edges 2 to 9) and eight at 0.5 V (edges 12 to 19), each read from the
* flip-flop 1 ns before the next edge.
let nlow = 0
let nhigh = 0
let nread = 0
foreach k 2 3 4 5 6 7 8 9 12 13 14 15 16 17 18 19
  let tread = ($k + 1)*period - 1e-9
  let window = (time gt (tread - 2e-9))*(time lt tread)
  if vecmax(window) > 0
    let nread = nread + 1
    let alllow = vecmin(qhigh + 2*(1 - window))
    let allhigh = 1 - vecmax(qhigh*window)
    if $k < 10
      let nlow = nlow + alllow
    else
      let nhigh = nhigh + allhigh
    end
  end
end
let setflag = 0
let clearflag = 0
if nread = 16
  if nlow = 8
    let setflag = 1
  end
  if nhigh = 8
    let clearflag = 1
  end
end
echo "set_350mv = $&setflag"
echo "clear_500mv = $&clearflag"

* CURRENTS
* Averages over the 0.35 V decisions, from the integral of each current.
let settled = (time gt 62.5e-9)*(time lt 312.5e-9)
let span = 250e-9
let qvcm = integ(i(vivcm)*settled)
let qdet = integ(i(vdet)*settled)
let qcmp = integ(i(vcmp)*settled)
let qref = integ(i(vref)*settled)
let last = length(time) - 1
let vcm_ua = 1e6*qvcm[last]/span
let det_ua = -1e6*qdet[last]/span
let cmp_ua = -1e6*qcmp[last]/span
let vrefamp_ua = 1e6*qref[last]/span
echo "vcm_ua = $&vcm_ua"
echo "det_ua = $&det_ua"
echo "cmp_ua = $&cmp_ua"
echo "vrefamp_ua = $&vrefamp_ua"
.endc
.end
