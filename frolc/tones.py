"""Transfers of 1 MHz tone currents into the oscillating VCO to its frequency and bias levels.

Each run drives a sine current into one node of the oscillating VCO, or into a
pair of nodes with half the current each, from the biased state. The per-cycle
frequency and the per-cycle means of the tank common mode and the bias nodes are
fitted with a tone, an offset and a slope over the last microsecond, and the same
fit of one run without a tone is taken off, so that the settling of the slow
loops does not enter the transfer. Every transfer is per total injected current.
"""

import csv
import math
import time as clock
from dataclasses import dataclass, field

import numpy as np

from frolc import measure, spice

TONE = 1e6
STOP_NS = 1700.0
FIT_START = 700e-9
FIT_STOP = 1700e-9
RUN_MINUTES = 120           # one run takes about 25 minutes on a loaded machine
REFERENCE = "reference"
SAVED = ("tp", "tn", "xv.vbn", "xv.vbp", "xv.sn", "xv.vcm", "xv.xvar.gp", "xv.xvar.gn", "xv.xvar.vt")

# INJECTIONS
# total current of each injection, split evenly over its nodes; each aims at a few
# hundred kHz to about 1 MHz of peak frequency deviation
AMPLITUDES = {"vbn": 2e-6, "vbp": 1e-6, "tank": 20e-6, "gates": 1e-6, "vt": 4e-6}
TARGETS = {
    "vbn": ("xv.vbn",),
    "vbp": ("xv.vbp",),
    "tank": ("tp", "tn"),
    "gates": ("xv.xvar.gp", "xv.xvar.gn"),
    "vt": ("xv.xvar.vt",),
}

# FITTED QUANTITIES
# per-cycle means besides the frequency, each of the mean of its nodes; an
# injection's own node is the level of the same name
LEVELS = {
    "tank": ("tp", "tn"),
    "gates": ("xv.xvar.gp", "xv.xvar.gn"),
    "vbn": ("xv.vbn",),
    "vbp": ("xv.vbp",),
    "sn": ("xv.sn",),
    "vcm": ("xv.vcm",),
    "vt": ("xv.xvar.vt",),
}
QUANTITIES = ("frequency", *LEVELS)
FIELDS = ("corner", "code", "vtune", "injection", "quantity", "real", "imag")


class ToneError(RuntimeError):
    """A tone run, fit or table that cannot give the transfers."""


@dataclass
class Tones:
    """Transfers of one corner.

    transfers maps each injection to each quantity in QUANTITIES: Hz/A for the
    frequency and V/A for the levels, as complex numbers against the phasor of
    the injected current. carrier is the reference run's frequency over the fit
    window and minutes the wall time of each run, keyed by run name.
    """

    corner: str
    code: int
    vtune: float
    transfers: dict
    carrier: float = math.nan
    minutes: dict = field(default_factory=dict)


# DECKS

def sources(injection, amplitude=None):
    """Current sources of one injection, each into its node; amplitude is the total."""
    if injection not in TARGETS:
        raise ToneError(f"unknown injection {injection!r}")
    nodes = TARGETS[injection]
    total = AMPLITUDES[injection] if amplitude is None else amplitude
    share = total / len(nodes)
    return [f"i{injection}{index} 0 {node} sin(0 {share:.6g} {TONE:.6g})" for index, node in enumerate(nodes)]


def netlist(code, vtune, injection=None):
    """The biased VCO fixture, with the sources of injection when one is given."""
    lines = [] if injection is None else sources(injection)
    return spice.vco_fixture(code, vtune, en_delay_ns=None, imbalance=0.1) + "\n".join(lines) + "\n"


def run_name(injection):
    return f"tone_{injection or REFERENCE}"


# FIT

def levels(node):
    """Waveform of each level in LEVELS from the saved node voltages."""
    return {name: sum(node[member] for member in members) / len(members) for name, members in LEVELS.items()}


def phasors(time, node, start=FIT_START, stop=FIT_STOP):
    """Phasor at TONE of the per-cycle frequency and of each level's per-cycle mean.

    Cycles are those of TP - TN inside the window.
    """
    reference = node["tp"] - node["tn"]
    centres, frequencies, _ = measure.cycle_series(time, reference, None, start, stop)
    found = {"frequency": measure.tone_phasor(centres, frequencies, TONE, start, stop)}
    for name, wave in levels(node).items():
        _, _, means = measure.cycle_series(time, reference, wave, start, stop)
        found[name] = measure.tone_phasor(centres, means, TONE, start, stop)
    return found


def current_phasor(amplitude):
    """Phasor of the current amplitude * sin(w t), with value = Re(P exp(j w t))."""
    return -1j * amplitude


