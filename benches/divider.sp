frolc divide-by-16 chain from the TN buffer

.include ../spice/frolc_buffer.spice
.include ../spice/frolc_tspc.spice
.include ../spice/frolc_div2.spice

.param vcm = {vdd/2}
.param rtank = 260

* HARD CASE
* 3.2 GHz at 0.3 V peak on the tank node. The divider supply ramps up from 0 V after the
* buffer has settled, so the chain has to start dividing from its own power-up state.
vsrch srch 0 dc {vcm} sin({vcm} 0.3 3.2g)
rsrch srch tnh {rtank}
vbufh vbufh 0 {vdd}
vdivh vdivh 0 pwl(0 0 4n 0 5n {vdd})
venh enhs 0 {vdd}
renh enhs enh 1k
xbufh tnh loh enh vbufh 0 frolc_buffer
cpinh loh 0 20f                   $ LO pin load
cwpinh loh 0 5f                   $ wire to the LO pin
xtspch loh div2h vdivh 0 frolc_tspc
xdiv4h div2h div4h vdivh 0 frolc_div2
xdiv8h div4h div8h vdivh 0 frolc_div2
xdiv16h div8h div16h vdivh 0 frolc_div2
cloadh div16h 0 5f                $ counter flip-flop clock pin and buffer
cwloadh div16h 0 5f               $ wire to the counter

* NOMINAL CASE
* 2.45 GHz at 0.4 V peak, supplies split so the divider current can be read
vsrcn srcn 0 dc {vcm} sin({vcm} 0.4 2.45g)
rsrcn srcn tnn {rtank}
vbufn vbufn 0 {vdd}
vtspc vtspc 0 {vdd}
vstatic vstatic 0 {vdd}
venn enns 0 {vdd}
renn enns enn 1k
xbufn tnn lon enn vbufn 0 frolc_buffer
cpinn lon 0 20f                   $ LO pin load
cwpinn lon 0 5f                   $ wire to the LO pin
xtspcn lon div2n vtspc 0 frolc_tspc
xdiv4n div2n div4n vstatic 0 frolc_div2
xdiv8n div4n div8n vstatic 0 frolc_div2
xdiv16n div8n div16n vstatic 0 frolc_div2
cloadn div16n 0 5f                $ counter flip-flop clock pin and buffer
cwloadn div16n 0 5f               $ wire to the counter

.control
set num_threads=1
save v(div16h) v(div16n) v(vbufn) i(vtspc) i(vstatic)
tran 5p 48n
let half = v(vbufn)[0]/2

* RATIO AT 3.2 GHZ
* Four DIV16 periods from the third rising edge. A missed or extra input cycle moves the
* ratio by at least 0.25.
let hard_start = -1
let hard_stop = -1
meas tran hard_start when v(div16h)=$&half rise=3
meas tran hard_stop when v(div16h)=$&half rise=7
let ratio_3g2 = 0
if hard_start > 0 and hard_stop > hard_start
  let ratio_3g2 = 3.2e9*(hard_stop - hard_start)/4
end
echo "ratio_3g2 = $&ratio_3g2"

* RATIO AND CURRENT AT 2.45 GHZ
* Current is averaged over whole DIV16 periods, so every stage completes its cycles.
let nominal_start = -1
let nominal_stop = -1
meas tran nominal_start when v(div16n)=$&half rise=2
meas tran nominal_stop when v(div16n)=$&half rise=6
let ratio_2g45 = 0
let tspc_current = 1
let static_current = 1
if nominal_start > 0 and nominal_stop > nominal_start
  let ratio_2g45 = 2.45e9*(nominal_stop - nominal_start)/4
  meas tran tspc_current avg i(vtspc) from=$&nominal_start to=$&nominal_stop
  meas tran static_current avg i(vstatic) from=$&nominal_start to=$&nominal_stop
end
let idd_ma = -1000*(tspc_current + static_current)
let tspc_ma = -1000*tspc_current
let static_ma = -1000*static_current
echo "ratio_2g45 = $&ratio_2g45"
echo "idd_ma = $&idd_ma"
echo "tspc_ma = $&tspc_ma"
echo "static_ma = $&static_ma"
.endc

.end
