"""Tuning-path bench: the FM terms of VT and of the varactor gate common mode.

Each path's sensitivity comes from a small step of its node in steady oscillation.
Its noise density comes from .noise at the operating point with the bias nodes held
at their oscillating averages through DC feeds that are open at 1 MHz, so the
density and the phase-noise term are estimates.
"""

from frolc import measure, model, phase, spice

VTUNE = model.VTUNE_MID
VTUNE_STEP = 0.05
GATE_CURRENT = 5e-6
GATE_EDGE = 170e-9
VT_EDGE = 200e-9
STOP = 230e-9
SPAN = 20e-9
OFFSET = 1e6
GATES = ("xv.xvar.gp", "xv.xvar.gn")
HELD = ("xv.vbn", "xv.vbp", "xv.sn", "xv.xcore.sp", "tp")


def step_run(corner, code):
    """Steady oscillation, then a VTUNE step and a step of current into both gates."""
    tune = f"pwl(0 {VTUNE} {VT_EDGE} {VTUNE} {VT_EDGE + 0.2e-9} {VTUNE + VTUNE_STEP})"
    gates = "\n".join(f"ig{index} 0 {node} pwl(0 0 {GATE_EDGE} 0 {GATE_EDGE + 0.2e-9} {GATE_CURRENT})"
                      for index, node in enumerate(GATES))
    saved = ["tp", "tn", "xv.xvar.vt", *GATES, *HELD[:-1]]
    netlist = spice.vco_fixture(code, tune, en_delay_ns=None, imbalance=0.1) + gates + "\n"
    time, node = spice.record(corner, "tuning_steps", "frolc tuning-path steps", netlist, saved, STOP * 1e9)
    wave = {"vd": node["tp"] - node["tn"], "gcm": (node[GATES[0]] + node[GATES[1]]) / 2,
            "tp": node["tp"], "vt": node["xv.xvar.vt"]}
    wave.update({name.split(".")[-1]: node[name] for name in HELD[:-1]})
    return time, wave


def noise_run(corner, code, averages, output, name):
    """Noise density at OFFSET on one output, bias nodes held at their averages."""
    feeds = "\n".join(f"vhold{index} hold{index} 0 dc {averages[node]:.6f}\nlhold{index} hold{index} {node} 1"
                      for index, node in enumerate(HELD))
    body = spice.vco_fixture(code, f"dc {VTUNE} ac 1", en_delay_ns=None) + feeds + f"""
egcm gcm half {GATES[0]} 0 0.5
ehalf half 0 {GATES[1]} 0 0.5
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


def main():
    corner = spice.Corner()
    code, _ = model.TankModel(corner).pick()
    time, wave = step_run(corner, code)

    settled = (GATE_EDGE - SPAN, GATE_EDGE)
    windows = (settled, (GATE_EDGE + 5e-9, VT_EDGE), (VT_EDGE + 5e-9, STOP))
    frequencies = [measure.frequency(time, wave["vd"], *window) for window in windows]
    gate, vt = ([measure.cycle_mean(time, wave[node], wave["vd"], *window) for window in windows]
                for node in ("gcm", "vt"))
    k_gate, k_vt, gate_step, vt_step = measure.two_step_sensitivities(frequencies, gate, vt)

    averages = {"tp": measure.cycle_mean(time, wave["tp"], wave["vd"], *settled)}
    for node in HELD[:-1]:
        averages[node] = measure.cycle_mean(time, wave[node.split(".")[-1]], wave["vd"], *settled)
    vt_density = noise_run(corner, code, averages, "v(xv.xvar.vt)", "noise_vt")
    gate_density = noise_run(corner, code, averages, "v(gcm)", "noise_gate")

    print(f"code = {code}")
    for node, value in averages.items():
        print(f"average_{node.split('.')[-1]}_v = {value:.4f}")
    print(f"gate_step_mv = {gate_step * 1e3:.3f}")
    print(f"vt_step_mv = {vt_step * 1e3:.3f}")
    print(f"k_vt_mhz_per_v = {k_vt / 1e6:.1f}")
    print(f"k_gate_mhz_per_v = {k_gate / 1e6:.1f}")
    print(f"vt_nv = {vt_density * 1e9:.3f}")
    print(f"gate_nv = {gate_density * 1e9:.3f}")
    print(f"pn_vt_dbc = {phase.fm_term_dbc(k_vt, vt_density, OFFSET):.2f}")
    print(f"pn_gate_dbc = {phase.fm_term_dbc(k_gate, gate_density, OFFSET):.2f}")


if __name__ == "__main__":
    main()
