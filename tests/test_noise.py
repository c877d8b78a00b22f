from pathlib import Path
from types import SimpleNamespace

import pytest

from frolc import noise

CASES = Path(__file__).parent / "cases"


def corner(name="core_extracted.spice"):
    return SimpleNamespace(netlist=CASES / name)


def test_noisy_devices_leave_out_the_dummies():
    names = [device[0] for device in noise.noisy_devices(noise.core_elements(corner()))]
    assert names == ["X0", "X2"]


def test_gate_network_holds_the_coupling_capacitor_and_bias_resistor():
    elements = noise.core_elements(corner())
    nmos = next(e for e in elements if e[0] == "X2")
    assert sorted(e[0] for e in noise.network(elements, nmos, "gn")) == ["Cw4", "X19", "X56"]


def test_probes_name_the_nodes_as_the_oscillator_bench_does():
    assert noise.probes(corner()) == sorted(["tp", "tn", "vdd", "xv.vbn", "xv.vbp", "xv.sn", "xv.xcore.gn",
                                             "xv.xcore.gp", "xv.xcore.sp"])


def test_held_copy_puts_every_terminal_at_its_value():
    elements = noise.core_elements(corner())
    nmos = next(e for e in elements if e[0] == "X2")
    values = {"tp": 1.4, "tn": 0.5, "xv.sn": 0.25, "xv.vbn": 1.0, "xv.xcore.gn": 0.8}
    lines, tank = noise._copy("t", elements, nmos, values)
    text = "\n".join(lines)
    assert "vh_t_sn n_t_sn 0 dc 0.250000" in text
    assert "vh_t_tn n_t_tn 0 dc 0.500000" in text
    assert "vh_t_tp n_t_tp 0 dc 1.400000" in text
    assert "vh_t_vss n_t_vss 0 dc 0.000000" in text
    # the gate keeps its network and is held only through the choke
    assert "vg_t gh_t 0 dc 0.800000" in text and f"lg_t gh_t g_t {noise.CHOKE}" in text
    assert "X2_t n_t_sn g_t n_t_tn n_t_vss sky130_fd_pr__nfet_01v8" in text
    assert set(tank) == {"tp", "tn"}


def test_missing_probe_value_fails():
    elements = noise.core_elements(corner())
    nmos = next(e for e in elements if e[0] == "X2")
    with pytest.raises(KeyError):
        noise._copy("t", elements, nmos, {"tp": 1.0})


def test_missing_core_fails(tmp_path):
    other = tmp_path / "other.spice"
    other.write_text(".subckt frolc_bank a b\n.ends\n")
    with pytest.raises(noise.NoiseError):
        noise.core_elements(SimpleNamespace(netlist=other))
