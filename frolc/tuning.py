"""FM terms of the nodes that move the tank frequency at low offsets.

In steady oscillation the core's two transistors conduct only near the peaks,
so the small-signal circuit that .noise builds at a DC operating point is not
the one that the bias noise sees. The FM model keeps every other element at its
DC point, held at its oscillating average, and puts a stand-in for MN and MP: their
admittance at the offset between the core gates, the core sources and the tank
common mode. The stand-in comes from current steps into the oscillating VCO with
its bias nodes held, less the admittance of everything else at the DC point. The
frequency follows those nodes and the varactor's gate common mode and VT, with
sensitivities solved together from the same steps. Densities, transfers and terms
are estimates.
"""

import math
import re
from dataclasses import dataclass, field

import numpy as np

from frolc import isf, measure, noise, phase, spice, tones

OFFSET = 1e6
OMEGA = 2 * math.pi * OFFSET
LEAD = 20e-9                # steady span before each step
SPAN = 160e-9               # after the step: the swing settles with about 21 ns at ss_hot
TAIL = 20e-9                # settled span at the end
EDGE = 0.2e-9
STEP = 10e-12               # time-step ceiling of the step runs, which share one grid with their reference
DRIFT = 0.2                 # allowed drift of the reference, share of each own step
SETTLED = 0.05              # allowed change over the tail, share of each own step
# the tank common mode is held through chokes that the tank barely sees: 77 kohm
# a side at the carrier, 1 kohm at the offset
TANK_CHOKE = ("5u", "1k")
HOLDS = {"vbn": "xv.vbn", "vbp": "xv.vbp", "vgb": "xv.xvar.vgb", "vt": "xv.xvar.vt", "vmid": "xv.vmid"}
GATES = ("xv.xvar.gp", "xv.xvar.gn")
# current steps into the stand-in's ports and voltage steps of two holds
PORT_STEPS = {"gate_n": 0.5e-6, "gate_p": 1e-6, "source_n": 20e-6, "source_p": -20e-6, "tank": 20e-6}
HOLD_STEPS = {"gate": ("vgb", 0.01), "vt": ("vt", 0.01)}
BASEBAND = "base_"          # name of a removed device's baseband noise resistor, before the device
BLOCKS = {"xnb": "nbias", "xpb": "pbias", "xvar": "varactor", "xcore": "core", "xcms": "cmsense",
          "xbank": "bank", "xbufp": "buffer_p", "xbufn": "buffer_n", "xdet": "detector", "xcoil": "coil"}


class TuningError(RuntimeError):
    """A step run or noise deck that cannot give the FM model."""


@dataclass
class FmModel:
    """The stand-in and the sensitivities at one corner, code and tune.

    ports maps each stand-in port to its node in the core (the tank port is both
    tank nodes), and nodes each port and each control (the varactor's gate common
    mode and VT) to its nodes in the oscillator bench. standin is the admittance at
    OFFSET, a row for the current into each port and a column for each port and then
    each control, and sensitivities maps each frequency node to Hz/V.
    """

    code: int
    vtune: float
    ports: dict
    nodes: dict
    standin: np.ndarray
    sensitivities: dict
    steps: dict
    averages: dict
    drift: dict = field(default_factory=dict)
    settling: dict = field(default_factory=dict)
    carrier: float = 0.0


# NETLISTS

def core_ports(corner):
    """The stand-in's ports as core nodes: gate and source of MN and MP, and the tank."""
    devices = noise.noisy_devices(noise.core_elements(corner))
    ports = {}
    for name, nodes, model, _ in devices:
        kind = "p" if "pfet" in model.lower() else "n"
        channel = [nodes[0], nodes[2]]
        tank = [node for node in channel if node in noise.TANK]
        if len(tank) != 1:
            raise TuningError(f"{name} of the core has no single tank node: {nodes}")
        channel.remove(tank[0])
        ports[f"gate_{kind}"] = nodes[1]
        ports[f"source_{kind}"] = channel[0]
    if sorted(ports) != ["gate_n", "gate_p", "source_n", "source_p"]:
        raise TuningError(f"the core does not hold one NMOS and one PMOS: {sorted(ports)}")
    ports["tank"] = None
    return {port: ports[port] for port in PORT_STEPS}


