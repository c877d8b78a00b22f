"""Impulse sensitivity function of the tank nodes, by charge injection into the loaded VCO."""

import math
import re
import resource
from dataclasses import dataclass

import numpy as np

from frolc import model, spice
from frolc import measure as waveform

# no point of gamma moved by more than 0.003 from 2 ps to 5 ps (tt, four points)
STEP = 5e-12
# The biased start rings in the common-mode and current loops until about 200 ns at ss_hot.
STATE_NS = 250.0
KEPT = 10e-9                # end of the steady-state run written out
RESTART_AHEAD = 5e-9        # the state is taken this long before the end of its run
LEAD = 1.5e-9               # cycles before the first pulse, for the restart check
PULSE = 1 / 64              # base of each triangular pulse, share of the period
CHARGE = 0.01               # share of q_max
SETTLE = 15e-9
CYCLES = 5                  # read window
SMALL = 1e-3                # charge of the small run, share of CHARGE
LINEARITY = 0.05            # allowed error of the double-charge ratio against 2
RESTART_PHASE = 2e-3        # rad
RESTART_SWING = 2e-3
STATE_DRIFT = 2e-3          # swing change over the kept span


class IsfError(RuntimeError):
    """An ISF whose restart, zero-charge or linearity check failed."""


@dataclass
class Isf:
    """ISF of the tank nodes at one corner.

    h maps each node to the phase shift per unit charge (rad/C) of a short pulse
    of charge into that node, centred on each of phases (rad). Phase 0 is a
    rising zero crossing of TP - TN in the steady state, and a positive shift is
    a phase advance. gamma is h * q_max, with q_max = c_tank * swing, where
    c_tank = 1 / ((2 pi / period)^2 L1) is the capacitance across the coil and
    swing the peak of TP - TN. probes maps each probe node to its voltage at the
    same instants in the reference run. linearity maps "node_point" to the shift
    of a double charge over the shift of the single one.
    """

    phases: np.ndarray
    h: dict
    gamma: dict
    probes: dict
    period: float
    swing: float
    c_tank: float
    q_max: float
    charge: float
    settle: float
    linearity: dict
    zero_shift: float
    small_error: float
    restart_jump: float
    restart_step: float
    runs: int
    cpu_seconds: float


# RAW FILES AND DECKS

def read_raw(path):
    """Vectors of an ngspice binary raw file of real data, keyed by their names in lower case."""
    try:
        data = path.read_bytes()
    except OSError as error:
        raise spice.SimulationError(f"cannot read {path}: {error}") from None
    cut = data.find(b"Binary:\n")
    if cut < 0:
        raise spice.SimulationError(f"{path} is not a binary raw file")
    head = data[:cut].decode(errors="replace")
    names = re.findall(r"^\t\d+\t(\S+)\t", head.partition("\nVariables:\n")[2], re.MULTILINE)
    declared = re.search(r"No\. Variables:\s*(\d+)", head)
    points = re.search(r"No\. Points:\s*(\d+)", head)
    if "Flags: real" not in head or not names or not (declared and points) or int(declared.group(1)) != len(names):
        raise spice.SimulationError(f"{path} is not a raw file of real vectors")
    count = int(points.group(1)) * len(names)
    if len(data) < cut + 8 + 8 * count:
        raise spice.SimulationError(f"{path} is cut short")
    values = np.frombuffer(data, dtype=np.float64, count=count, offset=cut + 8).reshape(-1, len(names))
    return {name.lower(): values[:, index] for index, name in enumerate(names)}


def restart_state(vectors, index):
    """.ic lines for every node and alter lines for every inductor, at one saved point.

    Nodes that a device adds inside itself (the BSIM4 body nodes, named with #)
    take no .ic and start at 0 V. The restart check covers what that costs.
    """
    ics, alters = [], []
    for name, values in vectors.items():
        match = re.fullmatch(r"([vi])\((.+)\)", name)
        if not match:
            continue
        kind, target = match.groups()
        if kind == "v" and "#" not in target:
            ics.append(f".ic v({target})={values[index]:.12g}")
        elif kind == "i" and target.split(".")[0].startswith("l"):
            alters.append(f"alter @{target}[ic] = {values[index]:.12g}")
    if not ics or not alters:
        raise spice.SimulationError("the saved state holds no node voltage or no inductor current")
    return "\n".join(ics), "\n".join(alters)


