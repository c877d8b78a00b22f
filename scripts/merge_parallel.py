"""Merge identical parallel devices of an extracted leaf into one instance with m.

Usage: python3 scripts/merge_parallel.py EXTRACTED OUTPUT

Magic writes every finger and every varactor unit as its own instance, and 174
cap_var_lvt instances made a tank transient 17 times slower than the schematic.
Devices of one model, on the same nodes and with the same sizes, are written once
with m set to their count. A MOS is the same device with drain and source swapped,
so those are put in one order first. Parasitic capacitors and every other line pass
through unchanged.
"""

import sys
from pathlib import Path

MOS_PARAMETER_SWAPS = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


class NetlistError(ValueError):
    """A netlist line that cannot be read as a device."""


def parse(line):
    words = line.split()
    models = [index for index, word in enumerate(words) if word.startswith("sky130_fd_pr__")]
    if not models:
        raise NetlistError(f"no kit model in: {line}")
    index = models[0]
    nodes, model = words[1:index], words[index]
    parameters = {}
    for word in words[index + 1:]:
        key, sign, value = word.partition("=")
        if not sign:
            raise NetlistError(f"parameter without a value in: {line}")
        parameters[key.lower()] = value
    return words[0], nodes, model, parameters


def canonical(nodes, model, parameters):
    """Drain and source in name order for a MOS, so a finger and its mirror compare equal."""
    if ("nfet" in model or "pfet" in model) and len(nodes) == 4 and nodes[0] > nodes[2]:
        nodes = [nodes[2], nodes[1], nodes[0], nodes[3]]
        parameters = {MOS_PARAMETER_SWAPS.get(key, key): value for key, value in parameters.items()}
    return nodes, parameters


def merge(lines):
    out, groups, order = [], {}, []
    for line in lines:
        if not line.startswith(("X", "x")):
            out.append(line)
            continue
        name, nodes, model, parameters = parse(line)
        nodes, parameters = canonical(nodes, model, parameters)
        count = float(parameters.pop("m", "1"))
        key = (model, tuple(nodes), tuple(sorted(parameters.items())))
        if key not in groups:
            groups[key] = [name, 0.0]
            order.append(key)
            out.append(key)
        groups[key][1] += count
    text = []
    for item in out:
        if isinstance(item, tuple):
            name, count = groups[item]
            model, nodes, parameters = item
            fields = [name, *nodes, model, *(f"{key}={value}" for key, value in parameters)]
            if count != 1:
                fields.append(f"m={count:g}")
            text.append(" ".join(fields))
        else:
            text.append(item)
    return text


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    lines = source.read_text().splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        sys.exit(f"{source} holds no subcircuit")
    merged = merge(lines)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join(merged) + "\n")
    before = sum(line.startswith(("X", "x")) for line in lines)
    after = sum(line.startswith(("X", "x")) for line in merged)
    print(f"{source.name}: {before} devices into {after}")


if __name__ == "__main__":
    main()