def bench_nodes(ports):
    """Each port and control of the stand-in, and so each frequency node, as its nodes in the
    oscillator bench: a port's core node, both tank nodes, both varactor gates or VT."""
    nodes = {port: (list(noise.TANK) if port == "tank" else [noise.probe(ports[port])]) for port in ports}
    nodes["gate"] = list(GATES)
    nodes["vt"] = [HOLDS["vt"]]
    return nodes


def mean_voltage(nodes):
    return f"({'+'.join(f'v({node})' for node in nodes)})/{len(nodes)}"


def core_text(corner):
    """frolc_core with MN and MP taken out, as frolc_core_fm."""
    text = corner.netlist.read_text(errors="replace")
    head = re.search(rf"^\.subckt\s+{noise.CELL}\s+(.*)$", text, re.IGNORECASE | re.MULTILINE)
    if not head:
        raise TuningError(f"{noise.CELL} is not in {corner.netlist}")
    elements = noise.core_elements(corner)
    devices = noise.noisy_devices(elements)
    lines = [f".subckt frolc_core_fm {head.group(1).strip()}"]
    for name, nodes, model, rest in elements:
        if any(name == device[0] for device in devices):
            continue
        lines.append(" ".join(filter(None, [name, *nodes, model or "", *rest])))
    return "\n".join([*lines, ".ends frolc_core_fm"]) + "\n"


def vco_text():
    text = (spice.ROOT / "spice" / "frolc_vco.spice").read_text()
    text = re.sub(r"^\.subckt frolc_vco ", ".subckt frolc_vco_fm ", text, flags=re.MULTILINE)
    text = re.sub(r"^(xcore .*) frolc_core$", r"\1 frolc_core_fm", text, flags=re.MULTILINE)
    text = re.sub(r"^\.ends frolc_vco$", ".ends frolc_vco_fm", text, flags=re.MULTILINE)
    if "frolc_core_fm" not in text or ".ends frolc_vco_fm" not in text:
        raise TuningError("frolc_vco.spice no longer has the xcore line or the .ends that the FM decks rename")
    return text


def fixture(code, vtune, level="frolc_vco_fm"):
    """The oscillator fixture on level, without its start-up .ic."""
    text = spice.vco_fixture(code, vtune, en_delay_ns=None, imbalance=0.1)
    lines = [line for line in text.splitlines() if not line.startswith(".ic")]
    return "\n".join(line[:-len("frolc_vco")] + level if line.startswith("xv ") else line for line in lines) + "\n"


def holds(averages, ac=False):
    """Sources that hold the bias nodes of the step runs, and the tank common mode through chokes."""
    lines = [f"vhold_{key} {node} 0 dc {averages[key]:.6f}" + (" ac 0" if ac else "") for key, node in HOLDS.items()]
    inductance, resistance = TANK_CHOKE
    for pin in noise.TANK:
        lines += [f"lcm_{pin} {pin} cm_{pin} {inductance}", f"rcm_{pin} cm_{pin} cmhold {resistance}"]
    lines.append(f"vcmhold cmhold 0 dc {averages['tank']:.6f}")
    return lines


def dc_holds(averages, nodes):
    """1 H chokes that hold nodes at their averages for the DC point and are open at the offset."""
    lines = []
    for index, (key, node) in enumerate(nodes.items()):
        lines += [f"vdc{index} dc{index} 0 dc {averages[key]:.6f}", f"ldc{index} dc{index} {node} 1"]
    return lines


def injection(name, targets, size, at=None):
    """Current into the target nodes, split evenly."""
    value = size / len(targets)
    if at is None:
        spec = f"dc 0 ac {value:.6g}"
    else:
        spec = f"pwl(0 0 {at:.6e} 0 {at + EDGE:.6e} {value:.6g})"
    return [f"i{name}{index} 0 {target} {spec}" for index, target in enumerate(targets)]


# AVERAGES

def averages(state, ports):
    """Cycle means of the held nodes, the ports and the frequency nodes in the steady state."""
    time = state["time"]
    differential = state["v(tp)"] - state["v(tn)"]

    def mean(*nodes):
        values = [state.get(f"v({node.lower()})") for node in nodes]
        if any(value is None for value in values):
            raise TuningError(f"the steady state has no {', '.join(nodes)}")
        return measure.cycle_mean(time, sum(values) / len(values), differential)

    result = {key: mean(node) for key, node in HOLDS.items()}
    result.update({key: mean(*nodes) for key, nodes in bench_nodes(ports).items()})
    return result


# STEP RUNS

