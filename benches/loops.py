"""Loop bench: each bias loop stepped whole during steady oscillation.

Both loops sit within ten times of their plants' bandwidth, so each is
stepped whole and its phase margin read from the overshoot of the step,
taken as a second-order response.
"""

from frolc import measure, spice

CODE = 3
VTUNE = 0.9
CM_STEP = 200e-9
BIAS_STEP = 320e-9
CEILING = "8p"   # against 4 ps at ss_cold the margins moved 0.2 deg at most, in 40% less time
STOP = 440e-9


def main():
    corner = spice.Corner()
    # Biased from the start, so the slow common-mode tail of a cold start has gone before the
    # steps. 5 uA into the sense node offsets the sensed common mode by about 40 mV, and 4 uA
    # into the current target moves the source node by about 14 mV.
    netlist = spice.vco_fixture(CODE, VTUNE, en_delay_ns=None, imbalance=0.1) + f"""
icm 0 xv.vcm pwl(0 0 {CM_STEP} 0 {CM_STEP + 0.2e-9} 5u)
ibias 0 xv.xnb.vtg pwl(0 0 {BIAS_STEP} 0 {BIAS_STEP + 0.2e-9} 4u)
"""
    time, node = spice.record(corner, "loops", "frolc bias loops", netlist, ["tp", "tn", "xv.sn"], STOP * 1e9,
                              ceiling=CEILING)
    columns = {"cm": (node["tp"] + node["tn"]) / 2, "sn": node["xv.sn"]}
    cm_time, cm = measure.moving_average(time, columns["cm"], 0.42e-9)
    sn_time, sn = measure.moving_average(time, columns["sn"], 0.42e-9)
    measure.settled_before(cm_time, cm, CM_STEP, BIAS_STEP)
    measure.settled_before(sn_time, sn, BIAS_STEP, STOP)
    cm_window = (cm_time > CM_STEP - 40e-9) & (cm_time < BIAS_STEP)
    sn_window = sn_time > BIAS_STEP - 40e-9
    cm_overshoot = measure.overshoot_pct(cm_time[cm_window], cm[cm_window], CM_STEP, BIAS_STEP)
    bias_overshoot = measure.overshoot_pct(sn_time[sn_window], sn[sn_window], BIAS_STEP, STOP)
    margins = {"cm": measure.phase_margin_from_overshoot(cm_overshoot),
               "bias": measure.phase_margin_from_overshoot(bias_overshoot)}
    print(f"cm_overshoot_pct = {cm_overshoot:.2f}")
    print(f"bias_overshoot_pct = {bias_overshoot:.2f}")
    print(f"pm_cm_deg = {margins['cm']:.1f}")
    print(f"pm_bias_deg = {margins['bias']:.1f}")
    print(f"phase_margin_deg = {measure.worst(margins.values(), 'low'):.1f}")


if __name__ == "__main__":
    main()
