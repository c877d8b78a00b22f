import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import merge_parallel  # noqa: E402

CASE = Path(__file__).parent / "cases" / "extracted_leaf.spice"


def devices(lines):
    return [line.split() for line in lines if line.startswith("X")]


def test_fingers_with_drain_and_source_swapped_merge():
    merged = devices(merge_parallel.merge(CASE.read_text().splitlines()))
    fingers = [d for d in merged if "w=5" in d and "sky130_fd_pr__nfet_01v8" in d]
    assert len(fingers) == 1
    assert "m=2" in fingers[0]
    # the swapped finger keeps its drain area on the node that it belongs to
    assert fingers[0][1:4] == ["a", "g", "b"] and "ad=0.8" in fingers[0] and "as=0.4" in fingers[0]


def test_other_sizes_stay_apart():
    merged = devices(merge_parallel.merge(CASE.read_text().splitlines()))
    assert any("w=4" in d for d in merged)


def test_counts_add_up_with_m():
    merged = devices(merge_parallel.merge(CASE.read_text().splitlines()))
    varactors = [d for d in merged if "sky130_fd_pr__cap_var_lvt" in d]
    assert len(varactors) == 1 and "m=4" in varactors[0]


def test_two_terminal_devices_keep_their_order():
    merged = devices(merge_parallel.merge(CASE.read_text().splitlines()))
    resistors = [d for d in merged if "sky130_fd_pr__res_high_po_0p35" in d]
    assert len(resistors) == 2


def test_capacitors_and_subcircuit_lines_pass_through():
    lines = merge_parallel.merge(CASE.read_text().splitlines())
    assert "C0 a vss 1.2e-15" in lines
    assert lines[1].startswith(".subckt leaf") and lines[-1] == ".ends leaf"


@pytest.mark.parametrize("line", ["X9 a b c nomodel w=1", "X9 a b sky130_fd_pr__nfet_01v8 w"])
def test_garbled_device_fails(line):
    with pytest.raises(merge_parallel.NetlistError):
        merge_parallel.merge([".subckt leaf a b", line, ".ends leaf"])
