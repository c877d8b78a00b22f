"""Datasheet plots from a sign-off run.

Usage: python3 doc/figures/plots.py SIGNOFF_FOLDER

Reads the band, phase and start-up benches' files under
SIGNOFF_FOLDER/frolc/spec and writes the PNG files beside this script.
"""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "scripts"))
from doc_tables import CORNERS, figures  # noqa: E402
from frolc import measure  # noqa: E402

HERE = Path(__file__).resolve().parent
OFFSETS = np.logspace(5, 7, 41)
STYLE = {"dpi": 110, "bbox_inches": "tight"}


def spec(folder, bench, corner):
    path = folder / "frolc" / "spec" / bench / corner
    if not path.is_dir():
        sys.exit(f"{path} is missing")
    return path


def tuning_curves(folder):
    path = spec(folder, "band", "tt")
    with open(path / "model_curves.csv") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        sys.exit(f"{path / 'model_curves.csv'} is empty")
    run = figures(path / "command.log")
    fig, axis = plt.subplots(figsize=(5.5, 3.8))
    for code in range(8):
        points = [(float(r["vtune_v"]), float(r["f_mhz"])) for r in rows if int(r["code"]) == code]
        axis.plot(*zip(*points), label=f"code {code}")
    measured = [(0.3, run["f_low_mhz"]), (0.9, run["f_mid_mhz"]), (1.5, run["f_high_mhz"])]
    axis.plot(*zip(*measured), "ko", label=f"VCO, code {run['code']:.0f}")
    axis.axhspan(2400, 2483.5, color="0.9")
    axis.set_xlabel("VTUNE (V)")
    axis.set_ylabel("frequency (MHz)")
    axis.set_title("tt: model curves and the loaded VCO (extracted core)", fontsize=9)
    axis.legend(fontsize=7, ncol=2)
    fig.savefig(HERE / "f_vtune.png", **STYLE)


def finish(axis, fig, title, name, legend=8):
    axis.set_title(title, fontsize=9)
    axis.legend(fontsize=legend)
    fig.savefig(HERE / name, **STYLE)


def startup(folder):
    fig, axis = plt.subplots(figsize=(5.5, 3.2))
    for corner in ("tt", "ss_cold"):
        path = spec(folder, "startup", corner) / "startup.txt"
        time, node = measure.read_columns(path, ["tp", "tn"])
        peak_time, peak = measure.envelope(time, node["tp"] - node["tn"])
        axis.plot(np.asarray(peak_time) * 1e9, peak, label=corner)
    axis.set_xlabel("time from the start of the run (ns), EN at 5 ns")
    axis.set_ylabel("swing envelope (V, peak differential)")
    finish(axis, fig, "start-up from a 1 mV imbalance (extracted core)", "startup.png")


def phase_noise(folder):
    fig, axis = plt.subplots(figsize=(5.5, 3.8))
    for corner in CORNERS:
        run = figures(spec(folder, "phase", corner) / "command.log")
        total = np.zeros_like(OFFSETS)
        for key, level in run.items():
            if key.startswith("term_") and key.endswith("_dbc"):
                slope = 3 if key.endswith("_flicker_dbc") else 2
                total += 10 ** (level / 10) * (1e6 / OFFSETS) ** slope
        axis.semilogx(OFFSETS, 10 * np.log10(total), label=f"{corner}: {run['pn_1mhz_dbc']:.1f} at 1 MHz")
    axis.axhline(-108, color="k", linestyle="--", linewidth=0.8)
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("L (dBc/Hz)")
    finish(axis, fig, "phase-noise estimate (model), 1 MHz terms taken at 20 or 30 dB/decade", "phase_noise.png", 7)


def isf(folder):
    with open(spec(folder, "phase", "tt") / "isf.csv") as handle:
        rows = list(csv.DictReader(handle))
    if len(rows) < 8:
        sys.exit("isf.csv holds too few points")
    phase = [float(r["phase_rad"]) for r in rows]
    fig, axis = plt.subplots(figsize=(5.5, 3.2))
    for column, label in (("gamma_tp", "TP"), ("gamma_tn", "TN"), ("gamma_differential", "differential part")):
        axis.plot(phase, [float(r[column]) for r in rows], "o-", markersize=3, label=label)
    axis.axhline(0, color="k", linewidth=0.5)
    axis.set_xlabel("phase of TP - TN (rad, 0 at its rising zero crossing)")
    axis.set_ylabel("ISF (normalised to q_max)")
    finish(axis, fig, "tt: ISF from charge injection (extracted core)", "isf.png")


def main():
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    folder = Path(sys.argv[1])
    tuning_curves(folder)
    startup(folder)
    phase_noise(folder)
    isf(folder)


if __name__ == "__main__":
    main()
