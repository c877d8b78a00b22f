"""Device noise of the core at points across the oscillation cycle.

At each point every terminal of a noisy device is held by a source at its value
in the oscillating circuit, so the device noise follows the large swing. The gate
is held through an inductor that is open at the noise frequencies and keeps its
own network (coupling capacitor, bias resistor, wiring), whose noise reaches the
tank through the device and through the coupling capacitor. The current in each
source that holds a tank node is the noise that the device drives into the tank.
"""

import math
import re

import numpy as np

from frolc import spice

CELL = "frolc_core"
TANK = ("tp", "tn")
# frolc_vco's xcore line: the core's ports as the oscillator bench names them
PORTS = {"tp": "tp", "tn": "tn", "vbn": "xv.vbn", "vbp": "xv.vbp", "sn": "xv.sn", "vdd": "vdd", "vss": "0"}
CHOKE = "1"


class NoiseError(RuntimeError):
    """A netlist or noise run that cannot give the densities."""


def core_elements(corner):
    """The elements of the core as the run's netlist has them: (name, nodes, model, rest)."""
    text = corner.netlist.read_text(errors="replace")
    match = re.search(rf"^\.subckt\s+{CELL}\s.*?^\.ends", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise NoiseError(f"{CELL} is not in {corner.netlist}")
    elements = []
    for line in match.group(0).splitlines()[1:-1]:
        fields = line.split()
        if not fields or fields[0].startswith("*") or fields[0].startswith("+"):
            continue
        kind = fields[0][0].lower()
        if kind == "x":
            model = next((i for i, f in enumerate(fields) if f.lower().startswith("sky130_fd_pr__")), None)
            if model is None:
                raise NoiseError(f"unknown element in {CELL}: {line}")
            elements.append((fields[0], fields[1:model], fields[model], fields[model + 1:]))
        elif kind in "cr":
            elements.append((fields[0], fields[1:3], None, fields[3:]))
        else:
            raise NoiseError(f"unknown element in {CELL}: {line}")
    return elements


def noisy_devices(elements):
    """Transistors of the core that conduct: every MOSFET whose terminals are not all one node."""
    devices = [e for e in elements if e[2] and "fet" in e[2].lower() and len(set(e[1][:3])) > 1]
    if not devices:
        raise NoiseError(f"{CELL} has no transistor")
    return devices


def probe(node):
    """The oscillator bench's name of a node of the core."""
    return PORTS.get(node, f"xv.xcore.{node}")


def probes(corner):
    """Every node that the held decks need, as the oscillator bench names them."""
    elements = core_elements(corner)
    names = set()
    for device in noisy_devices(elements):
        gate = device[1][1]
        names.update(device[1])
        for element in network(elements, device, gate):
            names.update(element[1])
    return sorted(probe(node) for node in names if probe(node) != "0")


def network(elements, device, gate):
    return [e for e in elements if e is not device and gate in e[1] and not (e[2] and "fet" in e[2].lower())]


def _copy(tag, elements, device, values):
    """One held copy of device at one point; returns its lines and the tank sources."""
    gate = device[1][1]
    lines, tank, held = [], {}, {}

    def node(name):
        if name == gate:
            return f"g_{tag}"
        if name not in held:
            held[name] = f"n_{tag}_{name}"
            level = 0.0 if probe(name) == "0" else values[probe(name)]
            lines.append(f"vh_{tag}_{name} {held[name]} 0 dc {level:.6f}")
            if name in TANK:
                tank[name] = f"vh_{tag}_{name}"
        return held[name]

    for name, nodes, model, rest in [device, *network(elements, device, gate)]:
        renamed = " ".join(node(n) for n in nodes)
        lines.append(" ".join(filter(None, [f"{name}_{tag}", renamed, model or "", *rest])))
    level = values[probe(gate)]
    lines.append(f"vg_{tag} gh_{tag} 0 dc {level:.6f}")
    lines.append(f"lg_{tag} gh_{tag} g_{tag} {CHOKE}")
    return lines, tank


def densities(corner, values, white_frequency, offset, name="cycle_noise"):
    """Noise current into each tank node from each core device at each point of the cycle.

    values maps every probe node to its values at the points. Returns, for each
    device, a dict of arrays: white and flicker densities (A^2/Hz, one-sided) into
    TP and TN, and the real part of their cross density. White is read at
    white_frequency (the carrier, where flicker has gone), flicker as the excess
    over white at offset.
    """
    elements = core_elements(corner)
    devices = noisy_devices(elements)
    points = {len(v) for v in values.values()}
    if len(points) != 1:
        raise NoiseError("the probe nodes have different numbers of points")
    count = points.pop()
    lines, outputs = [], []
    for index, device in enumerate(devices):
        for point in range(count):
            tag = f"d{index}p{point}"
            copy, tank = _copy(tag, elements, device, {k: v[point] for k, v in values.items()})
            lines += copy
            for pin in TANK:
                if pin in tank:
                    lines.append(f"h_{tag}_{pin} o_{tag}_{pin} 0 {tank[pin]} 1")
                else:
                    lines.append(f"r_{tag}_{pin} o_{tag}_{pin} 0 1")
            lines.append(f"e_{tag}_sum o_{tag}_sum 0 vol='v(o_{tag}_tp)+v(o_{tag}_tn)'")
            outputs += [f"o_{tag}_{pin}" for pin in (*TANK, "sum")]
    analyses = []
    for output in outputs:
        for label, frequency in (("w", white_frequency), ("f", offset)):
            analyses.append(f"""noise v({output}) vin lin 1 {frequency:.6g} {frequency:.6g}
setplot noise1
let d = onoise_spectrum
echo "fig {label}_{output} = $&d"
destroy noise1""")
    body = "\n".join(lines) + """
vin in 0 dc 0 ac 1
rin in 0 1k
.control
set num_threads=1
op
""" + "\n".join(analyses) + "\n.endc\n"
    found = spice.run(corner, name, spice.deck(f"frolc {name}", corner, body, levels=()),
                      [f"{label}_{output}" for output in outputs for label in "wf"])
    return dict(zip((device[0] for device in devices), tank_densities(found, len(devices), count)))


def tank_densities(figures, device_count, point_count):
    """The arrays of densities for each device, from the figures that the noise run echoed.

    figures maps each echoed name, such as w_o_d0p3_sum (w at the white frequency,
    f at the offset), to that output's density in V/rtHz across 1 ohm. Returns one
    dict for each device in order, with the arrays that densities gives.
    """
    if device_count < 1 or point_count < 1:
        raise NoiseError("no device or no point to read")
    result = []
    for index in range(device_count):
        arrays = {}
        for label in "wf":
            for pin in (*TANK, "sum"):
                keys = [f"{label}_o_d{index}p{point}_{pin}" for point in range(point_count)]
                missing = [key for key in keys if key not in figures]
                if missing:
                    raise NoiseError(f"the noise run gave no {', '.join(missing)}")
                values = np.array([figures[key] for key in keys], dtype=float)
                if not np.all(np.isfinite(values)):
                    bad = [key for key, value in zip(keys, values) if not np.isfinite(value)]
                    raise NoiseError(f"the noise run gave a non-finite {', '.join(bad)}")
                arrays[f"{label}_{pin}"] = values ** 2

        entry = {"white_" + pin: arrays[f"w_{pin}"] for pin in TANK}
        entry["white_cross"] = (arrays["w_sum"] - arrays["w_tp"] - arrays["w_tn"]) / 2
        for pin in TANK:
            entry["flicker_" + pin] = np.maximum(arrays[f"f_{pin}"] - arrays[f"w_{pin}"], 0.0)
        flicker_sum = np.maximum(arrays["f_sum"] - arrays["w_sum"], 0.0)
        entry["flicker_cross"] = (flicker_sum - entry["flicker_tp"] - entry["flicker_tn"]) / 2
        result.append(entry)
    return result