def _series(vectors, nodes):
    time = vectors["time"]
    differential = vectors["v(tp)"] - vectors["v(tn)"]
    centres, frequencies, _ = measure.cycle_series(time, differential)
    result = {"frequency": frequencies}
    for key, names in nodes.items():
        value = sum(vectors[f"v({name.lower()})"] for name in names) / len(names)
        result[key] = measure.cycle_series(time, differential, value)[2]
    return centres, result


def step_responses(reference, runs, nodes, at):
    """Each run less the reference, per cycle from the step on; returns time from the step and the responses."""
    centres, base = _series(reference, nodes)
    after = centres >= at
    responses = {}
    for name, vectors in runs.items():
        run_centres, series = _series(vectors, nodes)
        responses[name] = {key: np.interp(centres[after], run_centres, value) - base[key][after]
                           for key, value in series.items()}
    return centres[after] - at, responses, base, centres


def settled(time, response, tail=TAIL):
    return float(np.mean(response[time >= time[-1] - tail]))


def at_offset(time, response, tail=TAIL):
    """Step response to its transfer at OFFSET: the settled value plus j w times the integral of the rest."""
    final = settled(time, response, tail)
    rest = (response - final) * np.exp(-1j * OMEGA * time)
    return final + 1j * OMEGA * np.trapezoid(rest, time)


def solve_sensitivities(moves, shifts, smallest=1e-4):
    """Sensitivities of the frequency to n nodes from n steps, each of which moves every node.

    moves[i][j] is the settled change of node j in step i and shifts[i] the change of
    frequency, where step i is meant for node i. Returns the sensitivities (Hz/V) and
    each step's change of its own node.
    """
    moves = np.asarray(moves, dtype=float)
    shifts = np.asarray(shifts, dtype=float)
    if moves.ndim != 2 or moves.shape[0] != moves.shape[1] or shifts.shape != (moves.shape[0],):
        raise TuningError("the steps need one frequency change each and one change of every node")
    levels = np.vstack([np.zeros(moves.shape[1]), np.cumsum(moves, axis=0)]).T
    try:
        return measure.step_sensitivities(np.concatenate(([0.0], np.cumsum(shifts))), list(levels), smallest)
    except measure.MeasurementError as error:
        raise TuningError(str(error)) from None