def pulse_train(name, node, centres, half_width, slot=None, charge=0.0):
    """Current source into node with a triangular pulse on every centre.

    Only the pulse at slot carries charge, but every run lists the same time
    points, so that every run has the same breakpoints.
    """
    peak = charge / half_width
    points = ["0 0"]
    for index, centre in enumerate(centres):
        value = peak if index == slot else 0.0
        points += [f"{centre - half_width:.12e} 0", f"{centre:.12e} {value:.12e}", f"{centre + half_width:.12e} 0"]
    return f"{name} 0 {node} pwl({' '.join(points)})"


def restart_deck(corner, fixture, state, source, saved, stop, name, step=STEP):
    ics, alters = state
    vectors = " ".join(f"v({node})" for node in saved)
    # tmax sets the grid, and trtol keeps the truncation estimate from cutting a
    # step near a pulse, which would move the grid of that run alone
    body = f"""{fixture}
{source}
.option trtol=1000
{ics}
.control
set num_threads=1
{alters}
save {vectors}
tran {step:.4g} {stop:.6g} 0 {step:.4g} uic
write {name}.raw {vectors}
echo "fig done = 1"
.endc
"""
    return spice.deck(f"frolc {name}", corner, body)


def check_linearity(ratios, tolerance=LINEARITY):
    """Raise IsfError when a double-charge shift ratio is off 2 by more than tolerance."""
    off = {key: ratio for key, ratio in ratios.items() if not abs(ratio / 2 - 1) <= tolerance}
    if off:
        raise IsfError("double charge does not double the shift: "
                       + ", ".join(f"{key} {ratio:.3f}" for key, ratio in off.items()))


def batch(corner, decks, jobs):
    """Run decks, a dict of name to text, over jobs ngspice processes; returns the vectors of each."""
    def one(name):
        spice.run(corner, name, decks[name], ["done"])
        return read_raw(corner.folder / f"{name}.raw")

    return spice.parallel(one, decks, jobs)


def _children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def _differential(vectors):
    return vectors["time"], vectors["v(tp)"] - vectors["v(tn)"]


# MEASUREMENT

def steady_state(corner, code, vtune, name="isf_state"):
    """The loaded VCO run into steady oscillation; every vector of the last KEPT of the run."""
    body = spice.vco_fixture(code, vtune, en_delay_ns=None, imbalance=0.1) + f"""
.control
set num_threads=1
save all
tran {STEP:.4g} {STATE_NS:.0f}n {STATE_NS - KEPT * 1e9:.0f}n {STEP:.4g}
write {name}.raw
echo "fig done = 1"
.endc
"""
    spice.run(corner, name, spice.deck(f"frolc {name}", corner, body), ["done"])
    return read_raw(corner.folder / f"{name}.raw")


