"""Shared parts of the table generators: printed figures and marked sections."""

import re
import sys
from pathlib import Path

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
LINE = re.compile(r"^(\w+) = (-?[0-9.eE+-]+)$")


def figures(log):
    """The `name = value` lines a bench printed into its command.log."""
    found = {}
    for line in log.read_text().splitlines():
        match = LINE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def corner_figures(folder, bench):
    """Figures of BENCH at each corner of a signoff run or sim folder; a missing log stops."""
    runs = {}
    for corner in CORNERS:
        log = Path(folder) / "spec" / bench / corner / "command.log"
        if not log.is_file():
            sys.exit(f"{log} is missing")
        runs[corner] = figures(log)
    return runs


def write_between(path, begin, end, lines):
    """Replace the text between two marker lines of PATH with LINES (markers kept)."""
    text = path.read_text()
    if begin not in text or end not in text:
        sys.exit(f"{path} has no {begin} ... {end} markers")
    head, rest = text.split(begin, 1)
    _, tail = rest.split(end, 1)
    path.write_text(head + "\n".join([begin, *lines, end]) + tail)


def arguments(usage):
    """RUN_FOLDER and RUN_LABEL from the command line; the label defaults to the folder."""
    if len(sys.argv) not in (2, 3):
        sys.exit(usage)
    return Path(sys.argv[1]), sys.argv[2] if len(sys.argv) == 3 else sys.argv[1]
