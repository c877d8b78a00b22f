"""Write the datasheet's generated tables from a sign-off run.

Usage: python3 scripts/datasheet.py SIGNOFF_FOLDER RUN_LABEL

SIGNOFF_FOLDER is the folder that holds the runs of every configuration
(build/signoff after `make signoff`, or in CI). The benches' printed figures
are read from frolc/spec/BENCH/CORNER/command.log, the leaves' areas from each
leaf's report.json. The tables replace the text between the generated-section
markers of doc/datasheet.md.
"""

import json
import re
import sys
from pathlib import Path

from doc_tables import CORNERS, arguments, figures, write_between

ROOT = Path(__file__).resolve().parent.parent
DATASHEET = ROOT / "doc" / "datasheet.md"
README = ROOT / "README.md"
BEGIN, END = "<!-- generated: begin -->", "<!-- generated: end -->"
PHASE_BEGIN, PHASE_END = "<!-- phase terms: begin -->", "<!-- phase terms: end -->"
LEAVES = ("frolc_core", "frolc_varactor", "frolc_bank", "frolc_nbias", "frolc_pbias")
WINDOW_CYCLES = 1024
SHORT_CYCLES = 2
TCLK = 31.25e-9
RATIO = 16
MODEL_ERROR = 0.01
BLOCKS = {"xcore": "core", "xnb": "nbias", "xpb": "pbias", "xvar": "varactor reference", "xbank": "band bank",
          "xbufp": "LOP buffer chain", "xbufn": "LON buffer chain", "xdet": "peak detector"}


def bench(folder, name, corners=CORNERS):
    runs = {}
    for corner in corners:
        log = folder / "frolc" / "spec" / name / corner / "command.log"
        if not log.is_file():
            sys.exit(f"{log} is missing")
        runs[corner] = figures(log)
    return runs


def need(run, key, where):
    if key not in run:
        sys.exit(f"{where} printed no {key}")
    return run[key]


def count(frequency_mhz, cycles):
    return frequency_mhz * 1e6 * cycles * TCLK / RATIO