def characterise(corner, code, vtune, state=None, jobs=1):
    """The stand-in and the sensitivities, from one reference and seven step runs restarted from state."""
    ports = core_ports(corner)
    if state is None:
        state = isf.steady_state(corner, code, vtune, "fm_state")
    levels = averages(state, ports)
    time = state["time"]
    index = int(np.argmin(np.abs(time - (time[-1] - isf.RESTART_AHEAD))))
    restart = isf.restart_state(state, index)
    carrier = measure.frequency(time, state["v(tp)"] - state["v(tn)"])

    nodes = bench_nodes(ports)
    saved = sorted({name for names in nodes.values() for name in names})
    base = fixture(code, vtune, "frolc_vco") + "\n".join(holds(levels)) + "\n"
    stop = LEAD + SPAN

    def deck(name, step=None):
        lines = []
        for port, size in PORT_STEPS.items():
            lines += injection(f"s{port}", nodes[port], size if step == port else 0.0, LEAD)
        text = base
        for key, (hold, size) in HOLD_STEPS.items():
            level = levels[hold]
            after = level + (size if step == key else 0.0)
            text = text.replace(f"vhold_{hold} {HOLDS[hold]} 0 dc {level:.6f}",
                                f"vhold_{hold} {HOLDS[hold]} 0 pwl(0 {level:.6f} {LEAD:.6e} {level:.6f} "
                                f"{LEAD + EDGE:.6e} {after:.6f})")
        return isf.restart_deck(corner, text, restart, "\n".join(lines), saved, stop, name, STEP)

    names = [*PORT_STEPS, *HOLD_STEPS]
    decks = {"fm_reference": deck("fm_reference")}
    decks.update({f"fm_step_{name}": deck(f"fm_step_{name}", name) for name in names})
    results = isf.batch(corner, decks, jobs)
    reference = results.pop("fm_reference")
    for name, vectors in results.items():
        if not np.array_equal(vectors["time"], reference["time"]):
            raise spice.SimulationError(f"{name} left the reference's time grid")
    since, responses, base, centres = step_responses(reference, {name[8:]: results[name] for name in decks
                                                                 if name != "fm_reference"}, nodes, LEAD)

    # CHECKS
    frequency_nodes = names
    own = {name: settled(since, responses[name][name]) for name in names}
    drift, settling = {}, {}
    for name in names:
        before = base[name][(centres > LEAD / 4) & (centres < LEAD)]
        after = base[name][centres >= centres[-1] - TAIL]
        drift[name] = float(np.mean(after) - np.mean(before)) / own[name]
        tail = responses[name][name]
        late = since >= since[-1] - TAIL
        earlier = (since >= since[-1] - 2 * TAIL) & ~late
        settling[name] = float(np.mean(tail[late]) - np.mean(tail[earlier])) / own[name]
    if any(abs(value) > DRIFT for value in drift.values()):
        raise TuningError("the held VCO drifts against its steps: "
                          + ", ".join(f"{key} {value:.1%}" for key, value in drift.items()))
    if any(abs(value) > SETTLED for value in settling.values()):
        raise TuningError("a step has not settled at the end of its run: "
                          + ", ".join(f"{key} {value:.1%}" for key, value in settling.items()))

    # SENSITIVITIES
    moves = [[settled(since, responses[step][node]) for node in frequency_nodes] for step in names]
    shifts = [settled(since, responses[step]["frequency"]) for step in names]
    sensitivities, sizes = solve_sensitivities(moves, shifts)

    # STAND-IN
    # The varactor's voltages move the swing, and with it the core's currents, so the
    # stand-in also has a column for each of them, from the steps of the held references.
    port_names = list(ports)
    controls = list(HOLD_STEPS)
    measured = np.array([[at_offset(since, responses[step][node]) / PORT_STEPS[step] for step in port_names]
                         for node in port_names])
    rest, through = rest_impedance(corner, code, vtune, ports, nodes, levels)
    moved = np.array([[at_offset(since, responses[step][node]) for step in controls] for node in port_names])
    driven = np.array([[at_offset(since, responses[step][node]) for step in controls] for node in controls])
    held = np.array([[HOLD_STEPS[step][1] if HOLD_STEPS[step][0] == HOLD_STEPS[key][0] else 0.0 for step in controls]
                     for key in controls])
    standin = np.linalg.inv(measured) - np.linalg.inv(rest)
    crossed = -(np.linalg.inv(measured) @ moved - np.linalg.inv(rest) @ through @ held) @ np.linalg.inv(driven)
    return FmModel(code=code, vtune=vtune, ports=ports, nodes=nodes, standin=np.hstack([standin, crossed]),
                   sensitivities=dict(zip(frequency_nodes, sensitivities)),
                   steps=dict(zip(frequency_nodes, sizes)), averages=levels, drift=drift, settling=settling,
                   carrier=carrier)


def _ac_lines(sources, outputs, prefix):
    """Control lines: one .ac at OFFSET for each group of sources alone, a unit current in all,
    echoing every output's real and imaginary part."""
    lines = []
    for key, names in sources.items():
        lines += [f"alter @{name}[acmag] = {1 / len(names):.6g}" for name in names]
        lines.append(f"ac lin 1 {OFFSET:.6g} {OFFSET:.6g}")
        for label, expression in outputs.items():
            lines += [f"let re_ = real({expression})", f"let im_ = imag({expression})",
                      f'echo "fig {prefix}_{key}_{label}_re = $&re_"', f'echo "fig {prefix}_{key}_{label}_im = $&im_"']
        lines += [f"alter @{name}[acmag] = 0" for name in names]
    return lines


def _complex(found, prefix, key, label):
    return complex(found[f"{prefix}_{key}_{label}_re"], found[f"{prefix}_{key}_{label}_im"])


