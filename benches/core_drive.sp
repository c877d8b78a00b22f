frolc_core NMOS drive at the class-C conduction peak

* MN near 0.4 V of overdrive at tt: gate at 1.3 V through its bias resistor, source held at the
* 0.19 V of the source network, drain at the tank common mode. MP is held off.
vdd vdd 0 {vdd}
vss vss 0 0
vtn tn 0 0.9
vtp tp 0 0.9
vbn vbn 0 1.3
vbp vbp 0 {vdd}
vsn sn 0 0.19
xcore tp tn vbn vbp sn vdd vss frolc_core

.control
set num_threads=1
op
let imn = -i(vtn) * 1000
echo "imn_ma = $&imn"
.endc
.end
