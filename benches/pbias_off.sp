frolc_pbias core PMOS gate pulled up as EN falls

* EN falls at 5 ns while nbias still sinks the kick current from VBP; the kick stops within
* 2 ns as nbias shuts down. 0.3 pF stands for the gate of MP. TP, TN and VCM sit at their
* precharged levels, and VMID comes from the varactor's reference through 300 kohm and 10 pF.
vdd vdd 0 {vdd}
vss vss 0 0
ven en 0 pwl(0 {vdd} 5n {vdd} 5.5n 0)
vcm vcm 0 {vdd/2}
vref ref 0 {vdd/2}
rmid ref vmid 300k
cmid vmid 0 10p
vtp tp 0 {vdd/2}
vtn tn 0 {vdd/2}
ikick vbp 0 pwl(0 120u 5n 120u 7n 0)
cgate vbp vdd 0.3p
xpbias en vcm vmid vmid vbp tp tn vdd vss frolc_pbias

.control
set num_threads=1
tran 0.05n 55n
let gap = (v(vdd) - v(vbp)) * 1000
meas tran vbp_off_mv find gap at=55n
.endc
.end
