frolc_bank capacitance step of one unit at 2.45 GHz

* Two banks on balanced 1 V differential drives at the tank common mode, code 000 and
* code 001. The current into TP over the drive gives the tank's effective differential
* capacitance, the cross capacitance plus half of each node's capacitance to ground.
vdd vdd 0 {vdd}
vss vss 0 0
vmid vmid 0 {vdd/2}

vtpoff tpoff 0 dc {vdd/2} ac 0.5
vtnoff tnoff 0 dc {vdd/2} ac 0.5 180
xoff tpoff tnoff vss vss vss vmid vdd vss frolc_bank

vtpon tpon 0 dc {vdd/2} ac 0.5
vtnon tnon 0 dc {vdd/2} ac 0.5 180
xon tpon tnon vdd vss vss vmid vdd vss frolc_bank

.control
set num_threads=1
ac lin 1 2.45g 2.45g
let coff = imag(-i(vtpoff)) / (2 * pi * 2.45e9)
let con = imag(-i(vtpon)) / (2 * pi * 2.45e9)
let step = real((con - coff) * 1e15)
echo "unit_step_ff = $&step"
.endc
.end
