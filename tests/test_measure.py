import math

import numpy as np
import pytest

from frolc import measure

FREQ = 2.44e9


def sine(freq=FREQ, amplitude=0.5, stop=40e-9, step=2e-12, phase=0.3):
    time = np.arange(0.0, stop, step)
    return time, amplitude * np.sin(2 * math.pi * freq * time + phase)


def growing(t_edge=10e-9, tau=15e-9, final=0.8, stop=200e-9, step=5e-12):
    time = np.arange(0.0, stop, step)
    amplitude = np.where(time < t_edge, 1e-3, final * (1 - np.exp(-(time - t_edge) / tau)) + 1e-3)
    return time, amplitude * np.sin(2 * math.pi * FREQ * time)


# FREQUENCY

def test_frequency_known_sine():
    time, value = sine()
    assert measure.frequency(time, value) == pytest.approx(FREQ, rel=1e-5)


def test_frequency_not_doubled_or_halved():
    time, value = sine(freq=1.22e9)
    assert measure.frequency(time, value) == pytest.approx(1.22e9, rel=1e-5)


def test_frequency_same_on_both_edges():
    time, value = sine()
    rises = measure.crossings(time, value, "rise")
    falls = measure.crossings(time, value, "fall")
    assert np.all(np.diff(rises) > 0)
    assert abs(falls[0] - rises[0]) == pytest.approx(0.5 / FREQ, rel=1e-3)


def test_rising_edge_is_not_the_falling_one():
    time = np.linspace(0, 1e-9, 1001)
    value = np.sin(2 * math.pi * 1e9 * time + 0.1)
    falls = measure.crossings(time, value, "fall")
    rises = measure.crossings(time, value, "rise")
    # sin(x + 0.1) falls through zero at x = pi - 0.1 and rises at 2 pi - 0.1
    assert falls[0] == pytest.approx((math.pi - 0.1) / (2 * math.pi) * 1e-9, rel=1e-4)
    assert rises[0] == pytest.approx((2 * math.pi - 0.1) / (2 * math.pi) * 1e-9, rel=1e-4)


def test_frequency_window():
    time = np.arange(0.0, 40e-9, 1e-12)
    value = np.where(time < 20e-9, np.sin(2 * math.pi * 2.0e9 * time), np.sin(2 * math.pi * 2.5e9 * time))
    assert measure.frequency(time, value, start=21e-9) == pytest.approx(2.5e9, rel=1e-4)
    assert measure.frequency(time, value, stop=19e-9) == pytest.approx(2.0e9, rel=1e-4)


def test_frequency_needs_cycles():
    time, value = sine(stop=1e-9)
    with pytest.raises(measure.MeasurementError):
        measure.frequency(time, value)


def test_flat_input_fails():
    time = np.linspace(0, 1e-8, 100)
    with pytest.raises(measure.MeasurementError):
        measure.frequency(time, np.zeros_like(time) + 0.1)


# SWING

def test_swing_known_amplitude():
    time, value = sine(amplitude=0.62)
    assert measure.swing(time, value) == pytest.approx(0.62, rel=2e-3)


def test_swing_is_peak_not_peak_to_peak():
    time, value = sine(amplitude=0.3)
    assert measure.swing(time, value) == pytest.approx(0.3, rel=2e-3)


def test_swing_window_picks_late_part():
    time, value = growing()
    late = measure.swing(time, value, start=150e-9)
    assert late == pytest.approx(0.801, rel=2e-3)


# START-UP

def test_t90_known_exponential():
    time, value = growing(t_edge=10e-9, tau=15e-9)
    expected = -15e-9 * math.log(0.1 + 0.9e-3 / 0.8)
    final = measure.swing(time, value, start=150e-9)
    assert measure.settle_time(time, value, 10e-9, final) == pytest.approx(expected, abs=0.3e-9)


def test_t90_counts_from_the_edge():
    time, value = growing(t_edge=30e-9, tau=15e-9)
    final = measure.swing(time, value, start=150e-9)
    assert measure.settle_time(time, value, 30e-9, final) == pytest.approx(34.4e-9, abs=0.5e-9)


def test_t90_never_reached_fails():
    time, value = sine(amplitude=0.1)
    with pytest.raises(measure.MeasurementError):
        measure.settle_time(time, value, 0.0, 0.5)


