"""FM terms of the nodes that move the tank frequency at low offsets.

Each node's sensitivity comes from a small step of that node in steady
oscillation, one node after another, solved together because every step moves
the other nodes a little. Its noise density comes from .noise at the operating
point with the bias nodes held at their oscillating averages through DC feeds
that are open at the offset, so densities and terms are estimates.
"""

from frolc import measure, phase, spice

OFFSET = 1e6
VTUNE_STEP = 0.05
GATES = ("xv.xvar.gp", "xv.xvar.gn")
HELD = ("xv.vbn", "xv.vbp", "xv.sn", "xv.xcore.sp", "tp")
SETTLE = 150e-9
SPAN = 25e-9
SKIP = 5e-9
EDGE = 0.2e-9
# node, how it is stepped, and the step; the order is the order of the steps
STEPS = (
    ("gate", "current into both varactor gates", 5e-6),
    ("vt", "VTUNE", VTUNE_STEP),
    ("vbn", "current into the NMOS gate bias", 2e-6),
    ("vbp", "current into the PMOS gate bias", -2e-6),
    ("tank", "current into both tank nodes", 30e-6),
)
OUTPUTS = {"gate": "v(gcm)", "vt": "v(xv.xvar.vt)", "vbn": "v(xv.vbn)", "vbp": "v(xv.vbp)", "tank": "v(tcm)"}


def edges():
    return {name: SETTLE + SPAN * (index + 1) for index, (name, _, _) in enumerate(STEPS)}


def step(time, size):
    return f"pwl(0 0 {time:.4g} 0 {time + EDGE:.4g} {size:.4g})"


def step_run(corner, code, vtune):
    """Steady oscillation, then one step of each node in STEPS."""
    at = edges()
    stop = SETTLE + SPAN * (len(STEPS) + 1)
    sizes = {name: size for name, _, size in STEPS}
    tune = f"pwl(0 {vtune} {at['vt']:.4g} {vtune} {at['vt'] + EDGE:.4g} {vtune + sizes['vt']})"
    sources = [f"ig{index} 0 {node} {step(at['gate'], sizes['gate'])}" for index, node in enumerate(GATES)]
    sources.append(f"ibn 0 xv.vbn {step(at['vbn'], sizes['vbn'])}")
    sources.append(f"ibp 0 xv.vbp {step(at['vbp'], sizes['vbp'])}")
    sources += [f"it{pin} 0 {pin} {step(at['tank'], sizes['tank'])}" for pin in ("tp", "tn")]
    saved = ["tp", "tn", "xv.xvar.vt", *GATES, *HELD[:-1]]
    netlist = spice.vco_fixture(code, tune, en_delay_ns=None, imbalance=0.1) + "\n".join(sources) + "\n"
    time, node = spice.record(corner, "tuning_steps", "frolc tuning-path steps", netlist, saved, stop * 1e9)
    wave = {"vd": node["tp"] - node["tn"], "gate": (node[GATES[0]] + node[GATES[1]]) / 2,
            "tp": node["tp"], "vt": node["xv.xvar.vt"], "tank": (node["tp"] + node["tn"]) / 2}
    wave.update({name: node[name] for name in HELD[:-1]})
    return time, wave


def noise_run(corner, code, vtune, averages, output, name, extra=""):
    """Noise density at OFFSET on one output, bias nodes held at their averages."""
    feeds = "\n".join(f"vhold{index} hold{index} 0 dc {averages[node]:.6f}\nlhold{index} hold{index} {node} 1"
                      for index, node in enumerate(HELD))
    body = spice.vco_fixture(code, f"dc {vtune} ac 1", en_delay_ns=None) + feeds + f"""
egcm gcm half {GATES[0]} 0 0.5
ehalf half 0 {GATES[1]} 0 0.5
etcm tcm tankhalf tp 0 0.5
etankhalf tankhalf 0 tn 0 0.5
{extra}
.control
set num_threads=1
op
noise {output} vtune lin 1 {OFFSET} {OFFSET}
setplot noise1
let density = onoise_spectrum
echo "fig density = $&density"
.endc
"""
    figures = spice.run(corner, name, spice.deck(f"frolc {name}", corner, body), ["density"])
    return figures["density"]


def fm_terms(corner, code, vtune):
    """Sensitivity, step, density and phase-noise term of each node in STEPS, each taken
    alone, and the term of all of them together.

    The nodes share noise sources (the bias noise that moves the tank common mode also
    reaches the varactor gates), so the terms do not add in power. The total comes from
    one noise run whose output is the frequency deviation, the sum of each node's
    voltage times its sensitivity, which keeps their correlation.
    """
    time, wave = step_run(corner, code, vtune)
    at = edges()
    starts = [SETTLE, *(at[name] + SKIP for name, _, _ in STEPS)]
    windows = [(start, start + SPAN - (SKIP if index else 0)) for index, start in enumerate(starts)]
    frequencies = [measure.frequency(time, wave["vd"], *window) for window in windows]
    names = [name for name, _, _ in STEPS]
    wave_of = {"gate": "gate", "vt": "vt", "vbn": "xv.vbn", "vbp": "xv.vbp", "tank": "tank"}
    levels = [[measure.cycle_mean(time, wave[wave_of[name]], wave["vd"], *window) for window in windows]
              for name in names]
    sensitivities, steps = measure.step_sensitivities(frequencies, levels)

    settled = windows[0]
    averages = {node: measure.cycle_mean(time, wave[node], wave["vd"], *settled) for node in HELD[:-1]}
    averages["tp"] = measure.cycle_mean(time, wave["tp"], wave["vd"], *settled)
    terms = {}
    for name, k, size in zip(names, sensitivities, steps):
        density = noise_run(corner, code, vtune, averages, OUTPUTS[name], f"noise_{name}")
        terms[name] = {"k_hz_per_v": k, "step_v": size, "density": density,
                       "dbc": phase.fm_term_dbc(k, density, OFFSET)}
    weighted = "+".join(f"({k:.6g})*{OUTPUTS[name]}" for name, k in zip(names, sensitivities))
    deviation = noise_run(corner, code, vtune, averages, "v(deviation)", "noise_all",
                          f"edeviation deviation 0 vol='{weighted}'")
    terms["all"] = {"k_hz_per_v": 1.0, "step_v": 0.0, "density": deviation,
                    "dbc": phase.fm_term_dbc(1.0, deviation, OFFSET)}
    return terms, averages