def band_section(band):
    lines = ["### Band codes", "",
             "Mean Kvco of each band over VTUNE 0.3 to 1.5 V, in MHz/V (model, from drive runs of the extracted "
             "core and the other blocks at each corner):", "",
             "| code | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    for code in range(8):
        cells = [f"{need(band[c], f'model_code{code}_kvco_mhz_per_v', f'band at {c}'):.0f}" for c in CORNERS]
        lines.append(f"| {code} | " + " | ".join(cells) + " |")
    lines += ["", "Band-code table at tt, in MHz (model):", "",
              "| code | VTUNE 0.3 V | 0.9 V | 1.5 V |", "|---|---|---|---|"]
    for code in range(8):
        row = [need(band["tt"], f"model_code{code}_{end}_mhz", "band at tt") for end in ("low", "mid", "high")]
        lines.append(f"| {code} | {row[0]:.1f} | {row[1]:.1f} | {row[2]:.1f} |")
    lines += ["", "The model's code at each corner, and the loaded VCO at that code (extracted core):", "",
              "| corner | code | f at 0.3 V (MHz) | f at 0.9 V (MHz) | f at 1.5 V (MHz) | margin below 2400 MHz "
              "| margin above 2483.5 MHz | model error (%) |", "|---|---|---|---|---|---|---|---|"]
    for c in CORNERS:
        run = band[c]
        keys = ("code", "f_low_mhz", "f_mid_mhz", "f_high_mhz", "margin_low_mhz", "margin_high_mhz", "model_error_pct")
        v = [need(run, key, f"band at {c}") for key in keys]
        lines.append(f"| {c} | {v[0]:.0f} | {v[1]:.1f} | {v[2]:.1f} | {v[3]:.1f} | {v[4]:.1f} | {v[5]:.1f} | {v[6]:.2f} |")
    return lines


def phase_section(phase):
    lines = ["### Phase noise", "",
             "Estimate at 1 MHz from the carrier at 2.44 GHz (model: ISF from charge injection and device noise "
             "from .noise at 32 points of the cycle on the extracted core; the FM term from one noise run of the "
             "frequency deviation, with the core as a stand-in taken from current steps in steady oscillation "
             "and every other block at its operating point). The figure of merit takes the core's own supply "
             "power.", "",
             "| corner | code | VTUNE (V) | L(1 MHz) (dBc/Hz) | FoM (dBc/Hz) | core power (mW) | largest term |",
             "|---|---|---|---|---|---|---|"]
    for c in CORNERS:
        run = phase[c]
        shares = {key[len("share_"):-len("_pct")]: value for key, value in run.items()
                  if key.startswith("share_") and key.endswith("_pct")}
        if not shares:
            sys.exit(f"phase at {c} printed no terms")
        top = max(shares, key=shares.get)
        lines.append(f"| {c} | {need(run, 'code', c):.0f} | {need(run, 'vtune_v', c):.2f} | "
                     f"{need(run, 'pn_1mhz_dbc', c):.1f} | {need(run, 'fom_dbc', c):.1f} | "
                     f"{need(run, 'core_power_mw', c):.2f} | {top.replace('_', ' ')} ({shares[top]:.0f}%) |")
    terms = sorted({key[len("term_"):-len("_dbc")] for run in phase.values() for key in run
                    if key.startswith("term_") and key.endswith("_dbc")})
    lines += ["", "Terms at 1 MHz in dBc/Hz, with their share of the total:", "",
              "| term | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    for term in terms:
        cells = []
        for c in CORNERS:
            run = phase[c]
            cells.append(f"{need(run, f'term_{term}_dbc', c):.1f} ({need(run, f'share_{term}_pct', c):.0f}%)")
        lines.append(f"| {term.replace('_', ' ')} | " + " | ".join(cells) + " |")
    lines += ["", "The five largest noise sources of the FM term, as block and device of the hand-written "
              "subcircuits (an extracted resistor is the sum of its segments; the core's MN and MP are their "
              "channel noise at the offset), with their share of the FM term:", "",
              "| rank | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    ranked = {c: fm_sources(phase[c], c) for c in CORNERS}
    for rank in range(5):
        lines.append(f"| {rank + 1} | " + " | ".join(f"{ranked[c][rank][0]} ({ranked[c][rank][1]:.0f}%)"
                                                     for c in CORNERS) + " |")
    return lines


def fm_sources(run, corner):
    """The phase bench's five largest FM sources, as (block.device, share) in rank order."""
    found = {}
    for key, value in run.items():
        match = re.fullmatch(r"fm_source_(\d)_(\w+?)__(\w+)_pct", key)
        if match:
            device = match.group(3).replace("_or_", "/")
            found[int(match.group(1))] = (f"{match.group(2)}.{device}", value)
    if sorted(found) != [1, 2, 3, 4, 5]:
        sys.exit(f"phase at {corner} did not print its five largest FM sources")
    return [found[rank] for rank in range(1, 6)]


def supply_section(supply, whole):
    run = supply["tt"]
    blocks = [(BLOCKS.get(key[len("idd_"):-len("_ua")], key), value) for key, value in run.items()
              if key.startswith("idd_x") and key.endswith("_ua")]
    lines = ["### Supply", "",
             "Supply current of each block of the loaded VCO at tt, 1.8 V, model's code, VTUNE 0.9 V "
             "(extracted core):", "", "| block | current (uA) |", "|---|---|"]
    lines += [f"| {name} | {value:.1f} |" for name, value in blocks]
    lines += [f"| loaded VCO | {need(run, 'idd_vco_ma', 'supply') * 1e3:.1f} |", "",
              "Whole macro, test mode running, at each corner (extracted core): " + ", ".join(
                  f"{c} {need(whole[c], 'idd_ma', c):.2f} mA" for c in CORNERS) + ".", "",
              f"Supply pushing at tt, code {need(run, 'code', 'supply'):.0f}, between 1.75 and 1.85 V: " + ", ".join(
                  f"{need(run, f'pushing_{tag}_mhz_per_v', 'supply'):.1f} MHz/V at VTUNE {tag.replace('p', '.')} V"
                  for tag in ("0p3", "0p9", "1p5")) + "."]
    return lines


def startup_section(startup):
    lines = ["### Start-up", "",
             "From the EN edge with a 1 mV tank imbalance to 90% of the final swing (code 3, VTUNE 0.9 V, "
             "extracted core):", "", "| corner | t90 (ns) | final swing (V, peak differential) |", "|---|---|---|"]
    for c in CORNERS:
        lines.append(f"| {c} | {need(startup[c], 't90_ns', c):.1f} | {need(startup[c], 'final_v', c):.3f} |")
    return lines


def area_section(folder):
    lines = ["### Area", "", "Areas of the drawn leaves as sign-off reports them:", "",
             "| leaf | area (um2) |", "|---|---|"]
    total = 0.0
    for leaf in LEAVES:
        path = folder / leaf / "report.json"
        if not path.is_file():
            sys.exit(f"{path} is missing")
        area = json.loads(path.read_text())["figures"].get(f"{leaf}.area_um2")
        if area is None:
            sys.exit(f"{path} has no {leaf}.area_um2")
        total += area
        lines.append(f"| {leaf} | {area:.0f} |")
    lines.append(f"| drawn leaves together | {total:.0f} |")
    return lines


def tester_section(band):
    lines = ["### Expected counts", "",
             f"Full window ({WINDOW_CYCLES} TCLK cycles): COUNT is f x {WINDOW_CYCLES * TCLK / RATIO * 1e6:.0f} us. "
             "The range below runs from the model's frequency at VTUNE 0.3 V less 1% to that at 1.5 V plus 1%, "
             "the model's own error, at each corner:", "",
             "| code | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    for code in range(8):
        cells = []
        for c in CORNERS:
            low = need(band[c], f"model_code{code}_low_mhz", c) * (1 - MODEL_ERROR)
            high = need(band[c], f"model_code{code}_high_mhz", c) * (1 + MODEL_ERROR)
            cells.append(f"{int(count(low, WINDOW_CYCLES))} to {int(count(high, WINDOW_CYCLES)) + 1}")
        lines.append(f"| {code} | " + " | ".join(cells) + " |")
    low = min(need(band[c], "model_code7_low_mhz", c) for c in CORNERS) * (1 - MODEL_ERROR)
    high = max(need(band[c], "model_code0_high_mhz", c) for c in CORNERS) * (1 + MODEL_ERROR)
    lines += ["", f"Short window ({SHORT_CYCLES} TCLK cycles): COUNT is f x {SHORT_CYCLES * TCLK / RATIO * 1e9:.3f} ns, "
              f"so every code at every corner reads {int(count(low, SHORT_CYCLES))} to "
              f"{int(count(high, SHORT_CYCLES)) + 1}."]
    return lines


def readme_phase(phase, label):
    """The README's short table: the estimate at each corner, its three largest terms and the
    three largest sources of its FM term."""
    lines = [f"From {label}; model estimates on the extracted core, fm being the joint term of the FM nodes.", "",
             "| corner | L(1 MHz) (dBc/Hz) | FoM (dBc/Hz) | largest terms (share) | largest FM sources (share of fm) |",
             "|---|---|---|---|---|"]
    for c in CORNERS:
        run = phase[c]
        shares = sorted(((value, key[len("share_"):-len("_pct")]) for key, value in run.items()
                         if key.startswith("share_") and key.endswith("_pct")), reverse=True)
        top = ", ".join(f"{name.replace('_', ' ')} {value:.0f}%" for value, name in shares[:3])
        sources = ", ".join(f"{name} {value:.0f}%" for name, value in fm_sources(run, c)[:3])
        lines.append(f"| {c} | {need(run, 'pn_1mhz_dbc', c):.1f} | {need(run, 'fom_dbc', c):.1f} | {top} | {sources} |")
    return lines


def main():
    folder, label = arguments(__doc__)
    band = bench(folder, "band")
    lines = [f"Generated by scripts/datasheet.py from {label}.", ""]
    lines += band_section(band) + [""]
    phase = bench(folder, "phase")
    lines += phase_section(phase) + [""]
    lines += supply_section(bench(folder, "supply", ("tt",)), bench(folder, "whole")) + [""]
    lines += startup_section(bench(folder, "startup")) + [""]
    lines += area_section(folder) + [""]
    lines += tester_section(band)
    write_between(DATASHEET, BEGIN, END, lines)
    write_between(README, PHASE_BEGIN, PHASE_END, readme_phase(phase, label))


if __name__ == "__main__":
    main()
