import math
import shutil
import subprocess
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from frolc import tuning

CASES = Path(__file__).parent / "cases"
CARRIER = 2.44e9


# TRANSFER AT THE OFFSET

def first_order(resistance=2e3, tau=20e-9, stop=300e-9, step=0.4e-9):
    time = np.arange(0.0, stop, step)
    return time, resistance * (1 - np.exp(-time / tau))


def test_step_response_gives_a_first_order_transfer():
    time, response = first_order()
    expected = 2e3 / (1 + 1j * tuning.OMEGA * 20e-9)
    assert tuning.at_offset(time, response) == pytest.approx(expected, rel=5e-3, abs=0)


def test_step_response_sign_and_size():
    time, response = first_order()
    assert tuning.at_offset(time, -response) == pytest.approx(-tuning.at_offset(time, response), rel=1e-12, abs=0)
    assert abs(tuning.at_offset(time, 2 * response)) == pytest.approx(2 * abs(tuning.at_offset(time, response)),
                                                                      rel=1e-12, abs=0)


def test_a_lagging_response_lags():
    time, slow = first_order(tau=60e-9, stop=800e-9)
    assert np.angle(tuning.at_offset(time, slow)) == pytest.approx(-math.atan(tuning.OMEGA * 60e-9), abs=0.01)


def test_settled_is_the_mean_of_the_tail():
    time = np.linspace(0.0, 100e-9, 1001)
    value = np.where(time < 80e-9, 0.0, 1.0)
    assert tuning.settled(time, value, tail=15e-9) == pytest.approx(1.0, abs=1e-12)
    assert tuning.settled(time, value, tail=30e-9) == pytest.approx(2 / 3, abs=0.01)


# STEP RUNS AGAINST THE REFERENCE

def run(frequency_after=CARRIER, level_after=0.5, at=20e-9, stop=60e-9, step=2e-12):
    time = np.arange(0.0, stop, step)
    frequency = np.where(time < at, CARRIER, frequency_after)
    phase = 2 * math.pi * np.concatenate(([0.0], np.cumsum(frequency[:-1] * step)))
    ripple = 0.05 * np.sin(phase)
    return {"time": time, "v(tp)": 0.9 + 0.5 * np.sin(phase), "v(tn)": 0.9 - 0.5 * np.sin(phase),
            "v(n)": np.where(time < at, 0.5, level_after) + ripple}


def test_step_responses_are_differences_from_the_step_on():
    reference = run()
    stepped = run(frequency_after=CARRIER + 5e6, level_after=0.53)
    since, responses, base, centres = tuning.step_responses(reference, {"s": stepped}, {"n": ["n"]}, 20e-9)
    assert since[0] >= 0 and since[0] < 1e-9
    late = since > 5e-9
    assert np.allclose(responses["s"]["n"][late], 0.03, atol=2e-3)
    assert np.allclose(responses["s"]["frequency"][late], 5e6, rtol=0.05)
    assert np.allclose(base["n"], 0.5, atol=2e-3)


def test_step_responses_keep_the_sign():
    reference = run()
    stepped = run(frequency_after=CARRIER - 5e6, level_after=0.47)
    since, responses, _, _ = tuning.step_responses(reference, {"s": stepped}, {"n": ["n"]}, 20e-9)
    late = since > 5e-9
    assert np.all(responses["s"]["n"][late] < -0.02)
    assert np.all(responses["s"]["frequency"][late] < -4e6)


# JOINT SOLVE

SENSITIVITIES = np.array([-20e6, 28e6, 40e6, -1.5e6, -50e6, -310e6, 310e6])


def moves():
    rng = np.random.default_rng(7)
    own = np.diag([10e-3, 4.8e-3, 1.7e-3, -2.2e-3, 5.1e-3, 9.9e-3, 10e-3])
    return own + 3e-4 * rng.standard_normal((7, 7))


def test_joint_solve_known_answer():
    steps = moves()
    found, sizes = tuning.solve_sensitivities(steps, steps @ SENSITIVITIES)
    assert np.allclose(found, SENSITIVITIES, rtol=1e-9)
    assert np.allclose(sizes, np.diag(steps))


def test_joint_solve_in_another_order():
    steps = moves()
    order = [6, 5, 4, 3, 2, 1, 0]
    found, _ = tuning.solve_sensitivities(steps[order][:, order], (steps @ SENSITIVITIES)[order])
    assert np.allclose(found, SENSITIVITIES[order], rtol=1e-9)


