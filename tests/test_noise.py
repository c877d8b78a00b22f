import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np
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


# DENSITIES FROM THE ECHOED FIGURES

def figures(white, flicker=None, devices=1):
    """Echoed figures of outputs whose densities are known.

    white and flicker hold (S_tp, S_tn, correlation) for each point, and device d
    has d + 1 times these densities. Each figure is the root of its output's
    density, as the noise run echoes it.
    """
    flicker = flicker or [(0.0, 0.0, 0.0)] * len(white)
    found = {}
    for index in range(devices):
        scale = index + 1
        for point, ((w_tp, w_tn, w_rho), (f_tp, f_tn, f_rho)) in enumerate(zip(white, flicker)):
            w_sum = w_tp + w_tn + 2 * w_rho * math.sqrt(w_tp * w_tn)
            f_sum = f_tp + f_tn + 2 * f_rho * math.sqrt(f_tp * f_tn)
            tag = f"o_d{index}p{point}"
            for pin, w, f in (("tp", w_tp, f_tp), ("tn", w_tn, f_tn), ("sum", w_sum, f_sum)):
                found[f"w_{tag}_{pin}"] = math.sqrt(scale * w)
                found[f"f_{tag}_{pin}"] = math.sqrt(scale * (w + f))
    return found


@pytest.mark.parametrize("rho,cross", [(1.0, 2e-24), (-1.0, -2e-24), (0.0, 0.0)])
def test_white_cross_density_known_answer(rho, cross):
    # S_tp = 4e-24 and S_tn = 1e-24 A^2/Hz, so full correlation gives a cross density of 2e-24
    entry = noise.tank_densities(figures([(4e-24, 1e-24, rho)] * 3), 1, 3)[0]
    np.testing.assert_allclose(entry["white_tp"], [4e-24] * 3, rtol=1e-9)
    np.testing.assert_allclose(entry["white_tn"], [1e-24] * 3, rtol=1e-9)
    np.testing.assert_allclose(entry["white_cross"], [cross] * 3, rtol=1e-9, atol=1e-36)


def test_densities_follow_points_and_devices():
    white = [((1 + k) * 1e-24, 1e-24, 0.5) for k in range(4)]
    first, second = noise.tank_densities(figures(white, devices=2), 2, 4)
    np.testing.assert_allclose(first["white_tp"], [1e-24, 2e-24, 3e-24, 4e-24], rtol=1e-9)
    np.testing.assert_allclose(first["white_cross"], [0.5e-24 * math.sqrt(1 + k) for k in range(4)], rtol=1e-9)
    np.testing.assert_allclose(second["white_tp"], 2 * first["white_tp"], rtol=1e-9)


def test_flicker_is_the_excess_over_white():
    # white uncorrelated, flicker 9e-24 and 1e-24 anticorrelated: cross -3e-24
    entry = noise.tank_densities(figures([(4e-24, 1e-24, 0.0)] * 2, [(9e-24, 1e-24, -1.0)] * 2), 1, 2)[0]
    np.testing.assert_allclose(entry["flicker_tp"], [9e-24] * 2, rtol=1e-9)
    np.testing.assert_allclose(entry["flicker_tn"], [1e-24] * 2, rtol=1e-9)
    np.testing.assert_allclose(entry["flicker_cross"], [-3e-24] * 2, rtol=1e-9)
    np.testing.assert_allclose(entry["white_cross"], [0.0] * 2, atol=1e-36)


def test_flicker_below_white_clips_to_zero():
    found = figures([(4e-24, 1e-24, 1.0)] * 2)
    for key in [key for key in found if key.startswith("f_")]:
        found[key] *= 0.9
    entry = noise.tank_densities(found, 1, 2)[0]
    for key in ("flicker_tp", "flicker_tn", "flicker_cross"):
        assert list(entry[key]) == [0.0, 0.0]


def test_missing_or_bad_figure_fails():
    found = figures([(4e-24, 1e-24, 0.0)] * 2)
    for key in ("w_o_d0p1_sum", "f_o_d0p0_tn"):
        short = dict(found)
        del short[key]
        with pytest.raises(noise.NoiseError):
            noise.tank_densities(short, 1, 2)
    with pytest.raises(noise.NoiseError):
        noise.tank_densities(found, 2, 2)
    with pytest.raises(noise.NoiseError):
        noise.tank_densities({**found, "w_o_d0p0_tp": math.nan}, 1, 2)
    with pytest.raises(noise.NoiseError):
        noise.tank_densities(found, 1, 0)


def test_densities_name_each_device(monkeypatch):
    # the noise run is replaced by figures of known densities
    def run(where, name, text, wanted):
        found = figures([(4e-24, 1e-24, -1.0)] * 2, devices=2)
        assert sorted(wanted) == sorted(found)
        return found

    monkeypatch.setattr(noise.spice, "run", run)
    elements = noise.core_elements(corner())
    values = {name: [0.5, 0.6] for name in noise.probes(corner())}
    result = noise.densities(SimpleNamespace(netlist=CASES / "core_extracted.spice", header="models.spice"),
                             values, 2.4e9, 1e6)
    assert list(result) == [device[0] for device in noise.noisy_devices(elements)]
    np.testing.assert_allclose(result["X0"]["white_cross"], [-2e-24] * 2, rtol=1e-9)
    np.testing.assert_allclose(result["X2"]["white_tp"], [8e-24] * 2, rtol=1e-9)