def measure(corner, code, vtune, nodes=("tp", "tn"), points=32, probes=(), jobs=1, settle=SETTLE, state=None):
    """ISF of nodes at points phases of the cycle, every run restarted from one steady state of the loaded VCO.

    state is that steady state as steady_state returns it, run here when not given.

    Returns an Isf. Raises spice.SimulationError when a run fails or leaves the
    reference's time grid, and IsfError when a check fails.
    """
    if points < 4 or points * PULSE > 0.5:
        raise ValueError(f"{points} points leave no gap between pulses of {PULSE:.4f} of a period")
    started = _children_cpu()
    fixture = spice.vco_fixture(code, vtune, en_delay_ns=None, imbalance=0.1)

    # STEADY STATE
    saved = state if state is not None else steady_state(corner, code, vtune)
    time, differential = _differential(saved)
    period = 1.0 / waveform.frequency(time, differential)
    swing = waveform.swing(time, differential)
    middle = time[0] + KEPT / 2
    drift = waveform.swing(time, differential, start=middle) / waveform.swing(time, differential, stop=middle) - 1
    if abs(drift) > STATE_DRIFT:
        raise IsfError(f"the swing still moves by {drift:.2%} over the last {KEPT * 1e9:.0f} ns")
    c_tank = 1.0 / ((2 * math.pi / period) ** 2 * model.coil()[0])
    q_max = c_tank * swing
    charge = CHARGE * q_max

    # PULSE GRID
    index = int(np.argmin(np.abs(time - (time[-1] - RESTART_AHEAD))))
    restart = time[index]
    state = restart_state(saved, index)
    origin = waveform.crossings(time, differential, "rise", start=restart + LEAD)[0] - restart
    phases = 2 * math.pi * np.arange(points) / points
    centres = origin + phases / (2 * math.pi) * period
    half_width = PULSE * period / 2
    stop = origin + settle + (CYCLES + 1) * period
    restarted = "\n".join(line for line in fixture.splitlines() if not line.startswith(".ic"))

    def deck(name, node="tp", slot=None, amount=0.0, kept=("tp", "tn")):
        source = pulse_train("iinj", node, centres, half_width, slot, amount)
        return restart_deck(corner, restarted, state, source, kept, stop, name)

    # INJECTION RUNS
    decks = {"isf_reference": deck("isf_reference", kept=("tp", "tn", *probes))}
    for node in nodes:
        for slot in range(points):
            decks[f"isf_{node}_{slot:02d}"] = deck(f"isf_{node}_{slot:02d}", node, slot, charge)
    decks["isf_zero"] = deck("isf_zero", nodes[0], 0, 0.0)
    decks["isf_small"] = deck("isf_small", nodes[0], 0, SMALL * charge)
    results = batch(corner, decks, jobs)
    reference = results["isf_reference"]
    reference_time, reference_differential = _differential(reference)

    def shift(vectors, delay):
        run_time, run_differential = _differential(vectors)
        if not np.array_equal(run_time, reference_time):
            raise spice.SimulationError("a run left the reference's time grid")
        start = origin + delay
        return waveform.phase_shift(reference_time, reference_differential, run_time, run_differential,
                                    start, start + CYCLES * period)

    # RESTART CHECK
    # Only the cycles before the first pulse are compared. The pulse breakpoints
    # change the integration error of the cycle they fall in, in every run alike.
    state_time = time[index:] - restart
    state_differential = differential[index:]
    window = (0.2e-9, origin - half_width)
    jump = waveform.phase_shift(state_time, state_differential, reference_time, reference_differential, *window,
                                min_cycles=2)
    step = (waveform.swing(reference_time, reference_differential, *window, min_cycles=2)
            / waveform.swing(state_time, state_differential, *window, min_cycles=2) - 1)
    if abs(jump) > RESTART_PHASE or abs(step) > RESTART_SWING:
        raise IsfError(f"the restart moved the phase by {jump:.2e} rad and the swing by {step:.2%}")

    # READ
    h = {}
    for node in nodes:
        shifts = [shift(results[f"isf_{node}_{slot:02d}"], settle) for slot in range(points)]
        h[node] = np.array(shifts) / charge
    largest = max(float(np.max(np.abs(values))) for values in h.values()) * charge
    zero_shift = shift(results["isf_zero"], settle)
    if abs(zero_shift) > 1e-3 * largest:
        raise IsfError(f"the zero-charge run shifted the phase by {zero_shift:.3g} rad")
    small_error = shift(results["isf_small"], settle) - SMALL * h[nodes[0]][0] * charge

    # LINEARITY
    # the largest |h| of each node, and its largest at least a quarter cycle away
    chosen = []
    for node in nodes:
        first = int(np.argmax(np.abs(h[node])))
        distance = np.abs((np.arange(points) - first + points // 2) % points - points // 2)
        second = int(np.argmax(np.where(distance >= points // 4, np.abs(h[node]), -1.0)))
        chosen += [(node, first), (node, second)]
    names = {f"{node}_{slot:02d}": (node, slot) for node, slot in chosen}
    doubled = batch(corner, {f"isf_{key}_double": deck(f"isf_{key}_double", node, slot, 2 * charge)
                              for key, (node, slot) in names.items()}, jobs)
    ratios = {}
    for key, (node, slot) in names.items():
        ratios[key] = float(shift(doubled[f"isf_{key}_double"], settle) / (h[node][slot] * charge))
        print(f"isf linearity: {node} at point {slot}, double charge gives {ratios[key]:.4f} times the shift")
    check_linearity(ratios)

    sampled = {probe: np.interp(centres, reference_time, reference[f"v({probe.lower()})"]) for probe in probes}
    return Isf(phases=phases, h=h, gamma={node: values * q_max for node, values in h.items()}, probes=sampled,
               period=period, swing=swing, c_tank=c_tank, q_max=q_max, charge=charge, settle=settle,
               linearity=ratios, zero_shift=zero_shift, small_error=small_error, restart_jump=jump,
               restart_step=step, runs=1 + len(decks) + len(names), cpu_seconds=_children_cpu() - started)