def test_joint_solve_is_not_the_diagonal_alone():
    steps = moves()
    found, _ = tuning.solve_sensitivities(steps, steps @ SENSITIVITIES)
    alone = (steps @ SENSITIVITIES) / np.diag(steps)
    assert not np.allclose(alone, SENSITIVITIES, rtol=0.01)
    assert np.allclose(found, SENSITIVITIES, rtol=1e-9)


@pytest.mark.parametrize("steps, shifts", [
    (np.ones((7, 7)) * 1e-3, np.ones(7)),
    (np.diag([1e-3] * 6 + [1e-6]), np.ones(7)),
    (np.eye(3) * 1e-3, np.ones(2)),
    (np.eye(3)[:2] * 1e-3, np.ones(2)),
    (np.diag([1e-3, np.nan, 1e-3]), np.ones(3)),
])
def test_joint_solve_rejects_bad_steps(steps, shifts):
    with pytest.raises(tuning.TuningError):
        tuning.solve_sensitivities(steps, shifts)


# CONTRIBUTIONS

LOG = """Doing analysis at TEMP = 27.000000
fig deviation = 3.0
frequency = 1.000000e+06
inoise_spectrum = 5.0e-01
onoise.m.xv.xnb.x14.msky130_fd_pr__nfet_01v8 = 2.000000e+00
onoise.m.xv.xnb.x14.msky130_fd_pr__nfet_01v8.1overf = 1.900000e+00
onoise.m.xv.xnb.x14.msky130_fd_pr__nfet_01v8.id = 6.000000e-01
onoise_r.xv.xvar.x96.x0.rbody = 2.000000e+00
onoise_r.xv.xvar.x96.x0.rbody_thermal = 2.000000e+00
onoise_r.xv.xvar.x96.x0.rbody_1overf = 0.000000e+00
onoise_rtune = 1.000000e+00
onoise_rtune_thermal = 1.000000e+00
onoise_spectrum = 3.000000e+00
contributions end
onoise_rlater = 9.0
"""


def test_contributions_take_each_device_once():
    found = tuning.contributions(LOG)
    assert found == {"m.xv.xnb.x14.msky130_fd_pr__nfet_01v8": 2.0, "r.xv.xvar.x96.x0.rbody": 2.0, "rtune": 1.0}
    assert sum(value ** 2 for value in found.values()) == pytest.approx(3.0 ** 2)


def test_contributions_need_the_marker_and_a_source():
    with pytest.raises(tuning.TuningError):
        tuning.contributions(LOG.replace("contributions end", ""))
    with pytest.raises(tuning.TuningError):
        tuning.contributions("onoise_spectrum = 1.0\ncontributions end\n")


def test_source_names_follow_the_hand_written_subcircuits():
    names = tuning.source_names(SimpleNamespace(netlist=CASES / "fm_names.spice"))
    assert names["xv.xcms.x1"] == "cmsense.xrp"
    assert names["xv.xcms.x2"] == "cmsense.xrp"
    assert names["xv.xcms.x3"] == "cmsense.xrn"
    assert names["xv.xcore.x2"] == "core.xmn"
    assert names["xv.xcore.x0"] == "core.xmp"
    assert names["xv.xcore.x19"] == "core.xrgn"
    assert names["xv.xcore.x11"] == "core.x11"
    assert tuning.source_label("r.xv.xcms.x2.x0.rbody", names) == "cmsense.xrp"
    assert tuning.source_label("m.xv.xnb.x14.msky130_fd_pr__nfet_01v8", names) == "nbias.x14"
    assert tuning.source_label("rtune", names) == "bench.rtune"
    assert tuning.source_label("rbase_x2", names) == "core.xmn"


# STAND-IN AND BASEBAND SOURCES IN NGSPICE

ADMITTANCE = np.array([[1e-3 + 2e-4j, 5e-4 - 1e-4j], [-3e-4 + 0j, 2e-3 - 1e-4j]])
RESISTORS = {"a": 1e3, "b": 2e3}


