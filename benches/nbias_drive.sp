frolc_nbias start-up drive on VBN

* EN high and the core source node held 90 mV under the 0.19 V target, so the sense pair
* hands all of XPMAX to the replica. VKICK sinks from a PMOS diode like the replica in pbias.
vdd vdd 0 {vdd}
vss vss 0 0
ven en 0 {vdd}
vsn sn 0 0.1
xmr vkick vkick sr vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
rsr vdd sr 3k
xnbias en sn vbn vkick vdd vss frolc_nbias

.control
set num_threads=1
op
let idd = -i(vdd) * 1e6
echo "vbn_v = $&v(vbn)"
echo "idd_ua = $&idd"
.endc
.end