def test_t90_rejects_zero_final():
    time, value = sine()
    with pytest.raises(measure.MeasurementError):
        measure.settle_time(time, value, 0.0, 0.0)


# RIPPLE

def test_ripple_of_steady_sine_is_small():
    time, value = sine(stop=100e-9)
    assert measure.ripple_pct(time, value, 10e-9, 100e-9) < 0.1


def test_ripple_known_modulation():
    time = np.arange(0.0, 200e-9, 2e-12)
    amplitude = 0.5 * (1 + 0.02 * np.sin(2 * math.pi * 20e6 * time))
    value = amplitude * np.sin(2 * math.pi * FREQ * time)
    # peak to peak 4% of the mean
    assert measure.ripple_pct(time, value, 50e-9, 200e-9) == pytest.approx(4.0, abs=0.15)


# COUNT ERROR

def test_count_error_sign():
    window = 62.5e-9
    exact = FREQ * window / 16
    assert measure.count_error(10, FREQ, window) == pytest.approx(10 - exact)
    assert measure.count_error(9, FREQ, window) == pytest.approx(9 - exact)
    assert measure.count_error(10, FREQ, window) > 0 > measure.count_error(9, FREQ, window)


def test_count_error_catches_ratio():
    window = 62.5e-9
    assert abs(measure.count_error(10, FREQ, window, ratio=8)) > 5


def test_count_error_rejects_garbage():
    with pytest.raises(measure.MeasurementError):
        measure.count_error(9.5, FREQ, 62.5e-9)
    with pytest.raises(measure.MeasurementError):
        measure.count_error(9, float("nan"), 62.5e-9)
    with pytest.raises(measure.MeasurementError):
        measure.count_error(9, FREQ, 0.0)


# WORST

def test_worst_both_orders():
    assert measure.worst([0.7, 0.6], "low") == 0.6
    assert measure.worst([0.6, 0.7], "low") == 0.6
    assert measure.worst([0.7, 0.6], "high") == 0.7
    assert measure.worst([0.6, 0.7], "high") == 0.7
    assert measure.worst([0.5, -0.8], "abs") == -0.8
    assert measure.worst([-0.8, 0.5], "abs") == -0.8


def test_worst_rejects_missing():
    with pytest.raises(measure.MeasurementError):
        measure.worst([], "low")
    with pytest.raises(measure.MeasurementError):
        measure.worst([0.5, float("nan")], "low")
    with pytest.raises(measure.MeasurementError):
        measure.worst([0.5], "middle")


# INPUT FILES

def test_read_columns(tmp_path):
    path = tmp_path / "wave.txt"
    time = np.linspace(0, 1e-9, 5)
    rows = np.column_stack([time, time * 2, time, time * 3])
    np.savetxt(path, rows)
    read_time, columns = measure.read_columns(path, ["a", "b"])
    assert np.allclose(columns["b"], time * 3)
    assert np.allclose(read_time, time)


def test_read_columns_missing_file(tmp_path):
    with pytest.raises(measure.MeasurementError):
        measure.read_columns(tmp_path / "none.txt", ["a"])