def transfers(tone, reference, amplitude):
    """Each quantity's phasor in the tone run less that of the reference run, per phasor of the current."""
    if not (math.isfinite(amplitude) and amplitude != 0):
        raise ToneError("the injected amplitude must be finite and not zero")
    missing = [name for name in QUANTITIES if name not in tone or name not in reference]
    if missing:
        raise ToneError(f"no phasor of {', '.join(missing)}")
    current = current_phasor(amplitude)
    return {name: (tone[name] - reference[name]) / current for name in QUANTITIES}


# RUNS

def simulate(corner, code, vtune, injection=None, stop_ns=STOP_NS, name=None):
    """One run from the biased state; returns time and the voltage of each saved node."""
    name = name or run_name(injection)
    title = f"frolc tone {injection or REFERENCE}"
    return spice.record(corner, name, title, netlist(code, vtune, injection), SAVED, stop_ns, minutes=RUN_MINUTES)


def _batch(corner, code, vtune, injections, jobs):
    """The reference and every tone run over jobs ngspice processes; phasors and minutes of each."""
    def one(injection):
        started = clock.monotonic()
        time, node = simulate(corner, code, vtune, injection)
        minutes = (clock.monotonic() - started) / 60
        found = phasors(time, node)
        carrier = measure.frequency(time, node["tp"] - node["tn"], FIT_START, FIT_STOP)
        return found, carrier, minutes

    return spice.parallel(one, (None, *injections), jobs)


def measure_tones(corner, code, vtune, jobs=1, injections=tuple(TARGETS)):
    """Transfers of every injection at one corner."""
    results = _batch(corner, code, vtune, injections, jobs)
    reference, carrier, _ = results[None]
    found = {injection: transfers(results[injection][0], reference, AMPLITUDES[injection])
             for injection in injections}
    minutes = {run_name(injection): result[2] for injection, result in results.items()}
    return Tones(corner.name, code, vtune, found, carrier, minutes)


# TABLE

def write_table(path, tones):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(FIELDS)
        for injection, quantities in tones.transfers.items():
            for quantity, value in quantities.items():
                writer.writerow([tones.corner, tones.code, f"{tones.vtune:.6f}", injection, quantity,
                                 f"{value.real:.9g}", f"{value.imag:.9g}"])


def read_table(path):
    """Transfers written by write_table; every injection and quantity must be there once."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except OSError as error:
        raise ToneError(f"cannot read {path}: {error}") from None
    if not rows or tuple(rows[0]) != FIELDS:
        raise ToneError(f"{path} does not start with the header {','.join(FIELDS)}")
    found, settings = {}, set()
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(FIELDS):
            raise ToneError(f"{path}:{number}: {len(row)} fields, expected {len(FIELDS)}")
        corner, code, vtune, injection, quantity, real, imag = row
        try:
            code, vtune, value = int(code), float(vtune), complex(float(real), float(imag))
        except ValueError:
            raise ToneError(f"{path}:{number}: cannot read {','.join(row)}") from None
        if not (math.isfinite(vtune) and np.isfinite(value)):
            raise ToneError(f"{path}:{number}: value is not finite")
        if injection not in TARGETS or quantity not in QUANTITIES:
            raise ToneError(f"{path}:{number}: unknown injection or quantity {injection}, {quantity}")
        if quantity in found.setdefault(injection, {}):
            raise ToneError(f"{path}:{number}: {injection}, {quantity} given twice")
        found[injection][quantity] = value
        settings.add((corner, code, vtune))
    if len(settings) != 1:
        raise ToneError(f"{path} holds {len(settings)} corners or settings, expected one")
    missing = [f"{injection} {quantity}" for injection in TARGETS for quantity in QUANTITIES
               if quantity not in found.get(injection, {})]
    if missing:
        raise ToneError(f"{path} has no {', '.join(missing[:3])}" + (" and more" if len(missing) > 3 else ""))
    corner, code, vtune = settings.pop()
    return Tones(corner, code, vtune, found)


# CHECK AGAINST THE FM MODEL

def compare(tones, model):
    """Level difference in dB of the model's transfers against the tones', for each
    injection and quantity in model, and the largest of them by magnitude with its key.

    model maps each injection to its "frequency" and "tank" transfers, as the FM
    model gives them; a positive difference means the model reads high.
    """
    differences = {}
    for injection, quantities in model.items():
        for quantity, value in quantities.items():
            try:
                measured = tones.transfers[injection][quantity]
            except KeyError:
                raise ToneError(f"the tones have no {injection} {quantity}") from None
            if not (abs(measured) > 0 and abs(value) > 0 and np.isfinite(value)):
                raise ToneError(f"{injection} {quantity}: a transfer of zero or not finite")
            differences[(injection, quantity)] = 20 * math.log10(abs(value) / abs(measured))
    if not differences:
        raise ToneError("the model gave no transfers to compare")
    worst = max(differences, key=lambda key: abs(differences[key]))
    return differences, worst
