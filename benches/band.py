"""Band bench: the model's code, then the loaded VCO at that code."""

import csv

import numpy as np

from frolc import measure, model, spice


def switch_peak(corner):
    """Highest voltage on the switch nodes of a band-bank unit with every unit off."""
    # every unit sees the same swing with code 0; extraction names the nets of xu0 only
    nodes = [f"xv.xbank.{spice.inner_node(corner, 'frolc_bank', f'xu0.{side}')}" for side in ("a", "b")]
    netlist = spice.vco_fixture(0, model.VTUNE_HIGH, en_delay_ns=None, imbalance=0.1)
    time, columns = spice.record(corner, "switch", "frolc bank switch voltage", netlist, nodes, 160)
    late = time > 120e-9
    return measure.worst([np.max(values[late]) for values in columns.values()], "high")


def main():
    corner = spice.Corner()
    tank = model.TankModel(corner)
    code, covered = tank.pick()

    measured = {}
    for vtune in (model.VTUNE_LOW, model.VTUNE_MID, model.VTUNE_HIGH):
        measured[vtune], _, _ = model.run_tank(corner, code, vtune, name=f"band_{vtune}")

    errors = [abs(tank.frequency(code, v) - measured[v]) / measured[v] * 100
              for v in (model.VTUNE_LOW, model.VTUNE_HIGH)]
    # The model's own figures and its table of every code, for the datasheet (model, not transistors).
    for key, value in tank.report().items():
        print(f"{key} = {value:.4f}")
    for row, f_low, f_mid, f_high in tank.table():
        print(f"model_code{row}_low_mhz = {f_low:.1f}")
        print(f"model_code{row}_mid_mhz = {f_mid:.1f}")
        print(f"model_code{row}_high_mhz = {f_high:.1f}")
        print(f"model_code{row}_kvco_mhz_per_v = {(f_high - f_low) / (model.VTUNE_HIGH - model.VTUNE_LOW):.1f}")
    with open(corner.folder / "model_curves.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "vtune_v", "f_mhz"])
        for row in model.CODES:
            for vtune in model.VTUNE_POINTS:
                writer.writerow([row, vtune, f"{tank.frequency(row, vtune) / 1e6:.2f}"])
    print(f"code = {code}")
    print(f"covered = {int(covered)}")
    print(f"f_low_mhz = {measured[model.VTUNE_LOW] / 1e6:.2f}")
    print(f"f_mid_mhz = {measured[model.VTUNE_MID] / 1e6:.2f}")
    print(f"f_high_mhz = {measured[model.VTUNE_HIGH] / 1e6:.2f}")
    print(f"margin_low_mhz = {(model.BAND_LOW - measured[model.VTUNE_LOW]) / 1e6:.2f}")
    print(f"margin_high_mhz = {(measured[model.VTUNE_HIGH] - model.BAND_HIGH) / 1e6:.2f}")
    margins = (model.BAND_LOW - measured[model.VTUNE_LOW], measured[model.VTUNE_HIGH] - model.BAND_HIGH)
    print(f"margin_mhz = {measure.worst(margins, 'low') / 1e6:.2f}")
    print(f"model_error_pct = {max(errors):.3f}")
    print(f"switch_peak_v = {switch_peak(corner):.4f}")


if __name__ == "__main__":
    main()
