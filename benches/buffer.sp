frolc LO buffers on both tank nodes

.include ../spice/frolc_buffer.spice
.include ../spice/frolc_tspc.spice
.include ../spice/frolc_div2.spice

.param vcm = {vdd/2}
.param rtank = 260
.param flo = 2.45g

* TANK
* 2.45 GHz at 0.4 V peak a node in antiphase, each node through the tank's impedance
vsrcp srcp 0 dc {vcm} sin({vcm} -0.4 {flo})
vsrcn srcn 0 dc {vcm} ac 1 sin({vcm} 0.4 {flo})
rsrcp srcp tp {rtank}
rsrcn srcn tn {rtank}
ven ens 0 {vdd}
ren ens en 1k

* BUFFERS
* The TN side also drives the divider, so it carries the heavier load.
vbufp vbufp 0 {vdd}
vbufn vbufn 0 {vdd}
vdiv vdiv 0 {vdd}
xbufp tp lop en vbufp 0 frolc_buffer
xbufn tn lon en vbufn 0 frolc_buffer
cpinp lop 0 20f                   $ LO pin load
cpinn lon 0 20f                   $ LO pin load
cwpinp lop 0 5f                   $ wire to the LO pin
cwpinn lon 0 5f                   $ wire to the LO pin
xtspc lon div2 vdiv 0 frolc_tspc
xdiv4 div2 div4 vdiv 0 frolc_div2
xdiv8 div4 div8 vdiv 0 frolc_div2
xdiv16 div8 div16 vdiv 0 frolc_div2
cload div16 0 10f                 $ counter clock pin, buffer and wire

* DISABLED BUFFER
* EN low with the tank node held at its common mode, as the tank clamp does
vsrco srco 0 {vcm}
rsrco srco tno {rtank}
vbufo vbufo 0 {vdd}
xbufo tno loo eno vbufo 0 frolc_buffer
reno eno 0 1k
cpino loo 0 25f                   $ LO pin and wire

* ENABLED DURING THE RUN
* EN rises at 2 ns while the tank already swings, which shows the start-up of the self-bias.
vsrcw srcw 0 dc {vcm} sin({vcm} 0.4 {flo})
rsrcw srcw tnw {rtank}
vbufw vbufw 0 {vdd}
venw enws 0 pwl(0 0 2n 0 2.05n {vdd})
renw enws enw 1k
xbufw tnw low enw vbufw 0 frolc_buffer
cpinw low 0 25f                   $ LO pin and wire

.control
set num_threads=1
save v(lop) v(lon) v(loo) v(low) v(srcn) v(tn) v(vbufn) i(vbufn) i(vbufo)
tran 5p 40n
let half = v(vbufn)[0]/2
let period = 1/2.45e9

* SUPPLY CURRENT
* Sixteen LO periods, so the divider's alternating clock load averages out.
let lo_current = 1
meas tran lo_current avg i(vbufn) from=20n to=26.5306n
let idd_ma = -1000*lo_current
echo "idd_ma = $&idd_ma"

* DUTY CYCLE AND SKEW
* Two LO cycles on each side, because the divider's clock load alternates between them.
let lon_rise1 = -1
let lon_rise2 = -1
let lon_rise3 = -1
let lon_fall1 = -1
let lon_fall2 = -1
let lop_rise1 = -1
let lop_rise2 = -1
let lop_rise3 = -1
let lop_fall1 = -1
let lop_fall2 = -1
meas tran lon_rise1 when v(lon)=$&half rise=1 td=30n
meas tran lon_rise2 when v(lon)=$&half rise=2 td=30n
meas tran lon_rise3 when v(lon)=$&half rise=3 td=30n
meas tran lon_fall1 when v(lon)=$&half fall=1 td=$&lon_rise1
meas tran lon_fall2 when v(lon)=$&half fall=1 td=$&lon_rise2
meas tran lop_rise1 when v(lop)=$&half rise=1 td=30n
meas tran lop_rise2 when v(lop)=$&half rise=2 td=30n
meas tran lop_rise3 when v(lop)=$&half rise=3 td=30n
meas tran lop_fall1 when v(lop)=$&half fall=1 td=$&lop_rise1
meas tran lop_fall2 when v(lop)=$&half fall=1 td=$&lop_rise2
let duty_pct = 0
let duty_lop_pct = 0
let skew_ps = 1000
if lon_rise1 > 0 and lon_rise2 > lon_fall1 and lon_rise3 > lon_fall2 and lop_rise1 > 0 and lop_rise2 > lop_fall1 and lop_rise3 > lop_fall2
  let duty_pct = 100*(lon_fall1 - lon_rise1 + lon_fall2 - lon_rise2)/(lon_rise3 - lon_rise1)
  let duty_lop_pct = 100*(lop_fall1 - lop_rise1 + lop_fall2 - lop_rise2)/(lop_rise3 - lop_rise1)
  let cycles = (lon_rise1 - lop_rise1)/period
  let skew_ps = 1e12*(cycles - floor(cycles) - 0.5)*period
end
echo "duty_pct = $&duty_pct"
echo "duty_lop_pct = $&duty_lop_pct"
echo "skew_ps = $&skew_ps"

* DISABLED CURRENT AND LEVEL
let off_current = 1
let off_level = 0
meas tran off_current avg i(vbufo) from=20n to=40n
meas tran off_level min v(loo) from=20n to=40n
let idd_off_na = -1e9*off_current
let off_level_v = off_level
echo "idd_off_na = $&idd_off_na"
echo "off_level_v = $&off_level_v"

* START-UP FROM EN
* Time from the EN edge to the tenth full LO cycle, so a slow or ringing bias shows.
let wake_edge = -1
meas tran wake_edge when v(low)=$&half rise=10 td=2.05n
let wake_ns = 1000
if wake_edge > 0
  let wake_ns = 1e9*(wake_edge - 2.05e-9) - 9e9*period
end
echo "wake_ns = $&wake_ns"

* INPUT ADMITTANCE
* Small signal at the operating point, so an estimate of the load on the tank node.
ac lin 1 2.45g 2.45g
let admittance = (v(srcn) - v(tn))/(260*v(tn))
let cin_ff = 1e15*imag(admittance)/(2*3.14159265*2.45e9)
let rin_kohm = 1e-3/real(admittance)
echo "cin_ff = $&cin_ff"
echo "rin_kohm = $&rin_kohm"
.endc

.end