def test_read_columns_garbled(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 1\n1e-9 nonsense\n")
    with pytest.raises(measure.MeasurementError):
        measure.read_columns(path, ["a"])


def test_read_columns_wrong_width(tmp_path):
    path = tmp_path / "wave.txt"
    np.savetxt(path, np.ones((5, 4)))
    with pytest.raises(measure.MeasurementError):
        measure.read_columns(path, ["a"])


def test_unsorted_time_fails():
    with pytest.raises(measure.MeasurementError):
        measure.frequency(np.array([0.0, 2.0, 1.0, 3.0]), np.array([-1.0, 1.0, -1.0, 1.0]))


# LOOP STEP

def second_order_step(zeta, natural=2 * math.pi * 10e6, t_step=50e-9, stop=600e-9, step=0.1e-9, size=0.02):
    time = np.arange(0.0, stop, step)
    tau = np.clip(time - t_step, 0, None)
    if zeta < 1:
        damped = natural * math.sqrt(1 - zeta ** 2)
        phi = math.acos(zeta)
        response = 1 - np.exp(-zeta * natural * tau) * np.sin(damped * tau + phi) / math.sqrt(1 - zeta ** 2)
    else:
        response = 1 - (1 + natural * tau) * np.exp(-natural * tau)
    return time, 0.9 + size * response


def test_overshoot_known_zeta():
    time, value = second_order_step(0.5)
    assert measure.overshoot_pct(time, value, 50e-9, 600e-9) == pytest.approx(16.3, abs=0.3)


def test_overshoot_negative_step_same():
    time, value = second_order_step(0.5, size=-0.02)
    assert measure.overshoot_pct(time, value, 50e-9, 600e-9) == pytest.approx(16.3, abs=0.3)


def test_overshoot_none_when_damped():
    time, value = second_order_step(1.0)
    assert measure.overshoot_pct(time, value, 50e-9, 600e-9) < 0.2


def test_phase_margin_known_points():
    assert measure.phase_margin_from_overshoot(16.3) == pytest.approx(51.8, abs=0.3)
    assert measure.phase_margin_from_overshoot(4.3) == pytest.approx(65.5, abs=0.3)
    assert measure.phase_margin_from_overshoot(0.0) == pytest.approx(76.3, abs=0.2)
    assert measure.phase_margin_from_overshoot(4.3) > measure.phase_margin_from_overshoot(16.3)


def test_phase_margin_rejects_garbage():
    with pytest.raises(measure.MeasurementError):
        measure.phase_margin_from_overshoot(-1.0)
    with pytest.raises(measure.MeasurementError):
        measure.phase_margin_from_overshoot(float("nan"))


def test_overshoot_without_step_fails():
    time = np.linspace(0, 1e-6, 1000)
    with pytest.raises(measure.MeasurementError):
        measure.overshoot_pct(time, np.ones_like(time), 0.5e-6, 1e-6)


def test_moving_average_removes_carrier():
    time, value = sine(stop=20e-9, step=1e-12)
    mean_time, mean = measure.moving_average(time, value + 0.9, 1 / FREQ)
    assert np.allclose(mean, 0.9, atol=2e-3)


def test_ripple_ignores_glitches_at_zero_crossings():
    time, value = sine(stop=100e-9, step=2e-12)
    rng = np.random.default_rng(7)
    noisy = value + 2e-4 * rng.standard_normal(value.size)
    assert measure.ripple_pct(time, noisy, 10e-9, 100e-9) < 0.5
    assert measure.swing(time, noisy, start=10e-9) == pytest.approx(0.5, rel=3e-3)


# WINDOW MEANS AND STEP SENSITIVITIES

def test_cycle_mean_ignores_the_carrier():
    time, carrier = sine()
    level = 0.7 + 0.3 * np.sin(2 * math.pi * FREQ * time)
    assert measure.cycle_mean(time, level, carrier) == pytest.approx(0.7, abs=1e-4)


def test_cycle_mean_of_a_ramp_is_its_middle():
    time, carrier = sine()
    ramp = 1e6 * time
    edges = measure.crossings(time, carrier, "rise")
    assert measure.cycle_mean(time, ramp, carrier) == pytest.approx(1e6 * (edges[0] + edges[-1]) / 2, rel=1e-6)


def test_cycle_mean_window():
    time, carrier = sine()
    step = np.where(time < 20e-9, 0.2, 0.5)
    assert measure.cycle_mean(time, step, carrier, start=21e-9) == pytest.approx(0.5, abs=1e-9)
    assert measure.cycle_mean(time, step, carrier, stop=19e-9) == pytest.approx(0.2, abs=1e-9)


def test_cycle_mean_needs_cycles():
    time, carrier = sine(stop=0.5e-9)
    with pytest.raises(measure.MeasurementError):
        measure.cycle_mean(time, np.ones_like(time), carrier)


def test_two_steps_known_answer():
    # f = f0 + ka * a + kb * b with ka = -300 MHz/V, kb = +250 MHz/V
    a = [1.20, 1.23, 1.232]
    b = [0.90, 0.905, 0.95]
    f = [2.44e9 - 300e6 * (x - 1.2) + 250e6 * (y - 0.9) for x, y in zip(a, b)]
    ka, kb, step_a, step_b = measure.two_step_sensitivities(f, a, b)
    assert ka == pytest.approx(-300e6, rel=1e-6)
    assert kb == pytest.approx(250e6, rel=1e-6)
    assert step_a == pytest.approx(0.03)
    assert step_b == pytest.approx(0.045)


def test_two_steps_in_both_orders():
    a = [1.20, 1.23, 1.232]
    b = [0.90, 0.905, 0.95]
    f = [2.44e9 - 300e6 * (x - 1.2) + 250e6 * (y - 0.9) for x, y in zip(a, b)]
    kb, ka, _, _ = measure.two_step_sensitivities(f[::-1], b[::-1], a[::-1])
    assert (ka, kb) == (pytest.approx(-300e6, rel=1e-6), pytest.approx(250e6, rel=1e-6))


def test_two_steps_need_steps():
    with pytest.raises(measure.MeasurementError):
        measure.two_step_sensitivities([1, 1, 1], [1.2, 1.2, 1.2], [0.9, 0.9, 0.95])


def test_two_steps_need_separable_steps():
    with pytest.raises(measure.MeasurementError):
        measure.two_step_sensitivities([1, 2, 3], [1.0, 1.01, 1.02], [1.0, 1.01, 1.02])


@pytest.mark.parametrize("bad", [[1.0, 2.0], [1.0, math.nan, 2.0]])
def test_two_steps_reject_garbled_input(bad):
    with pytest.raises(measure.MeasurementError):
        measure.two_step_sensitivities(bad, [1.2, 1.23, 1.232], [0.9, 0.905, 0.95])


# SETTLING BEFORE A STEP

def step_record(tail=0.0, step=0.05):
    time = np.arange(0.0, 400e-9, 0.1e-9)
    value = 0.8 - tail * np.exp(-time / 60e-9) + np.where(time >= 200e-9, step, 0.0)
    return time, value


def test_settled_record_passes_with_its_step():
    time, value = step_record(step=0.05)
    drift, step = measure.settled_before(time, value, 200e-9, 400e-9)
    assert drift == pytest.approx(0.0, abs=1e-12)
    assert measure.settled_before(*step_record(tail=0.3, step=0.2), 200e-9, 400e-9)[1] > 0.2
    assert step == pytest.approx(0.05, rel=1e-6)


def test_settled_reads_a_falling_step_too():
    time, value = step_record(step=-0.03)
    assert measure.settled_before(time, value, 200e-9, 400e-9)[1] == pytest.approx(0.03, rel=1e-6)


def test_drifting_record_fails():
    # a start-up tail of 0.3 V and 60 ns still moves 5 mV between the spans, against a 20 mV step
    time, value = step_record(tail=0.3, step=0.02)
    with pytest.raises(measure.MeasurementError):
        measure.settled_before(time, value, 200e-9, 400e-9)


def test_settled_needs_the_spans():
    time, value = step_record()
    with pytest.raises(measure.MeasurementError):
        measure.settled_before(time[:1000], value[:1000], 200e-9, 400e-9)


# STEP SENSITIVITIES

def test_step_sensitivities_known_answer():
    # f = 2e9 + 3e8 a - 5e7 b + 1e6 c, with each step also moving the other nodes a little
    a = [0.0, 0.010, 0.011, 0.012]
    b = [0.5, 0.502, 0.522, 0.521]
    c = [1.0, 1.0, 1.003, 1.033]
    f = [2e9 + 3e8 * x - 5e7 * y + 1e6 * z for x, y, z in zip(a, b, c)]
    values, own = measure.step_sensitivities(f, [a, b, c])
    assert values == pytest.approx([3e8, -5e7, 1e6], rel=1e-6)
    assert own == pytest.approx([0.010, 0.020, 0.030])


def test_step_sensitivities_order_matters():
    a = [0.0, 0.010, 0.010]
    b = [0.0, 0.000, 0.020]
    f = [0.0, 1e6, 1e6 + 4e6]
    assert measure.step_sensitivities(f, [a, b])[0] == pytest.approx([1e8, 2e8])
    # in the swapped order the first step does not move its own node
    with pytest.raises(measure.MeasurementError):
        measure.step_sensitivities(f, [b, a])


def test_step_sensitivities_match_two_steps():
    f, a, b = [1e9, 1.001e9, 1.003e9], [0.0, 0.01, 0.012], [0.3, 0.301, 0.35]
    two = measure.two_step_sensitivities(f, a, b)
    many = measure.step_sensitivities(f, [a, b])
    assert many[0] == pytest.approx(two[:2])


@pytest.mark.parametrize("f,nodes", [([0.0, 1.0], [[0.0, 0.0]]),
                                     ([0.0, 1.0, 2.0], [[0.0, 0.01, 0.02], [0.0, 0.01, 0.02]]),
                                     ([0.0, 1.0], [[0.0, 0.01], [0.0, 0.01]]),
                                     ([0.0, math.nan], [[0.0, 0.01]]),
                                     ([0.0, 1.0, 2.0], [[0.0, 0.01]])])
def test_step_sensitivities_reject_bad_input(f, nodes):
    with pytest.raises(measure.MeasurementError):
        measure.step_sensitivities(f, nodes)


# PER-CYCLE SERIES AND TONES

def modulated(deviation=5e6, rate=50e6, stop=60e-9, step=1e-12):
    """Carrier whose frequency moves as FREQ + deviation cos(2 pi rate t)."""
    time = np.arange(0.0, stop, step)
    phase = 2 * math.pi * FREQ * time + deviation / rate * np.sin(2 * math.pi * rate * time)
    return time, np.sin(phase)


def test_cycle_series_frequency_follows_the_modulation():
    time, carrier = modulated()
    centres, frequencies, means = measure.cycle_series(time, carrier)
    assert means is None
    expected = FREQ + 5e6 * np.cos(2 * math.pi * 50e6 * centres)
    assert np.max(np.abs(frequencies - expected)) < 0.05 * 5e6


def test_cycle_series_means_of_a_ramp_and_a_step():
    time, carrier = sine()
    centres, _, means = measure.cycle_series(time, carrier, 0.7 + 1e6 * time)
    assert np.allclose(means, 0.7 + 1e6 * centres, rtol=0, atol=1e-6)
    step = np.where(time < 20e-9, 0.2, 0.5)
    centres, _, means = measure.cycle_series(time, carrier, step + 0.3 * np.sin(2 * math.pi * FREQ * time))
    assert np.all(np.abs(means[centres < 19e-9] - 0.2) < 2e-3)
    assert np.all(np.abs(means[centres > 21e-9] - 0.5) < 2e-3)


def test_cycle_series_needs_cycles():
    time, carrier = sine(stop=0.7e-9)
    with pytest.raises(measure.MeasurementError):
        measure.cycle_series(time, carrier)


def test_tone_phasor_known_amplitude_and_phase():
    time = np.linspace(0.0, 2e-6, 4001)
    value = 0.3 + 2e4 * time + 1.5e-3 * np.cos(2 * math.pi * 1e6 * time - 0.4)
    phasor = measure.tone_phasor(time, value, 1e6, start=0.5e-6)
    assert abs(phasor) == pytest.approx(1.5e-3, rel=1e-6)
    assert np.angle(phasor) == pytest.approx(-0.4, abs=1e-6)


def test_tone_phasor_sine_lags_cosine():
    time = np.linspace(0.0, 1e-6, 2001)
    assert measure.tone_phasor(time, np.sin(2 * math.pi * 1e6 * time), 1e6) == pytest.approx(-1j, abs=1e-9)
    assert measure.tone_phasor(time, -np.sin(2 * math.pi * 1e6 * time), 1e6) == pytest.approx(1j, abs=1e-9)


def test_tone_phasor_ignores_another_tone():
    time = np.linspace(0.0, 2e-6, 6000, endpoint=False)
    value = np.cos(2 * math.pi * 3e6 * time) + 0.01 * np.cos(2 * math.pi * 1e6 * time)
    assert measure.tone_phasor(time, value, 1e6) == pytest.approx(0.01, abs=3e-4)


def test_tone_phasor_needs_periods_and_finite_input():
    time = np.linspace(0.0, 1e-6, 101)
    with pytest.raises(measure.MeasurementError):
        measure.tone_phasor(time, np.ones_like(time), 1e6, start=0.3e-6)
    bad = np.ones_like(time)
    bad[5] = np.nan
    with pytest.raises(measure.MeasurementError):
        measure.tone_phasor(time, bad, 1e6)
    with pytest.raises(measure.MeasurementError):
        measure.tone_phasor(time, np.ones(50), 1e6)
