"""Frequency model of the loaded tank, from the coil and drive runs of its blocks.

The coil is taken with its series resistance, so the tank resonates where its
admittance is real. Every block on the tank is driven by a sine of the
oscillation amplitude across TP and TN, and its admittance is read from the
currents into its pins. No capacitance is fitted to an oscillator run: the
calibration run gives only the amplitude and the bias levels that the drive
starts from.
"""

import math
import re

import numpy as np

from frolc import measure, spice

BAND_LOW = 2400.0e6
BAND_HIGH = 2483.5e6
CENTER = 2440.0e6
# the model agreement row allows 1% at the band centre
MIN_MARGIN = 0.01 * CENTER
VTUNE_LOW, VTUNE_MID, VTUNE_HIGH = 0.3, 0.9, 1.5
VTUNE_POINTS = (0.3, 0.5, 0.7, 0.9, 1.1, 1.3, 1.5)
CODES = range(8)
CAL_CODE = 3
CORE = "xcore"
SWEPT = ("xvar", "xbank")
# slow bias nodes, started at their oscillating levels in the drive
BIAS_NODES = ("xv.vbn", "xv.vbp", "xv.sn", "xv.xcore.sp", "xv.vcm")
HARMONICS = range(2, 6)
DRIVE_NS = 60.0
SUFFIX = {"meg": 1e6, "g": 1e9, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class ModelError(RuntimeError):
    """A netlist or block run that cannot give the model's figures."""


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[gkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise ModelError(f"cannot read {text!r} as a number")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def subckt_lines(text, name):
    lines = [line for line in text.splitlines() if line.strip()]
    heads = [i for i, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", name]]
    if len(heads) != 1:
        raise ModelError(f"expected one subcircuit {name}, found {len(heads)}")
    stop = next((i for i in range(heads[0], len(lines)) if lines[i].lower().startswith(".ends")), None)
    if stop is None:
        raise ModelError(f"{name} has no .ends")
    return lines[heads[0]:stop + 1]


def coil(path=None):
    """Inductance and series resistance of frolc_coil, read from its netlist."""
    path = path or spice.ROOT / "spice" / "frolc_coil.spice"
    values = {"l": [], "r": []}
    for line in subckt_lines(path.read_text(), "frolc_coil")[1:-1]:
        fields = line.split()
        if fields[0].startswith("*"):
            continue
        kind = fields[0][0].lower()
        if kind not in values or len(fields) < 4:
            raise ModelError(f"frolc_coil holds more than a series L and R: {line}")
        values[kind].append(spice_number(fields[3]))
    if len(values["l"]) != 1 or len(values["r"]) != 1:
        raise ModelError("frolc_coil must hold one L and one R in series")
    return values["l"][0], values["r"][0]


def resonance(capacitance, inductance, resistance):
    """Frequency at which R + jwL in parallel with C has a real admittance."""
    square = 1.0 / (inductance * capacitance) - (resistance / inductance) ** 2
    if capacitance <= 0 or square <= 0:
        raise ModelError("the tank does not resonate")
    return math.sqrt(square) / (2 * math.pi)


def coil_conductance(frequency, inductance, resistance):
    """Parallel loss conductance of the coil at frequency."""
    reactance = 2 * math.pi * frequency * inductance
    return resistance / (resistance ** 2 + reactance ** 2)


def harmonic_shift(quality, ratios):
    """Relative frequency shift from harmonic currents in the tank (Groszkowski).

    Reactive power balance over the harmonics n of a memoryless nonlinearity in a
    parallel tank of quality Q gives dw / w = -1 / (2 Q^2) * sum n^2 / (n^2 - 1) (I_n / I_1)^2.
    """
    if not quality > 0:
        raise ModelError("tank quality must be positive")
    total = sum(n * n / (n * n - 1) * ratio ** 2 for n, ratio in ratios.items())
    return -total / (2 * quality ** 2)


def phasor(time, value, frequency, harmonic=1):
    """Complex amplitude of one harmonic over the whole cycles at the end of a record."""
    period = 1.0 / frequency
    cycles = math.floor((time[-1] - time[0]) / period)
    if cycles < 2:
        raise ModelError("fewer than two cycles in the record")
    keep = time >= time[-1] - cycles * period - 1e-15
    time, value = time[keep], value[keep]
    weights = np.exp(-2j * math.pi * harmonic * frequency * time)
    return 2.0 * np.trapezoid(value * weights, time) / (time[-1] - time[0])


# BLOCK SIMULATIONS

def run_tank(corner, code, vtune, stop_ns=160.0, name="tank", nodes=(), ceiling=None):
    """Loaded VCO transient; returns frequency, peak differential swing and a dict
    with the fundamental of the swing and the late cycle means of TP, TN and nodes.

    The run starts biased with 0.1 V across the tank, so steady state comes
    sooner than from the EN edge, which the start-up bench covers.
    """
    netlist = spice.vco_fixture(code, vtune, en_delay_ns=None, imbalance=0.1)
    time, node = spice.record(corner, name, f"frolc {name}", netlist, ["tp", "tn", *nodes], stop_ns, ceiling=ceiling)
    vd = node["tp"] - node["tn"]
    start = (stop_ns - 40.0) * 1e-9
    frequency = measure.frequency(time, vd, start=start)
    late = time >= start
    levels = {"fundamental": abs(phasor(time[late], vd[late], frequency))}
    for label in ("tp", "tn", *nodes):
        levels[label] = measure.cycle_mean(time, node[label], vd, start=start)
    return frequency, measure.swing(time, vd, start=start), levels


def flat_vco(coil=False, supply=(CORE,)):
    """The body of frolc_vco at the top level of a deck, with a 0 V source in every
    tank pin of a block and in the VDD pin of each block named in supply ("all"
    for every block). The ports keep their names, so inner nodes are named as in
    frolc_vco without its instance prefix. Without coil, the coil is left out.

    Returns the netlist and the names of the blocks on the tank.
    """
    body = subckt_lines((spice.ROOT / "spice" / "frolc_vco.spice").read_text(), "frolc_vco")
    lines, blocks, coils = [], [], 0
    for line in body[1:-1]:
        fields = line.split()
        if fields[0].startswith("*"):
            continue
        name = fields[0].lower()
        if name == "xcoil":
            coils += 1
            if coil:
                lines.append(line)
            continue
        if name[0] == "x":
            nodes = [f for f in fields[1:-1] if "=" not in f]
        elif name[0] in "cr":
            nodes = fields[1:3]
        else:
            raise ModelError(f"frolc_vco element of an unknown kind: {line}")
        metered = [pin for pin in ("tp", "tn") if pin in nodes]
        if metered:
            blocks.append(name)
        if name[0] == "x" and "vdd" in nodes and (supply == "all" or name in supply):
            metered.append("vdd")
        renamed = [f"{node}_{name}" if node in metered else node for node in nodes]
        lines.append(" ".join([fields[0], *renamed, *fields[len(nodes) + 1:]]))
        lines += [f"vam_{name}_{pin} {pin} {pin}_{name} 0" for pin in metered]
    if coils != 1:
        raise ModelError("frolc_vco must hold one xcoil")
    if "vss" not in body[0].split()[2:]:
        raise ModelError("frolc_vco has no vss port")
    return "vground vss 0 0\n" + "\n".join(lines) + "\n", blocks


def flat_pins(code, vtune, supply=None, start=True):
    """The supply, pin sources and loads of spice.vco_fixture for a flat_vco netlist.

    supply, when given, replaces the corner's VDD in every source. Without start,
    the tank is not started apart.
    """
    lines = [line for line in spice.vco_fixture(code, vtune, en_delay_ns=None, imbalance=0.1).splitlines()
             if not line.startswith("xv ") and (start or not line.startswith(".ic"))]
    text = "\n".join(lines)
    if supply is not None:
        text = re.sub(r"\{[^}]*\}", lambda match: match.group(0).replace("vdd", f"{supply:.4f}"), text)
    return text + "\n" + "\n".join(f"vlink{bit} b{bit} band{bit} 0" for bit in range(3)) + "\n"


def drive_loads(corner, code, vtune, amplitude, frequency, bias, name="loads"):
    """Every block of the loaded VCO driven by one floating sine across TP and TN.

    The tank common mode is left to the circuit's own loops. Returns each block's
    admittance, the core's harmonic currents against its fundamental, the tank
    common mode and the core's supply current.
    """
    loads, blocks = flat_vco()
    pins = {block: [pin for pin in ("tp", "tn") if f"vam_{block}_{pin} " in loads] for block in blocks}
    meters = [f"vam_{block}_{pin}" for block in blocks for pin in pins[block]] + [f"vam_{CORE}_vdd"]
    # the calibration run names the nodes inside its xv instance
    start = " ".join(f"v({node.removeprefix('xv.')})={value:.5f}" for node, value in bias.items())
    # The varactor and the bank stay in, although their own runs give the model their
    # admittance, since the varactor's reference feeds the common-mode loop.
    netlist = loads + flat_pins(code, vtune, start=False) + f"""
vdrive tp tn dc 0 sin(0 {amplitude:.5f} {frequency:.6g})
.ic {start}
"""
    time, column = spice.record(corner, name, f"frolc {name}", netlist, ["tp", "tn"], DRIVE_NS,
                                currents=meters, levels=())
    late = time >= (DRIVE_NS - 20.0) * 1e-9
    time = time[late]
    vd = column["tp"][late] - column["tn"][late]
    drive = phasor(time, vd, frequency)
    admittance, harmonics = {}, {}
    for block in blocks:
        current = {pin: column[f"vam_{block}_{pin}"][late] for pin in pins[block]}
        # a block on one pin only still sees half the differential swing
        differential = (current.get("tp", 0.0) - current.get("tn", 0.0)) / 2
        admittance[block] = phasor(time, differential, frequency) / drive
        if block == CORE:
            first = abs(phasor(time, differential, frequency))
            harmonics = {n: abs(phasor(time, differential, frequency, n)) / first for n in HARMONICS}
    common = float(np.mean((column["tp"][late] + column["tn"][late]) / 2))
    core_current = float(np.trapezoid(column[f"vam_{CORE}_vdd"][late], time) / (time[-1] - time[0]))
    return admittance, harmonics, common, core_current


def _drive(corner, name, instance, frequency, amplitude, common, sweep):
    """Antiphase drive of one swept block; its admittance for each setting."""
    period = 1.0 / frequency
    step = period / 100
    stop = 14 * period
    runs = []
    for index, (label, change) in enumerate(sweep):
        runs.append(f"""{change}
tran {step:.4g} {stop:.4g} 0 {step:.4g}
linearize v(tp) v(tn) i(vp) i(vn)
wrdata {name}_{index}.txt v(tp) v(tn) i(vp) i(vn)
destroy all""")
    body = f"""
vsup vdd 0 {{vdd}}
vp tp 0 dc {common:.5f} sin({common:.5f} {amplitude / 2} {frequency} 0 0 0)
vn tn 0 dc {common:.5f} sin({common:.5f} {amplitude / 2} {frequency} 0 0 180)
{instance}
.control
set num_threads=1
save v(tp) v(tn) i(vp) i(vn)
""" + "\n".join(runs) + """
echo "fig done = 1"
.endc
"""
    spice.run(corner, name, spice.deck(f"frolc {name}", corner, body, levels=()), ["done"])
    values = {}
    for index, (label, _) in enumerate(sweep):
        time, column = measure.read_columns(corner.folder / f"{name}_{index}.txt", ["v_p", "v_n", "i_vp", "i_vn"])
        # drop the first cycles, where the bias nodes still move
        keep = time > 4 * period
        drive = phasor(time[keep], column["v_p"][keep] - column["v_n"][keep], frequency)
        # source currents flow into the source, so the block takes their negatives
        differential = (column["i_vn"][keep] - column["i_vp"][keep]) / 2
        values[label] = phasor(time[keep], differential, frequency) / drive
    return values


def varactor_admittance(corner, frequency, amplitude, common):
    sweep = [(vtune, f"alter vtune dc={vtune}") for vtune in VTUNE_POINTS]
    instance = f"vtune vtune 0 dc {VTUNE_POINTS[0]}\nxvar tp tn vtune vmid vpre vdd 0 frolc_varactor"
    return _drive(corner, "varactor", instance, frequency, amplitude, common, sweep)


def bank_admittance(corner, frequency, amplitude, common):
    sweep = []
    for code in CODES:
        bits = [(code >> bit) & 1 for bit in range(3)]
        change = "\n".join(f"alter vb{bit} dc={value * corner.vdd}" for bit, value in enumerate(bits))
        sweep.append((code, change))
    instance = "\n".join(f"vb{bit} b{bit} 0 dc 0" for bit in range(3))
    instance += "\nvmid vmid 0 dc {vdd/2}\nxbank tp tn b0 b1 b2 vmid vdd 0 frolc_bank"
    return _drive(corner, "bank", instance, frequency, amplitude, common, sweep)


# MODEL

class TankModel:
    def __init__(self, corner):
        self.corner = corner
        self.inductance, self.resistance = coil()
        # Only the amplitude and the bias levels are taken from this run. An 8 ps ceiling moved them
        # by 0.1% against 4 ps at ss_hot, in half the time, and read the frequency 0.09% low.
        self.f_cal, self.swing_cal, levels = run_tank(corner, CAL_CODE, VTUNE_MID, name="calibration",
                                                      nodes=BIAS_NODES, ceiling="8p")
        self.amplitude = levels["fundamental"]
        start = {node: levels[node] for node in BIAS_NODES}
        self.admittance, self.harmonics, self.common, self.core_current = drive_loads(
            corner, CAL_CODE, VTUNE_MID, self.amplitude, CENTER, start)
        self.y_var = varactor_admittance(corner, CENTER, self.amplitude, self.common)
        self.y_bank = bank_admittance(corner, CENTER, self.amplitude, self.common)
        omega = 2 * math.pi * CENTER
        self.c_var = {v: y.imag / omega for v, y in self.y_var.items()}
        self.c_bank = {c: y.imag / omega for c, y in self.y_bank.items()}
        fixed = [y for block, y in self.admittance.items() if block not in SWEPT]
        self.c_fixed = sum(y.imag for y in fixed) / omega
        # the fixed blocks' loss, without the core, whose conductance is the drive
        self.g_fixed = sum(y.real for block, y in self.admittance.items() if block not in (*SWEPT, CORE))
        self.quality = self.tank_quality(CAL_CODE, VTUNE_MID)
        self.shift = harmonic_shift(self.quality, self.harmonics)

    def varactor(self, vtune):
        points = np.array(VTUNE_POINTS)
        return float(np.interp(vtune, points, [self.c_var[v] for v in VTUNE_POINTS]))

    def loss(self, code, vtune):
        """Differential loss conductance of the coil and every block but the core."""
        points = np.array(VTUNE_POINTS)
        g_var = float(np.interp(vtune, points, [self.y_var[v].real for v in VTUNE_POINTS]))
        return (coil_conductance(CENTER, self.inductance, self.resistance) + self.g_fixed + g_var
                + self.y_bank[code].real)

    def tank_quality(self, code, vtune):
        return 1.0 / (2 * math.pi * CENTER * self.inductance * self.loss(code, vtune))

    def capacitance(self, code, vtune):
        return self.c_fixed + self.varactor(vtune) + self.c_bank[code]

    def frequency(self, code, vtune):
        return resonance(self.capacitance(code, vtune), self.inductance, self.resistance) * (1 + self.shift)

    def margins(self, code):
        return (BAND_LOW - self.frequency(code, VTUNE_LOW), self.frequency(code, VTUNE_HIGH) - BAND_HIGH)

    def pick(self):
        """The covering code whose smaller margin is largest.

        A code covers the band only when both model margins are at least
        MIN_MARGIN, the model's own error. When no code covers, the code with
        the best smaller margin is returned and covered is False.
        """
        best = max(CODES, key=lambda c: min(self.margins(c)))
        return best, min(self.margins(best)) >= MIN_MARGIN

    def tuning_voltage(self, code, frequency):
        """VTUNE at which code gives frequency, on the model's curve."""
        points = [self.frequency(code, v) for v in VTUNE_POINTS]
        if not (min(points) <= frequency <= max(points)):
            raise ModelError(f"code {code} does not reach {frequency / 1e6:.1f} MHz")
        order = np.argsort(points)
        return float(np.interp(frequency, np.array(points)[order], np.array(VTUNE_POINTS)[order]))

    def table(self):
        rows = []
        for code in CODES:
            rows.append((code, *(self.frequency(code, v) / 1e6 for v in (VTUNE_LOW, VTUNE_MID, VTUNE_HIGH))))
        return rows

    def report(self):
        """Figures of the model's own runs, for the bench logs."""
        omega = 2 * math.pi * CENTER
        lines = {"model_l_nh": self.inductance * 1e9, "model_r_ohm": self.resistance,
                 "model_amplitude_v": self.amplitude, "model_common_v": self.common,
                 "model_c_fixed_ff": self.c_fixed * 1e15, "model_q": self.quality,
                 "model_harmonic_shift_pct": self.shift * 100, "model_cal_mhz": self.f_cal / 1e6,
                 "model_core_ma": self.core_current * 1e3}
        for block, y in self.admittance.items():
            lines[f"model_{block}_ff"] = y.imag / omega * 1e15
            lines[f"model_{block}_g_us"] = y.real * 1e6
        for n, ratio in self.harmonics.items():
            lines[f"model_core_i{n}_ratio"] = ratio
        return lines
