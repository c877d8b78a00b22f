"""Tuning-path bench: the FM terms of VT, the varactor gates, the core bias and the tank common mode."""

import argparse
import os

from frolc import model, spice, tuning


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--code", type=int)
    parser.add_argument("--vtune", type=float, default=model.VTUNE_MID)
    options = parser.parse_args()
    corner = spice.Corner()
    code = options.code if options.code is not None else model.TankModel(corner).pick()[0]
    jobs = int(os.environ.get("FROLC_JOBS", "2"))
    terms, fm, result = tuning.fm_terms(corner, code, options.vtune, jobs=jobs)

    print(f"code = {code}")
    print(f"carrier_mhz = {fm.carrier / 1e6:.2f}")
    for key, value in fm.averages.items():
        print(f"average_{key}_v = {value:.4f}")
    for key in fm.drift:
        print(f"drift_{key}_pct = {100 * fm.drift[key]:.2f}")
        print(f"settling_{key}_pct = {100 * fm.settling[key]:.2f}")
    names = list(fm.ports)
    for row, port in enumerate(names):
        for column, other in enumerate(names):
            value = fm.standin[row, column]
            print(f"standin_{port}_{other}_us = {value.real * 1e6:.3f}")
            print(f"standin_{port}_{other}_c_ff = {value.imag / tuning.OMEGA * 1e15:.3f}")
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
        print(f"transfer_{key}_hz_per_na = {abs(transfer['frequency']) * 1e-9:.2f}")
        print(f"transfer_{key}_tank_ohm = {abs(transfer['tank']):.1f}")
    total = result["deviation"] ** 2
    for label, density in sorted(result["sources"].items(), key=lambda item: -item[1])[:8]:
        print(f"source {label} = {100 * density ** 2 / total:.2f}")


if __name__ == "__main__":
    main()
