frolc oscillator dev bench
.include ../spice/frolc_vco.spice
vsup vdds 0 {vdd}
rsup vdds vdd 0.5
ven ens 0 pulse(0 {vdd} 5n 0.5n 0.5n 1 2)
ren ens en 50
vtune vts 0 {vt}
rtune vts vtune 1k
vb0 b0 0 {b0}
vb1 b1 0 {b1}
vb2 b2 0 {b2}
vref vrs 0 0.2125
rref vrs vrefamp 1k
xv tp tn vtune b0 b1 b2 en vrefamp lop lon vpk vrep vdd 0 frolc_vco
clop lop 0 20f
clon lon 0 20f
.param vt=0.9 b0=1 b1=1 b2=0
.ic v(tp)={vdd/2+0.0005} v(tn)={vdd/2-0.0005}
.control
set num_threads=1
save v(tp) v(tn) v(xv.vcm) i(vsup) v(xv.vbn) v(xv.vbp) v(xv.sn) v(xv.xcore.sp) v(xv.vmid) v(xv.xcore.gp) v(xv.xcore.gn)
tran 5p 150n
let vd = v(tp)-v(tn)
meas tran vmax max vd from=130n to=150n
meas tran t1 when vd=0 rise=1 td=120n
meas tran t2 when vd=0 rise=21 td=120n
let f = 20/(t2-t1)/1e6
echo "f_mhz = $&f"
meas tran idd avg i(vsup) from=130n to=150n
meas tran vcmavg avg v(xv.vcm) from=130n to=150n
meas tran vbn avg v(xv.vbn) from=130n to=150n
meas tran vbp avg v(xv.vbp) from=130n to=150n
meas tran sn avg v(xv.sn) from=130n to=150n
meas tran sp avg v(xv.xcore.sp) from=130n to=150n
meas tran vmid avg v(xv.vmid) from=130n to=150n
meas tran gp avg v(xv.xcore.gp) from=130n to=150n
meas tran gn avg v(xv.xcore.gn) from=130n to=150n
wrdata osc.txt vd
.endc
.end
