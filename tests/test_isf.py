import math

import numpy as np
import pytest

from frolc import isf, measure, spice

FREQ = 2.43e9
PERIOD = 1 / FREQ


def wave(shift=0.0, step=4e-12, stop=20e-9, offset=0.0, shape=np.sin):
    time = np.arange(0.0, stop, step) + offset
    return time, shape(2 * math.pi * FREQ * time + shift)


def distorted(angle):
    # class-C like: flattened tops and a second harmonic, one rising crossing a cycle
    return np.tanh(2.5 * np.sin(angle)) + 0.2 * np.sin(2 * angle + 0.4) * np.cos(angle) ** 2


def read(shift, **options):
    time, reference = wave()
    shifted_time, shifted = wave(shift, **options)
    return measure.phase_shift(time, reference, shifted_time, shifted, 2e-9, 18e-9)


# PHASE READ

@pytest.mark.parametrize("shift", [0.01, -0.01, 2e-4, -2e-4, 0.3, -1.2])
def test_phase_shift_known_sine(shift):
    assert read(shift) == pytest.approx(shift, rel=1e-4, abs=1e-8)


def test_phase_shift_lead_is_positive():
    time, reference = wave()
    # the same wave 1 ps later lags
    late = measure.phase_shift(time, reference, time + 1e-12, reference, 2e-9, 18e-9)
    assert late == pytest.approx(-2 * math.pi * FREQ * 1e-12, rel=1e-4)


@pytest.mark.parametrize("shift", [0.005, -0.4, 2.0])
def test_phase_shift_known_distorted_wave(shift):
    time, reference = wave(shape=distorted)
    _, shifted = wave(shift, shape=distorted)
    assert measure.phase_shift(time, reference, time, shifted, 2e-9, 18e-9) == pytest.approx(shift, rel=1e-3)


def test_phase_shift_other_grid():
    assert read(0.02, step=3e-12, offset=1.3e-12) == pytest.approx(0.02, rel=1e-3)


def test_phase_shift_wraps_past_pi():
    assert read(1.5 * math.pi) == pytest.approx(-0.5 * math.pi, rel=1e-4)
    assert read(-1.2 * math.pi) == pytest.approx(0.8 * math.pi, rel=1e-4)


def test_phase_shift_rejects_half_cycle():
    with pytest.raises(measure.MeasurementError):
        read(math.pi)


def test_phase_shift_rejects_drifting_phase():
    time, reference = wave()
    drifting = np.sin(2 * math.pi * (FREQ + 1 / 20e-9) * time + 2.5)
    with pytest.raises(measure.MeasurementError):
        measure.phase_shift(time, reference, time, drifting, 2e-9, 18e-9)


@pytest.mark.parametrize("case", ["length", "nan", "short", "order", "flat", "window", "missing"])
def test_phase_shift_rejects_bad_input(case):
    time, reference = wave()
    other_time, value = time.copy(), reference.copy()
    start, stop = 2e-9, 18e-9
    if case == "length":
        value = value[:-1]
    elif case == "nan":
        value[100] = math.nan
    elif case == "short":
        other_time, value = other_time[:2], value[:2]
    elif case == "order":
        other_time[50], other_time[51] = other_time[51], other_time[50]
    elif case == "flat":
        value = np.full_like(value, 0.3)
    elif case == "window":
        stop = start + 2 * PERIOD
    elif case == "missing":
        other_time, value = other_time[other_time < 8e-9], value[other_time < 8e-9]
    with pytest.raises(measure.MeasurementError):
        measure.phase_shift(time, reference, other_time, value, start, stop)


# PULSES AND RESTART STATE

def pwl(source):
    numbers = [float(word) for word in source.split("pwl(")[1].rstrip(")").split()]
    return np.array(numbers[0::2]), np.array(numbers[1::2])


def test_pulse_train_charge_and_breakpoints():
    centres = 1e-9 + PERIOD * np.arange(32) / 32
    half = PERIOD / 128
    times = None
    for slot in (None, 0, 13, 31):
        time, current = pwl(isf.pulse_train("iinj", "tp", centres, half, slot, 1e-14 if slot is not None else 0.0))
        times = time if times is None else times
        assert np.array_equal(time, times)
        assert np.all(np.diff(time) > 0)
        charge = np.trapezoid(current, time)
        if slot is None:
            assert charge == 0.0
        else:
            assert charge == pytest.approx(1e-14, rel=1e-9)
            busy = time[current != 0]
            assert busy.size == 1 and busy[0] == pytest.approx(centres[slot], rel=1e-11)


def test_pulse_train_injects_into_node():
    # ngspice current flows from the first node through the source into the second
    assert isf.pulse_train("iinj", "tn", [1e-9], 1e-12, 0, 1e-15).startswith("iinj 0 tn pwl(")


def test_restart_state_skips_device_nodes():
    vectors = {"time": np.array([0.0, 1.0]), "v(tp)": np.array([0.1, 0.2]),
               "v(m.xv.x3.msky130_fd_pr__pfet_01v8#body)": np.array([1.8, 1.8]),
               "i(l.xv.xcoil.l1)": np.array([1e-3, 2e-3]), "i(vsup)": np.array([5e-3, 6e-3])}
    ics, alters = isf.restart_state(vectors, 1)
    assert ics == ".ic v(tp)=0.2"
    assert alters == "alter @l.xv.xcoil.l1[ic] = 0.002"


def test_restart_state_needs_an_inductor():
    with pytest.raises(spice.SimulationError):
        isf.restart_state({"time": np.zeros(2), "v(tp)": np.zeros(2)}, 0)


# RAW FILES

def raw_file(path, names, values, points=None):
    lines = ["Title: test", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
             f"No. Points: {points if points is not None else values.shape[0]}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + values.astype(np.float64).tobytes())
    return path


def test_read_raw_known_values(tmp_path):
    values = np.arange(12.0).reshape(4, 3)
    vectors = isf.read_raw(raw_file(tmp_path / "a.raw", ["time", "v(TP)", "i(l.xv.xcoil.l1)"], values))
    assert list(vectors) == ["time", "v(tp)", "i(l.xv.xcoil.l1)"]
    assert np.array_equal(vectors["v(tp)"], [1.0, 4.0, 7.0, 10.0])


def test_read_raw_rejects_short_or_foreign_files(tmp_path):
    values = np.arange(12.0).reshape(4, 3)
    with pytest.raises(spice.SimulationError):
        isf.read_raw(raw_file(tmp_path / "short.raw", ["time", "a", "b"], values, points=5))
    (tmp_path / "text.raw").write_text("Title: test\nValues:\n 0 0.0\n")
    with pytest.raises(spice.SimulationError):
        isf.read_raw(tmp_path / "text.raw")
    with pytest.raises(spice.SimulationError):
        isf.read_raw(tmp_path / "none.raw")


# CHECKS

def test_linearity_passes_near_two():
    isf.check_linearity({"tp_00": 2.02, "tn_16": 1.97})


@pytest.mark.parametrize("ratio", [2.2, 1.0, -2.0, math.nan, math.inf])
def test_linearity_fails_off_two(ratio):
    with pytest.raises(isf.IsfError):
        isf.check_linearity({"tp_00": 2.0, "tp_16": ratio})


def test_measure_rejects_crowded_pulses():
    with pytest.raises(ValueError):
        isf.measure(None, 2, 0.9, points=64)