def rest_impedance(corner, code, vtune, ports, nodes, levels):
    """Everything but MN and MP at the DC point, held as in the step runs: its impedance
    matrix at OFFSET between the stand-in's ports, and the port voltages per volt on the
    held references that the controls are stepped by."""
    held = {port: nodes[port][0] for port in ports if port != "tank"}
    sources, lines = {}, []
    for port in ports:
        current = injection(f"z{port}", nodes[port], 0.0)
        lines += current
        sources[port] = [line.split()[0] for line in current]
    references = {HOLD_STEPS[key][0] for key in HOLD_STEPS}
    sources.update({hold: [f"vhold_{hold}"] for hold in sorted(references)})
    outputs = {port: mean_voltage(nodes[port]) for port in ports}
    body = (vco_text() + core_text(corner) + fixture(code, vtune) + "\n".join(holds(levels, ac=True)) + "\n"
            + "\n".join(dc_holds(levels, held)) + "\n" + "\n".join(lines) + "\n.control\nset num_threads=1\nop\n"
            + "\n".join(_ac_lines(sources, outputs, "z")) + "\n.endc\n")
    found = spice.run(corner, "fm_rest", spice.deck("frolc fm_rest", corner, body, levels=()))
    try:
        impedance = np.array([[_complex(found, "z", column, row) for column in ports] for row in ports])
        through = np.array([[_complex(found, "z", HOLD_STEPS[key][0], row) for key in HOLD_STEPS] for row in ports])
    except KeyError as missing:
        raise TuningError(f"fm_rest gave no {missing}") from None
    return impedance, through


# STAND-IN AND NOISE

def standin_lines(model):
    """G elements and transcapacitances at the bench's level that give the stand-in's
    admittance at OFFSET: a copy of each column's voltage drives a 1 pF capacitor, whose
    current F elements scale into the rows."""
    names = list(model.nodes)
    rows, columns = names[:model.standin.shape[0]], names[:model.standin.shape[1]]
    lines = ["* stand-in for MN and MP at the offset"]
    for column, name in enumerate(columns):
        lines += [f"ecopy_{column} copy_{column} 0 vol='{mean_voltage(model.nodes[name])}'",
                  f"cdot_{column} copy_{column} dot_{column} 1p", f"vdot_{column} dot_{column} 0 dc 0"]
    for row, name in enumerate(rows):
        targets = model.nodes[name]
        for column in range(len(columns)):
            value = model.standin[row, column] / len(targets)
            for index, target in enumerate(targets):
                lines.append(f"gs_{row}_{column}_{index} {target} 0 copy_{column} 0 {value.real:.6e}")
                lines.append(f"fs_{row}_{column}_{index} {target} 0 vdot_{column} {value.imag / (OMEGA * 1e-12):.6e}")
    return lines


def core_noise_lines(sources, kelvin):
    """Noise current sources between drain and source of the removed devices, each from a
    resistor whose thermal current has the density asked for, mirrored by an F element.
    sources maps each device's name in the core to its two nodes and its density."""
    lines = []
    for index, (device, (plus, minus, density)) in enumerate(sources.items()):
        if not density > 0:
            raise TuningError(f"the baseband density of {device} is not positive")
        resistance = 4 * phase.BOLTZMANN * kelvin / density
        lines += [f"r{BASEBAND}{device} base_{index} 0 {resistance:.6e}", f"vbase_{index} base_{index} 0 dc 0",
                  f"fbase_{index} {plus} {minus} vbase_{index} 1"]
    return lines


def noise_deck(corner, model, core_noise=None):
    """The FM model's deck: every block at its DC point with the stand-in, the frequency
    deviation as a node, one noise run on it with every source's share, one on each
    frequency node, and the transfers of a current into each injection node."""
    extra = standin_lines(model)
    if core_noise:
        placed = {device: (noise.probe(plus), noise.probe(minus), density)
                  for device, (plus, minus, density) in core_noise.items()}
        extra += core_noise_lines(placed, corner.temp + 273.15)
    held = {"vbn": HOLDS["vbn"], "vbp": HOLDS["vbp"], "tank": "tp"}
    held.update({port: model.nodes[port][0] for port in model.ports if port != "tank"})
    deviation = "+".join(f"({k:.6e})*{mean_voltage(model.nodes[node])}" for node, k in model.sensitivities.items())
    outputs = {"deviation": f"vol='{deviation}'"}
    outputs.update({f"node_{node}": f"vol='{mean_voltage(model.nodes[node])}'" for node in model.sensitivities})
    lines = extra + [f"e{name} {name} 0 {expression}" for name, expression in outputs.items()]
    sources = {}
    # the tone runs' injections, for the check against them
    for key, targets in tones.TARGETS.items():
        current = injection(f"t{key}", targets, 0.0)
        lines += current
        sources[key] = [line.split()[0] for line in current]
    control = ["set num_threads=1", "op", f"noise v(deviation) vtune lin 1 {OFFSET:.6g} {OFFSET:.6g} 1",
               "setplot noise1", "let d = onoise_spectrum", 'echo "fig deviation = $&d"', "print all",
               "echo contributions end", "destroy noise1"]
    for node in model.sensitivities:
        control += [f"noise v(node_{node}) vtune lin 1 {OFFSET:.6g} {OFFSET:.6g}", "setplot noise1",
                    "let d = onoise_spectrum", f'echo "fig density_{node} = $&d"', "destroy noise1"]
    control.append("alter @vtune[acmag] = 0")
    control += _ac_lines(sources, {"frequency": "v(deviation)", "tank": "v(node_tank)"}, "t")
    body = (vco_text() + core_text(corner) + fixture(model.code, f"dc {model.vtune} ac 1")
            + "\n".join(dc_holds(model.averages, held)) + "\n" + "\n".join(lines) + "\n.control\n"
            + "\n".join(control) + "\n.endc\n")
    return spice.deck("frolc fm_noise", corner, body, levels=())


