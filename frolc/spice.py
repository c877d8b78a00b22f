"""Deck assembly and batch ngspice runs for the command benches."""

import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from frolc import measure

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^fig (\w+) = (\S+)\s*$")


class SimulationError(RuntimeError):
    """An ngspice run that failed or left a figure out."""


class Corner:
    """The corner that signoff set in the environment."""

    def __init__(self):
        try:
            self.name = os.environ["SIGNOFF_CORNER"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.folder = Path(os.environ["SIGNOFF_DIR"])
        except KeyError as missing:
            raise SimulationError(f"{missing} is not set; run the bench through signoff") from None
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationError(f"{path} is missing")


def inner_node(corner, cell, path):
    """Name of a node inside a nested instance of cell, as the netlist has it.

    An extracted leaf is flat, with x1/n written as x1_n, while its schematic
    keeps the hierarchy, so a probe of xu0.a becomes xu0_a once the leaf is drawn.
    """
    text = corner.netlist.read_text(errors="replace")
    start = text.lower().find(f".subckt {cell} ")
    if start < 0:
        raise SimulationError(f"{cell} is not in {corner.netlist}")
    body = text[start:text.lower().find(".ends", start)]
    flat = path.replace(".", "_")
    return flat if re.search(rf"\s{re.escape(flat)}(\s|$)", body) else path


def deck(title, corner, body, levels=("frolc_vco",)):
    lines = [title, f".include {corner.header}", f".include {corner.netlist}"]
    lines += [f".include {ROOT / 'spice' / (level + '.spice')}" for level in levels]
    return "\n".join(lines) + "\n" + body.strip() + "\n.end\n"


def run(corner, name, text, figures=(), minutes=20):
    """Run one deck in the corner's folder and return the figures it echoed."""
    path = corner.folder / f"{name}.sp"
    log = corner.folder / f"{name}.log"
    path.write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", "-o", str(log), str(path)], cwd=corner.folder,
                              capture_output=True, text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name} ran out of time") from None
    output = log.read_text(errors="replace") if log.exists() else ""
    if done.returncode != 0:
        raise SimulationError(f"{name}: ngspice exit {done.returncode}; see {log}")
    for line in output.splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE) and "no error" not in line.lower():
            raise SimulationError(f"{name}: {line.strip()}; see {log}")
    found = {}
    for line in output.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    missing = [key for key in figures if key not in found]
    if missing:
        raise SimulationError(f"{name}: no value for {', '.join(missing)}; see {log}")
    return found


def record(corner, name, title, netlist, nodes, stop_ns, step="4p", currents=(), levels=("frolc_vco",), minutes=20,
           ceiling=None):
    """Transient of netlist, saving the voltages of nodes and the currents of sources;
    returns time and a column each, keyed by node or source name. The time step is
    at most step, or ceiling when given; the record is on a grid of step."""
    vectors = " ".join([f"v({node})" for node in nodes] + [f"i({source})" for source in currents])
    body = netlist + f"""
.control
set num_threads=1
save {vectors}
tran {step} {stop_ns:.0f}n{f" 0 {ceiling}" if ceiling else ""}
linearize {vectors}
wrdata {name}.txt {vectors}
echo "fig done = 1"
.endc
"""
    run(corner, name, deck(title, corner, body, levels), ["done"], minutes)
    return measure.read_columns(corner.folder / f"{name}.txt", [*nodes, *currents])


def vco_fixture(code, vtune, en_delay_ns=5.0, imbalance=1e-3, enable=None):
    """Supply, pins and the loaded VCO, with its tank started apart by imbalance.

    With en_delay_ns None, EN is high from the start, so the run begins at the
    biased operating point and only the oscillation has to build up. vtune is a
    level in volts or an ngspice source specification, and enable, when given,
    is the source specification of EN.
    """
    bits = [(code >> bit) & 1 for bit in range(3)]
    tune = vtune if isinstance(vtune, str) else f"dc {vtune}"
    if enable is None:
        enable = "dc {vdd}" if en_delay_ns is None else f"pulse(0 {{vdd}} {en_delay_ns}n 0.5n 0.5n 1 2)"
    return f"""
vsup vdds 0 {{vdd}}
rsup vdds vdd 0.5
ven ens 0 {enable}
ren ens en 50
vtune vts 0 {tune}
rtune vts vtune 1k
vb0 b0s 0 {{{bits[0]}*vdd}}
rb0 b0s b0 1k
vb1 b1s 0 {{{bits[1]}*vdd}}
rb1 b1s b1 1k
vb2 b2s 0 {{{bits[2]}*vdd}}
rb2 b2s b2 1k
vref vrs 0 0.2125
rref vrs vrefamp 1k
xv tp tn vtune b0 b1 b2 en vrefamp lop lon vpk vrep vdd 0 frolc_vco
clop lop 0 20f
clon lon 0 20f
.ic v(tp)={{vdd/2+{imbalance / 2}}} v(tn)={{vdd/2-{imbalance / 2}}}
"""


def parallel(work, keys, jobs):
    """work(key) for every key over jobs threads, each running its own ngspice; returns
    the results by key. The first failure cancels the runs that have not started."""
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = {key: pool.submit(work, key) for key in keys}
        try:
            return {key: future.result() for key, future in futures.items()}
        except BaseException:
            for future in futures.values():
                future.cancel()
            raise
