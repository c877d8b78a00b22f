"""Tuning-path bench: the FM terms of VT, the varactor gates and the core's nodes at VTUNE 0.9 V."""

import argparse
import os

from frolc import isf, measure, model, noise, spice, tuning

POINTS = 32


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--code", type=int, choices=list(model.CODES))
    options = parser.parse_args()
    corner = spice.Corner()
    code = options.code if options.code is not None else model.TankModel(corner).pick()[0]
    vtune = model.VTUNE_MID
    jobs = int(os.environ.get("FROLC_JOBS", "2"))

    # the core's channel noise at the offset, from one cycle of the steady state
    state = isf.steady_state(corner, code, vtune, "tuning_state")
    carrier = measure.frequency(state["time"], state["v(tp)"] - state["v(tn)"])
    values = tuning.cycle_values(state, noise.probes(corner), POINTS)
    densities = noise.densities(corner, values, carrier, tuning.OFFSET)
    terms, fm, result = tuning.fm_terms(corner, code, vtune, state=state,
                                        core_noise=tuning.baseband_sources(corner, densities), jobs=jobs)

    print(f"code = {code}")
    print(f"carrier_mhz = {carrier / 1e6:.2f}")
    for key in fm.drift:
        print(f"drift_{key}_pct = {100 * fm.drift[key]:.2f}")
        print(f"settling_{key}_pct = {100 * fm.settling[key]:.2f}")
    for name, term in terms.items():
        if name == "all":
            print(f"deviation_hz = {term['density']:.3f}")
            print(f"pn_all_dbc = {term['dbc']:.2f}")
            continue
        print(f"{name}_step_mv = {term['step_v'] * 1e3:.3f}")
        print(f"k_{name}_mhz_per_v = {term['k_hz_per_v'] / 1e6:.2f}")
        print(f"{name}_nv = {term['density'] * 1e9:.3f}")
        print(f"pn_{name}_dbc = {term['dbc']:.2f}")
    for key, transfer in result["transfers"].items():
        print(f"transfer_{key}_hz_per_na = {abs(transfer['frequency']) * 1e-9:.3f}")
        print(f"transfer_{key}_tank_ohm = {abs(transfer['tank']):.2f}")


if __name__ == "__main__":
    main()
