"""Tone bench: transfers of 1 MHz tone currents into the oscillating VCO to its frequency and tank common mode."""

import argparse
import cmath
import math
import os
from pathlib import Path

from frolc import model, spice, tones, tuning

LIMIT_DB = 1.5


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--code", type=int, choices=list(model.CODES))
    parser.add_argument("--vtune", type=float)
    options = parser.parse_args()
    if (options.code is None) != (options.vtune is None):
        parser.error("give --code and --vtune together")

    corner = spice.Corner()
    jobs = int(os.environ.get("FROLC_JOBS", "2"))
    # tone runs recorded by an earlier run, when only the FM model is to be checked again
    recorded = os.environ.get("FROLC_TONES")
    if recorded:
        if options.code is not None:
            parser.error("recorded tones bring their own code and tune")
        found = tones.read_table(Path(recorded) / corner.name / "tones.csv")
        if found.corner != corner.name:
            parser.error(f"the tones recorded for {corner.name} were run at {found.corner}")
        code, vtune = found.code, found.vtune
    else:
        if options.code is None:
            tank = model.TankModel(corner)
            code, _ = tank.pick()
            vtune = tank.tuning_voltage(code, model.CENTER)
        else:
            code, vtune = options.code, options.vtune
        found = tones.measure_tones(corner, code, vtune, jobs=jobs)
        tones.write_table(corner.folder / "tones.csv", found)

    print(f"code = {code}")
    print(f"vtune_v = {vtune:.4f}")
    if not recorded:
        print(f"carrier_mhz = {found.carrier / 1e6:.2f}")
    for injection, transfer in found.transfers.items():
        frequency, common, own = transfer["frequency"], transfer["tank"], transfer[injection]
        print(f"{injection}_freq_hz_per_na = {abs(frequency) * 1e-9:.3f}")
        print(f"{injection}_freq_deg = {math.degrees(cmath.phase(frequency)):.1f}")
        print(f"{injection}_cm_ohm = {abs(common):.2f}")
        print(f"{injection}_cm_deg = {math.degrees(cmath.phase(common)):.1f}")
        print(f"{injection}_own_ohm = {abs(own):.2f}")
        print(f"{injection}_own_deg = {math.degrees(cmath.phase(own)):.1f}")
        print(f"{injection}_deviation_khz = {abs(frequency) * tones.AMPLITUDES[injection] / 1e3:.1f}")
    for name, minutes in found.minutes.items():
        print(f"{name}_min = {minutes:.1f}")

    # FM MODEL
    _, _, result = tuning.fm_terms(corner, code, vtune, jobs=jobs)
    differences, worst = tones.compare(found, result["transfers"])
    for injection, transfer in result["transfers"].items():
        print(f"model_{injection}_freq_hz_per_na = {abs(transfer['frequency']) * 1e-9:.3f}")
        print(f"model_{injection}_freq_deg = {math.degrees(cmath.phase(transfer['frequency'])):.1f}")
        print(f"model_{injection}_cm_ohm = {abs(transfer['tank']):.2f}")
        print(f"model_{injection}_cm_deg = {math.degrees(cmath.phase(transfer['tank'])):.1f}")
    for (injection, quantity), value in differences.items():
        print(f"difference_{injection}_{'freq' if quantity == 'frequency' else 'cm'}_db = {value:.2f}")
    print(f"difference_worst_db = {differences[worst]:.2f}")
    print(f"check_misses = {sum(abs(value) > LIMIT_DB for value in differences.values())}")


if __name__ == "__main__":
    main()