def ngspice(tmp_path, lines, control):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH")
    deck = tmp_path / "standin.sp"
    deck.write_text("standin\n" + "\n".join(lines) + "\n.control\nset num_threads=1\n" + "\n".join(control)
                    + "\n.endc\n.end\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=120)
    found = {}
    for line in done.stdout.splitlines():
        if line.startswith("fig "):
            name, value = line[4:].split("=")
            found[name.strip()] = float(value)
    return found


def standin_deck(admittance=ADMITTANCE):
    model = SimpleNamespace(nodes={"gate_n": ["a"], "source_n": ["b"]}, standin=admittance)
    return tuning.standin_lines(model) + [f"r{node} {node} 0 {value:g}" for node, value in RESISTORS.items()] + [
        "rtp tp 0 100", "rtn tn 0 100", "iin 0 a dc 0 ac 1"]


def impedance(admittance=ADMITTANCE):
    return np.linalg.inv(np.diag([1 / RESISTORS["a"], 1 / RESISTORS["b"]]) + admittance)


def test_standin_has_its_admittance_at_the_offset(tmp_path):
    control = ["op", f"ac lin 1 {tuning.OFFSET} {tuning.OFFSET}"]
    for node in "ab":
        control += [f"let x = real(v({node}))", f"let y = imag(v({node}))", f'echo "fig {node}_re = $&x"',
                    f'echo "fig {node}_im = $&y"']
    found = ngspice(tmp_path, standin_deck(), control)
    expected = impedance()[:, 0]
    for index, node in enumerate("ab"):
        assert complex(found[f"{node}_re"], found[f"{node}_im"]) == pytest.approx(expected[index], rel=1e-6, abs=0)


def test_standin_makes_no_noise(tmp_path):
    control = ["op", f"noise v(a) iin lin 1 {tuning.OFFSET} {tuning.OFFSET}", "setplot noise1",
               "let d = onoise_spectrum", 'echo "fig d = $&d"']
    found = ngspice(tmp_path, standin_deck(), control)
    kelvin = 300.15
    z = impedance()
    expected = sum(abs(z[0, index]) ** 2 * 4 * 1.380649e-23 * kelvin / RESISTORS[node]
                   for index, node in enumerate("ab"))
    assert found["d"] ** 2 == pytest.approx(expected, rel=1e-3, abs=0)


def test_baseband_source_has_its_density(tmp_path):
    density = 4e-22
    lines = tuning.core_noise_lines({"x2": ("a", "0", density)}, 300.15) + [
        "ra a 0 1k", "iin 0 a dc 0 ac 1"]
    control = ["op", f"noise v(a) iin lin 1 {tuning.OFFSET} {tuning.OFFSET}", "setplot noise1",
               "let d = onoise_spectrum", 'echo "fig d = $&d"']
    found = ngspice(tmp_path, lines, control)
    expected = density * 1e6 + 4 * 1.380649e-23 * 300.15 * 1e3
    assert found["d"] ** 2 == pytest.approx(expected, rel=1e-3, abs=0)
    with pytest.raises(tuning.TuningError):
        tuning.core_noise_lines({"x2": ("a", "0", 0.0)}, 300.15)


# ONE CYCLE OF THE STEADY STATE

def test_cycle_values_sample_one_cycle_from_a_rising_crossing():
    time = np.arange(0.0, 4e-9, 1e-12)
    angle = 2 * math.pi * 1e9 * time
    state = {"time": time, "v(tp)": 0.9 + 0.5 * np.sin(angle), "v(tn)": 0.9 - 0.5 * np.sin(angle),
             "v(xv.sn)": 0.2 + 0.1 * np.cos(angle)}
    values = tuning.cycle_values(state, ["xv.sn", "tp"], 4)
    assert np.allclose(values["xv.sn"], [0.3, 0.2, 0.1, 0.2], atol=1e-4)
    assert np.allclose(values["tp"], [0.9, 1.4, 0.9, 0.4], atol=1e-4)


def test_cycle_values_need_a_cycle_and_the_node():
    time = np.arange(0.0, 4e-9, 1e-12)
    angle = 2 * math.pi * 1e9 * time
    state = {"time": time, "v(tp)": 0.9 + 0.5 * np.sin(angle), "v(tn)": 0.9 - 0.5 * np.sin(angle)}
    with pytest.raises(tuning.TuningError):
        tuning.cycle_values(state, ["xv.sn"], 4)
    short = {key: value[:600] for key, value in state.items()}
    with pytest.raises(tuning.TuningError):
        tuning.cycle_values(short, ["tp"], 4)
