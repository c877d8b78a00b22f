"""Phase bench: the phase-noise estimate at 1 MHz from the impulse-sensitivity model.

The ISF of TP and TN comes from charge injections into the oscillating VCO at the
model's code, tuned to the band centre. The core's device noise comes from .noise
at each point of the ISF's cycle with the devices' terminals held at their values
there. The tank's loss adds white noise across the tank, and the FM nodes (VT, the
varactor gates, the core's bias and the tank common mode) add one joint term at the
offset. Every figure is an estimate.

A charge into one tank node is half differential and half common mode. The common
half moves the tank common mode, which the common-mode loop restores over hundreds
of ns, and its phase is not settled when the injection runs read it. That path is
the tank common mode's FM term, so the device terms take only the differential
part of each node's ISF, (h_TP - h_TN) / 2 into TP and its negative into TN.
"""

import csv
import math
import os

import numpy as np

from frolc import isf, model, noise, phase, spice, tuning

OFFSET = 1e6
POINTS = 32


def device_labels(elements):
    """core_nmos and core_pmos, numbered when the core has more than one of a kind."""
    kinds = {e[0]: ("pmos" if "pfet" in e[2].lower() else "nmos") for e in noise.noisy_devices(elements)}
    labels = {}
    for name, kind in kinds.items():
        same = sorted(n for n, k in kinds.items() if k == kind)
        labels[name] = f"core_{kind}" + (f"{same.index(name)}" if len(same) > 1 else "")
    return labels


def main():
    corner = spice.Corner()
    jobs = int(os.environ.get("FROLC_JOBS", "2"))
    tank = model.TankModel(corner)
    code, covered = tank.pick()
    vtune = tank.tuning_voltage(code, model.CENTER)

    state = isf.steady_state(corner, code, vtune)
    cycle = isf.measure(corner, code, vtune, nodes=("tp", "tn"), points=POINTS, probes=noise.probes(corner),
                        jobs=jobs, state=state)
    carrier = 1.0 / cycle.period
    h_tp, h_tn = phase.differential_isf(cycle.h["tp"], cycle.h["tn"])
    differential = np.asarray(h_tp)

    # TERMS
    terms = {}
    labels = device_labels(noise.core_elements(corner))
    densities = noise.densities(corner, cycle.probes, carrier, OFFSET)
    for name, density in densities.items():
        label = labels[name]
        terms[f"{label}_white"] = phase.pair_white_term(h_tp, h_tn, density["white_tp"], density["white_tn"],
                                                        density["white_cross"], OFFSET)
        terms[f"{label}_flicker"] = phase.pair_flicker_term(h_tp, h_tn, density["flicker_tp"],
                                                            density["flicker_tn"], density["flicker_cross"], OFFSET)
    loss = tank.loss(code, vtune)
    terms["tank_loss"] = phase.tank_loss_term(h_tp, h_tn, loss, corner.temp + 273.15, OFFSET)
    # the FM nodes share noise sources, so only their joint term enters the total
    baseband = tuning.baseband_sources(corner, densities)
    fm, stand_in, fm_noise = tuning.fm_terms(corner, code, vtune, state=state, core_noise=baseband, jobs=jobs)
    terms["fm"] = phase.from_dbc(fm["all"]["dbc"])

    total = sum(terms.values())
    level = phase.dbc(total)
    power = tank.core_current * corner.vdd

    with open(corner.folder / "isf.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["phase_rad", "gamma_tp", "gamma_tn", "gamma_differential"])
        for row in zip(cycle.phases, cycle.gamma["tp"], cycle.gamma["tn"], differential * cycle.q_max):
            writer.writerow([f"{value:.6g}" for value in row])

    print(f"code = {code}")
    print(f"covered = {int(covered)}")
    print(f"vtune_v = {vtune:.4f}")
    print(f"carrier_mhz = {carrier / 1e6:.2f}")
    print(f"swing_v = {cycle.swing:.4f}")
    print(f"q_max_fc = {cycle.q_max * 1e15:.2f}")
    print(f"tank_q = {tank.tank_quality(code, vtune):.3f}")
    print(f"tank_loss_us = {loss * 1e6:.2f}")
    for node in ("tp", "tn"):
        gamma = np.asarray(cycle.gamma[node])
        print(f"gamma_{node}_rms = {math.sqrt(np.mean(gamma ** 2)):.4f}")
        print(f"gamma_{node}_dc = {np.mean(gamma):.4f}")
    gamma = differential * cycle.q_max
    print(f"gamma_differential_rms = {math.sqrt(np.mean(gamma ** 2)):.4f}")
    print(f"gamma_differential_dc = {np.mean(gamma):.4f}")
    for key, value in cycle.linearity.items():
        print(f"linearity_{key} = {value:.4f}")
    print(f"zero_shift_rad = {cycle.zero_shift:.3g}")
    print(f"isf_runs = {cycle.runs}")
    print(f"isf_cpu_min = {cycle.cpu_seconds / 60:.1f}")
    for name, term in fm.items():
        if name == "all":
            print(f"fm_deviation_hz = {term['density']:.3f}")
            continue
        print(f"fm_{name}_step_mv = {term['step_v'] * 1e3:.3f}")
        print(f"fm_{name}_k_mhz_per_v = {term['k_hz_per_v'] / 1e6:.2f}")
        print(f"fm_{name}_nv = {term['density'] * 1e9:.3f}")
        print(f"fm_{name}_alone_dbc = {term['dbc']:.2f}")
    for key in stand_in.drift:
        print(f"fm_drift_{key}_pct = {100 * stand_in.drift[key]:.2f}")
        print(f"fm_settling_{key}_pct = {100 * stand_in.settling[key]:.2f}")
    for key, transfer in fm_noise["transfers"].items():
        print(f"fm_transfer_{key}_hz_per_na = {abs(transfer['frequency']) * 1e-9:.3f}")
        print(f"fm_transfer_{key}_tank_ohm = {abs(transfer['tank']):.2f}")
    deviation = fm_noise["deviation"] ** 2
    ranked = sorted(fm_noise["sources"].items(), key=lambda item: -item[1])
    for rank, (label, density) in enumerate(ranked[:5], 1):
        key = label.replace(".", "__").replace("/", "_or_")
        print(f"fm_source_{rank}_{key}_pct = {100 * density ** 2 / deviation:.2f}")
    for name, value in sorted(terms.items(), key=lambda item: -item[1]):
        print(f"term_{name}_dbc = {phase.dbc(value):.2f}")
        print(f"share_{name}_pct = {100 * value / total:.2f}")
    print(f"core_power_mw = {power * 1e3:.4f}")
    print(f"pn_1mhz_dbc = {level:.2f}")
    print(f"fom_dbc = {phase.figure_of_merit(level, carrier, OFFSET, power):.2f}")


if __name__ == "__main__":
    main()
