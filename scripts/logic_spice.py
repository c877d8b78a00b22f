#!/usr/bin/env python3
import argparse
import os
import re
import sys
from collections import Counter
from pathlib import Path

SUBCKT = "frolc_logic"
PORTS = (["tclk", "trst_n", "tshort", "div16", "amp_low", "done", "amplow"]
         + [f"count{bit}" for bit in range(13)]
         + ["vdd", "vss"])
SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
CONSTANTS = {"0": "vss", "1": "vdd"}
LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

INSTANCE = re.compile(r"^\s*(sky130_fd_sc_hd__\w+)\s+(\S+)\s*\((.*?)\);", re.S | re.M)
PIN = re.compile(r"\.(\w+)\(\s*([^()]*?)\s*\)")
ASSIGN = re.compile(r"^\s*assign\s+(.+?)\s*=\s*(.+?)\s*;", re.M)
CONSTANT = re.compile(r"^1'[bh]([01])$")


class NetlistError(Exception):
    pass


# KIT LIBRARY
def read_library(path):
    """Return {cell: (pins, lines)} for every .subckt of the kit's SPICE file."""
    cells = {}
    lines = path.read_text().splitlines()
    index = 0
    while index < len(lines):
        line = lines[index]
        if line.lower().startswith(".subckt"):
            block = [line]
            header = line.split()
            while index + 1 < len(lines) and lines[index + 1].startswith("+"):
                index += 1
                block.append(lines[index])
                header += lines[index][1:].split()
            while not lines[index].lower().startswith(".ends"):
                index += 1
                block.append(lines[index])
            pins = [word for word in header[2:] if "=" not in word]
            cells[header[1]] = (pins, block)
        index += 1
    return cells


# GATE-LEVEL VERILOG
def strip_escape(name):
    name = name.strip()
    return name[1:].strip() if name.startswith("\\") else name


def read_netlist(path):
    """Return the cell instances and the assigns of a flat Yosys netlist."""
    text = re.sub(r"/\*.*?\*/", "", path.read_text(), flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    modules = re.findall(r"^\s*module\s+(\w+)", text, re.M)
    if modules != ["frolc_counter"]:
        raise NetlistError(f"expected the flat module frolc_counter, found {modules}")

    instances = []
    for cell, name, body in INSTANCE.findall(text):
        pins = {pin: strip_escape(net) for pin, net in PIN.findall(body)}
        instances.append((cell, strip_escape(name), pins))
    assigns = [(strip_escape(left), strip_escape(right)) for left, right in ASSIGN.findall(text)]

    leftover = INSTANCE.sub("", ASSIGN.sub("", text))
    if re.search(r"^\s*(?!input|output|wire|module|endmodule)\w+\s+\S+\s*\(", leftover, re.M):
        raise NetlistError("the netlist holds an instance that is not a sky130_fd_sc_hd cell")
    if not instances:
        raise NetlistError("the netlist holds no cells")
    return instances, assigns


# NET NAMES
def spice_net(net):
    """count[3] becomes count3, other bit selects net_3, constants a rail."""
    constant = CONSTANT.match(net)
    if constant:
        return CONSTANTS[constant.group(1)]
    if "'" in net:
        raise NetlistError(f"unknown constant {net}")
    bus = re.fullmatch(r"(\w+)\[(\d+)\]", net)
    if bus:
        base, bit = bus.groups()
        return f"{base}{bit}" if base == "count" else f"{base}_{bit}"
    if not re.fullmatch(r"[\w$.]+", net):
        raise NetlistError(f"net name {net!r} has no SPICE form")
    return net


def merge_assigns(assigns):
    """Map each net that an assign aliases onto the net that drives it."""
    alias = {}

    def root(net):
        while net in alias:
            net = alias[net]
        return net

    for left, right in assigns:
        left, right = root(spice_net(left)), root(spice_net(right))
        if left == right:
            continue
        if left in PORTS and right in PORTS:
            raise NetlistError(f"ports {left} and {right} share a net; buffer one in synthesis")
        if left in PORTS:
            left, right = right, left
        alias[left] = right
    return root


# SPICE
def build(netlist_path, library_path):
    library = read_library(library_path)
    instances, assigns = read_netlist(netlist_path)
    root = merge_assigns(assigns)

    used = Counter(cell for cell, _, _ in instances)
    missing = sorted(set(used) - set(library))
    if missing:
        raise NetlistError(f"cells not in the kit's SPICE library: {', '.join(missing)}")

    lines = []
    connected = set()
    for cell, name, pins in instances:
        order = library[cell][0]
        unknown = set(pins) - set(order)
        if unknown:
            raise NetlistError(f"{name}: {cell} has no pin {', '.join(sorted(unknown))}")
        nodes = []
        for pin in order:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif pin in pins and pins[pin]:
                node = root(spice_net(pins[pin]))
                nodes.append(node)
                connected.add(node)
            else:
                nodes.append(f"open_{spice_net(name)}_{pin.lower()}")
        instance = "X" + re.sub(r"\W", "", name)
        lines.append(f"{instance} {' '.join(nodes)} {cell}")

    floating = [port for port in PORTS if port not in ("vdd", "vss") and port not in connected]
    if floating:
        raise NetlistError(f"ports with no cell on them: {', '.join(floating)}")

    mosfets = sum(count * sum(1 for line in library[cell][1]
                              if re.match(r"X\S*\s", line) and "fet" in line)
                  for cell, count in used.items())

    text = [f"* Generated by scripts/logic_spice.py from {netlist_path}, do not edit.",
            f"* {len(instances)} sky130_fd_sc_hd cells, {mosfets} MOSFETs.",
            "",
            f".subckt {SUBCKT} {' '.join(PORTS)}",
            *lines,
            f".ends {SUBCKT}",
            ""]
    for cell in sorted(used):
        text += library[cell][1] + [""]
    return "\n".join(text), len(instances), mosfets, used


def main():
    parser = argparse.ArgumentParser(
        description="Write the synthesised counter as a subcircuit of sky130_fd_sc_hd cells.")
    parser.add_argument("--netlist", default="build/logic/frolc_counter.v")
    parser.add_argument("--output", default="build/logic/frolc_logic.spice")
    parser.add_argument("--library", default=None,
                        help="kit SPICE file, default $PDK_ROOT/" + LIBRARY)
    arguments = parser.parse_args()

    library = arguments.library
    if library is None:
        if "PDK_ROOT" not in os.environ:
            sys.exit("logic_spice: PDK_ROOT is not set")
        library = Path(os.environ["PDK_ROOT"]) / LIBRARY

    try:
        text, cells, mosfets, used = build(Path(arguments.netlist), Path(library))
    except (OSError, NetlistError) as error:
        sys.exit(f"logic_spice: {error}")

    output = Path(arguments.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    print(f"{output}: {cells} cells of {len(used)} kinds, {mosfets} MOSFETs")


if __name__ == "__main__":
    main()
