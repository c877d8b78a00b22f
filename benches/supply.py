"""Supply bench: supply current of each block of the loaded VCO, and supply pushing.

Every block's VDD pin has its own 0 V source. The model's code is run at three
VTUNE levels on two supplies, 50 mV either side of the corner's VDD, and the
pushing is the frequency difference over the supply difference.
"""

from frolc import measure, model, spice

DELTA = 0.05
STOP_NS = 160.0


def run(corner, code, vtune, supply, name):
    """The loaded VCO, flattened with a source in every block's VDD pin, on one supply level."""
    netlist, _ = model.flat_vco(coil=True, supply="all")
    sources = [line.split()[0] for line in netlist.splitlines()
               if line.startswith("vam_") and line.split()[0].endswith("_vdd")]
    time, column = spice.record(corner, name, f"frolc {name}", netlist + model.flat_pins(code, vtune, supply),
                                ["tp", "tn"], STOP_NS, currents=sources, levels=())
    vd = column["tp"] - column["tn"]
    start = (STOP_NS - 40.0) * 1e-9
    currents = {source[len("vam_"):-len("_vdd")]: measure.cycle_mean(time, column[source], vd, start=start)
                for source in sources}
    return measure.frequency(time, vd, start=start), currents


def main():
    corner = spice.Corner()
    code, _ = model.TankModel(corner).pick()
    print(f"code = {code}")
    for vtune in (model.VTUNE_LOW, model.VTUNE_MID, model.VTUNE_HIGH):
        low, _ = run(corner, code, vtune, corner.vdd - DELTA, f"low_{vtune}")
        high, _ = run(corner, code, vtune, corner.vdd + DELTA, f"high_{vtune}")
        tag = f"{vtune:.1f}".replace(".", "p")
        print(f"f_{tag}_low_supply_mhz = {low / 1e6:.3f}")
        print(f"f_{tag}_high_supply_mhz = {high / 1e6:.3f}")
        print(f"pushing_{tag}_mhz_per_v = {(high - low) / (2 * DELTA) / 1e6:.2f}")
        if vtune == model.VTUNE_MID:
            _, currents = run(corner, code, vtune, corner.vdd, "nominal")
            for block, current in currents.items():
                print(f"idd_{block}_ua = {current * 1e6:.2f}")
            print(f"idd_buffers_ua = {(currents['xbufp'] + currents['xbufn']) * 1e6:.2f}")
            print(f"idd_vco_ma = {sum(currents.values()) * 1e3:.4f}")


if __name__ == "__main__":
    main()