CONTRIBUTION = re.compile(r"^onoise[._](\S+?)\s*=\s*(\S+)\s*$")
# a device's share is printed whole and again by its parts
PART = re.compile(r"[._](thermal|1overf|id|rd|rs|rg|rbps|rbpd|rbpb|rbsb|rbdb|igs|igd|igb|corl)$")


def contributions(log_text):
    """Each noise source's output density from the log's print of the noise plot, by device."""
    head, marker, _ = log_text.partition("contributions end")
    if not marker:
        raise TuningError("the noise run printed no contributions")
    found = {}
    for line in head.splitlines():
        match = CONTRIBUTION.match(line.strip())
        if not match or match.group(1) == "spectrum":
            continue
        name, value = match.groups()
        if PART.search(name):
            continue
        found[name] = float(value)
    if not found:
        raise TuningError("the noise run printed no contributions")
    return found


def _elements(text, cell):
    """(name, nodes, model) of each kit device in one subckt of text."""
    match = re.search(rf"^\.subckt\s+{cell}\s.*?^\.ends", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        return []
    found = []
    for line in match.group(0).splitlines()[1:-1]:
        fields = line.lower().split()
        index = next((i for i, f in enumerate(fields) if f.startswith("sky130_fd_pr__")), None)
        if fields and fields[0].startswith("x") and index:
            found.append((fields[0], fields[1:index], re.sub(r"_\d+p\d+$", "", fields[index])))
    return found


def _key(nodes, model, ends=None):
    if "res_" in model:
        return model, frozenset(ends if ends is not None else nodes[:2])
    if "fet" not in model or len(nodes) < 3:
        return model, frozenset(nodes)
    return model, nodes[1], frozenset((nodes[0], nodes[2]))


def source_names(corner):
    """Readable names of the noise sources: each device of a block, as the netlist names
    it, mapped to its instance in the block's hand-written subcircuit. An extracted resistor
    is a chain of segments, which all take the name of the resistor between its ends."""
    vco = (spice.ROOT / "spice" / "frolc_vco.spice").read_text().lower()
    instances = dict(re.findall(r"^(x\w+)\s.*\s(frolc_\w+)\s*$", vco, re.MULTILINE))
    netlist = corner.netlist.read_text(errors="replace").lower()
    names = {}
    for instance, cell in instances.items():
        block = BLOCKS.get(instance, instance)
        path = spice.ROOT / "spice" / f"{cell}.spice"
        schematic = _elements(path.read_text().lower(), cell) if path.exists() else []
        known = {node for _, nodes, _ in schematic for node in nodes}
        wanted = {}
        for name, nodes, model in schematic:
            wanted.setdefault(_key(nodes, model), []).append(name)
        devices = _elements(netlist, cell)
        # resistor segments joined at nodes that the schematic does not name
        parent = {}

        def root(node):
            while parent.get(node, node) != node:
                node = parent[node]
            return node

        for _, nodes, model in devices:
            inner = [node for node in nodes[:2] if node not in known]
            if "res_" in model and len(inner) == 2:
                parent[root(inner[1])] = root(inner[0])
        chains = {}
        for name, nodes, model in devices:
            if "res_" in model:
                for node in nodes[:2]:
                    if node not in known:
                        chains.setdefault(root(node), set()).update(n for n in nodes[:2])
        for name, nodes, model in devices:
            ends = None
            if "res_" in model:
                inner = [node for node in nodes[:2] if node not in known]
                if inner:
                    ends = {node for node in chains[root(inner[0])] if node in known}
            match = wanted.get(_key(nodes, model, ends))
            names[f"xv.{instance}.{name}"] = f"{block}.{'/'.join(match) if match else name}"
    return names


def source_label(name, names):
    """Block and device of one contribution, from its instance path. The baseband source
    of a removed core device takes that device's name."""
    if name.startswith("r" + BASEBAND):
        name = f"r.xv.xcore.{name[len('r' + BASEBAND):]}"
    parts = name.split(".")
    path = ".".join(parts[1:4]) if len(parts) > 3 and parts[1] == "xv" else None
    if path in names:
        return names[path]
    if path:
        return f"{BLOCKS.get(parts[2], parts[2])}.{parts[3]}"
    return f"bench.{name}"


def fm_noise(corner, model, core_noise=None):
    """Run the FM model's deck; returns the deviation density, the node densities, the
    transfers and the sources' densities grouped by block and device."""
    text = noise_deck(corner, model, core_noise)
    names = ["deviation", *(f"density_{node}" for node in model.sensitivities)]
    names += [f"t_{key}_{label}_{part}" for key in tones.TARGETS for label in ("frequency", "tank") for part in ("re", "im")]
    found = spice.run(corner, "fm_noise", text, names)
    log = (corner.folder / "fm_noise.log").read_text(errors="replace")
    grouped, names = {}, source_names(corner)
    for name, density in contributions(log).items():
        label = source_label(name, names)
        grouped[label] = grouped.get(label, 0.0) + density ** 2
    total = sum(grouped.values())
    if not math.isclose(total, found["deviation"] ** 2, rel_tol=0.02):
        raise TuningError(f"the sources add up to {math.sqrt(total):.4g} Hz/rtHz, the run says {found['deviation']:.4g}")
    transfers = {key: {label: _complex(found, "t", key, label) for label in ("frequency", "tank")}
                 for key in tones.TARGETS}
    return {"deviation": found["deviation"], "densities": {node: found[f"density_{node}"] for node in model.sensitivities},
            "transfers": transfers, "sources": {label: math.sqrt(value) for label, value in grouped.items()}}


def fm_terms(corner, code, vtune, state=None, core_noise=None, jobs=1):
    """The FM model and its noise at one corner. Returns the terms of each frequency node
    taken alone and of all together ("all"), the model and the noise run's results."""
    model = characterise(corner, code, vtune, state, jobs)
    result = fm_noise(corner, model, core_noise)
    terms = {}
    for node, k in model.sensitivities.items():
        density = result["densities"][node]
        terms[node] = {"k_hz_per_v": k, "step_v": model.steps[node], "density": density,
                       "dbc": phase.fm_term_dbc(k, density, OFFSET)}
    terms["all"] = {"k_hz_per_v": 1.0, "step_v": 0.0, "density": result["deviation"],
                    "dbc": phase.fm_term_dbc(1.0, result["deviation"], OFFSET)}
    return terms, model, result


def baseband_sources(corner, densities):
    """The removed devices' channel noise at the offset, as the FM deck's sources: for each
    device its tank node, its source node and the cycle mean of its white and flicker
    density into the tank node (A^2/Hz)."""
    sources = {}
    for name, nodes, _, _ in noise.noisy_devices(noise.core_elements(corner)):
        tank = [node for node in (nodes[0], nodes[2]) if node in noise.TANK]
        other = [node for node in (nodes[0], nodes[2]) if node not in noise.TANK]
        if len(tank) != 1 or len(other) != 1:
            raise TuningError(f"{name} of the core has no single tank node: {nodes}")
        entry = densities[name]
        density = float(np.mean(entry[f"white_{tank[0]}"] + entry[f"flicker_{tank[0]}"]))
        sources[name.lower()] = (tank[0], other[0], density)
    return sources


def cycle_values(state, nodes, points):
    """Each node's voltage at points evenly spaced phases of the last whole cycle of the
    steady state, from a rising zero crossing of TP - TN."""
    time = state["time"]
    edges = measure.crossings(time, state["v(tp)"] - state["v(tn)"], "rise")
    if edges.size < 2:
        raise TuningError("the steady state holds no whole cycle")
    instants = edges[-2] + (edges[-1] - edges[-2]) * np.arange(points) / points
    values = {}
    for node in nodes:
        wave = state.get(f"v({node.lower()})")
        if wave is None:
            raise TuningError(f"the steady state has no {node}")
        values[node] = np.interp(instants, time, wave)
    return values
