"""Swing bench: steady tank swing at the model's code, the worse VTUNE end."""

import numpy as np

from frolc import measure, model, spice


def switch_peak(corner):
    """Highest voltage on the switch nodes of the band bank with every unit off."""
    nodes = [f"v(xv.xbank.{unit}.{side})" for unit in ("xu0", "xu2d") for side in ("a", "b")]
    body = spice.vco_fixture(0, model.VTUNE_HIGH, en_delay_ns=None, imbalance=0.1) + f"""
.control
set num_threads=1
save {" ".join(nodes)}
tran 4p 160n
linearize {" ".join(nodes)}
wrdata switch.txt {" ".join(nodes)}
echo "fig done = 1"
.endc
"""
    spice.run(corner, "switch", spice.deck("frolc bank switch voltage", corner, body), ["done"])
    time, columns = measure.read_columns(corner.folder / "switch.txt", [str(i) for i in range(len(nodes))])
    late = time > 120e-9
    return measure.worst([np.max(values[late]) for values in columns.values()], "high")


def main():
    corner = spice.Corner()
    code, _ = model.TankModel(corner).pick()
    swings = {}
    for vtune in (model.VTUNE_LOW, model.VTUNE_HIGH):
        _, swings[vtune] = model.run_tank(corner, code, vtune, name=f"swing_{vtune}")
    print(f"code = {code}")
    print(f"vpk_low_end_v = {swings[model.VTUNE_LOW]:.4f}")
    print(f"vpk_high_end_v = {swings[model.VTUNE_HIGH]:.4f}")
    print(f"vpk_diff_v = {measure.worst(swings.values(), 'low'):.4f}")
    print(f"switch_peak_v = {switch_peak(corner):.4f}")


if __name__ == "__main__":
    main()
