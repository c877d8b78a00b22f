"""Start-up bench: EN edge to steady swing from a 1 mV tank imbalance."""

import numpy as np

from frolc import measure, spice

CODE = 3
VTUNE = 0.9
EN_EDGE = 5.25e-9
STOP_NS = 400


def main():
    corner = spice.Corner()
    time, node = spice.record(corner, "startup", "frolc start-up", spice.vco_fixture(CODE, VTUNE),
                              ["tp", "tn"], STOP_NS)
    differential = node["tp"] - node["tn"]
    stop = STOP_NS * 1e-9
    final = measure.swing(time, differential, start=stop - 100e-9)
    t90 = measure.settle_time(time, differential, EN_EDGE, final)
    ripple = measure.ripple_pct(time, differential, stop - 100e-9, stop)

    # common mode, averaged over one RF period
    mean_time, common = measure.moving_average(time, (node["tp"] + node["tn"]) / 2, 0.42e-9)
    start_level = float(np.mean(common[mean_time < EN_EDGE]))
    excursion = measure.worst(common[mean_time > EN_EDGE] - start_level, "abs")

    print(f"t90_ns = {t90 * 1e9:.2f}")
    print(f"final_v = {final:.4f}")
    print(f"ripple_pct = {ripple:.3f}")
    print(f"cm_excursion_v = {abs(excursion):.4f}")


if __name__ == "__main__":
    main()
