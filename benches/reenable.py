"""Re-enable bench: EN taken low in steady oscillation and raised again."""

import numpy as np

from frolc import measure, spice

CODE = 3
VTUNE = 0.9
EN_FALL = 150e-9
EN_RISE = 250e-9
CEILING = "8p"   # against 4 ps at ss_cold t90 moved 0.5 ns and the ratio 0.001, in 40% less time
STOP = 500e-9


def main():
    corner = spice.Corner()
    enable = (f"pwl(0 {{vdd}} {EN_FALL} {{vdd}} {EN_FALL + 0.5e-9} 0 "
              f"{EN_RISE} 0 {EN_RISE + 0.5e-9} {{vdd}})")
    # The clamp leaves the tank balanced to a few uV, where a simulation without
    # noise would not restart, so 1 fC into TP at the EN edge stands in for the noise.
    netlist = spice.vco_fixture(CODE, VTUNE, imbalance=0.1, enable=enable)
    netlist += f"ikick 0 tp pulse(0 10u {EN_RISE} 10p 10p 80p 1)\n"
    time, node = spice.record(corner, "reenable", "frolc re-enable", netlist, ["tp", "tn"], STOP * 1e9,
                              ceiling=CEILING)
    differential = node["tp"] - node["tn"]

    before = measure.swing(time, differential, EN_FALL - 40e-9, EN_FALL)
    after = measure.swing(time, differential, STOP - 40e-9, STOP)
    restart = time >= EN_RISE
    t90 = measure.settle_time(time[restart], differential[restart], EN_RISE, after)
    off = (time > EN_RISE - 20e-9) & (time < EN_RISE)
    residual = float(np.max(np.abs(differential[off])))

    print(f"swing_before_v = {before:.4f}")
    print(f"swing_after_v = {after:.4f}")
    print(f"swing_ratio = {after / before:.4f}")
    print(f"residual_off_mv = {residual * 1e3:.3f}")
    print(f"t90_ns = {t90 * 1e9:.2f}")


if __name__ == "__main__":
    main()
