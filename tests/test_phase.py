import math

import pytest

from frolc import phase


# FM TERM

def test_fm_term_known_answer():
    # 266 MHz/V and 5 nV/rtHz at 1 MHz: (1.33)^2 / (2e12) is 8.84e-13, -120.53 dBc/Hz
    assert phase.fm_term_dbc(266e6, 5e-9, 1e6) == pytest.approx(-120.533, abs=0.01)


def test_fm_term_double_density_is_six_db_up():
    low = phase.fm_term_dbc(200e6, 4e-9, 1e6)
    high = phase.fm_term_dbc(200e6, 8e-9, 1e6)
    assert high - low == pytest.approx(20 * math.log10(2), abs=1e-6)


def test_fm_term_is_single_sideband():
    # a double-sided convention would read 3 dB higher
    # deviation density equal to the offset: (K v / fm)^2 / 2 is one half
    assert phase.fm_term_dbc(1e6, 1.0, 1e6) == pytest.approx(10 * math.log10(0.5), abs=1e-6)


def test_fm_term_falls_with_offset():
    assert phase.fm_term_dbc(200e6, 5e-9, 2e6) == pytest.approx(phase.fm_term_dbc(200e6, 5e-9, 1e6) - 6.0206, abs=1e-3)


def test_fm_term_sign_of_sensitivity_does_not_matter():
    assert phase.fm_term_dbc(-300e6, 5e-9, 1e6) == phase.fm_term_dbc(300e6, 5e-9, 1e6)


@pytest.mark.parametrize("args", [(0.0, 5e-9, 1e6), (200e6, 0.0, 1e6), (200e6, -1e-9, 1e6),
                                  (200e6, 5e-9, 0.0), (math.nan, 5e-9, 1e6), (200e6, math.inf, 1e6)])
def test_fm_term_rejects_bad_input(args):
    with pytest.raises(phase.PhaseNoiseError):
        phase.fm_term_dbc(*args)


# IMPULSE SENSITIVITY
# The terms are far below 1e-12, so every approx of one gives abs=0: pytest.approx
# otherwise accepts anything within 1e-12 of the expected value.

BOLTZMANN = 1.380649e-23


def tank_case(points=64):
    """A lossy parallel tank whose only noise is its resistor, with the ideal ISF sin(x) / q_max."""
    resistance, capacitance, amplitude, temperature = 500.0, 1.0e-12, 0.5, 300.0
    q_max = capacitance * amplitude
    isf = [math.sin(2 * math.pi * k / points) / q_max for k in range(points)]
    density = [4 * BOLTZMANN * temperature / resistance] * points
    # the tank's closed form, kT / (R C^2 V^2 (2 pi fm)^2)
    closed = BOLTZMANN * temperature / (resistance * capacitance ** 2 * amplitude ** 2 * (2 * math.pi * 1e6) ** 2)
    return isf, density, closed


def test_white_term_matches_tank_closed_form():
    isf, density, closed = tank_case()
    assert phase.white_term(isf, density, 1e6) == pytest.approx(closed, rel=1e-9, abs=0)


def test_white_term_catches_a_double_density():
    isf, density, closed = tank_case()
    doubled = phase.white_term(isf, [2 * s for s in density], 1e6)
    assert doubled / closed == pytest.approx(2.0, rel=1e-9)
    assert abs(phase.dbc(doubled) - phase.dbc(closed)) > 2.9


def test_white_term_is_single_sideband():
    # a double-sided density convention would read 3 dB off the closed form
    isf, density, closed = tank_case()
    assert abs(phase.dbc(phase.white_term(isf, density, 1e6)) - phase.dbc(closed)) < 0.01


def test_white_term_of_a_known_level():
    # h = 1e13 rad/C flat, S = 1e-22 A^2/Hz: 1e4 / (2 (2 pi 1e6)^2) = 1.2665e-10, -98.97 dBc/Hz
    assert phase.dbc(phase.white_term([1e13] * 16, [1e-22] * 16, 1e6)) == pytest.approx(-98.974, abs=0.01)


def test_cyclostationary_weighting_follows_the_isf():
    # noise only where the ISF is zero gives nothing; where it peaks, twice the stationary mean
    points = 64
    isf = [math.sin(2 * math.pi * k / points) for k in range(points)]
    at_peaks = [1.0 if abs(h) > 0.99 else 0.0 for h in isf]
    at_zeros = [1.0 if abs(h) < 0.1 else 0.0 for h in isf]
    assert phase.white_term(isf, at_zeros, 1e6) < 0.01 * phase.white_term(isf, at_peaks, 1e6)


def test_flicker_term_needs_a_dc_term():
    points = 32
    odd = [math.sin(2 * math.pi * k / points) for k in range(points)]
    assert phase.flicker_term(odd, [1.0] * points, 1e6) == pytest.approx(0.0, abs=1e-40)
    shifted = [0.25 + h for h in odd]
    # (0.25)^2 / (2 (2 pi 1e6)^2)
    expected = 0.0625 / (2 * (2 * math.pi * 1e6) ** 2)
    assert phase.flicker_term(shifted, [1.0] * points, 1e6) == pytest.approx(expected, rel=1e-9, abs=0)


def test_flicker_term_scales_with_density_not_its_root():
    shifted = [0.25 + math.sin(2 * math.pi * k / 32) for k in range(32)]
    low = phase.flicker_term(shifted, [1.0] * 32, 1e6)
    assert phase.flicker_term(shifted, [4.0] * 32, 1e6) / low == pytest.approx(4.0)


def test_source_between_opposite_nodes_adds():
    # TN's ISF is TP's negated, so a source from TP to TN sees twice TP's ISF, four times the noise
    points = 32
    tp = [math.sin(2 * math.pi * k / points) for k in range(points)]
    isf = {"tp": tp, "tn": [-h for h in tp]}
    one = phase.white_term(phase.effective_isf(isf, "tp"), [1.0] * points, 1e6)
    across = phase.white_term(phase.effective_isf(isf, "tp", "tn"), [1.0] * points, 1e6)
    assert across / one == pytest.approx(4.0)
    reversed_ = phase.white_term(phase.effective_isf(isf, "tn", "tp"), [1.0] * points, 1e6)
    assert reversed_ == pytest.approx(across)


def test_figure_of_merit_known_answer():
    # -110 dBc/Hz at 1 MHz from 2.44 GHz on 2 mW: -110 - 67.75 + 3.01
    assert phase.figure_of_merit(-110.0, 2.44e9, 1e6, 2e-3) == pytest.approx(-174.74, abs=0.01)


@pytest.mark.parametrize("isf,density", [([1.0] * 4, [1.0] * 4), ([1.0] * 16, [1.0] * 15),
                                         ([math.nan] + [1.0] * 15, [1.0] * 16), ([1.0] * 16, [-1.0] + [1.0] * 15)])
def test_terms_reject_bad_input(isf, density):
    with pytest.raises(phase.PhaseNoiseError):
        phase.white_term(isf, density, 1e6)
    with pytest.raises(phase.PhaseNoiseError):
        phase.flicker_term(isf, density, 1e6)


def test_missing_isf_fails():
    with pytest.raises(phase.PhaseNoiseError):
        phase.effective_isf({"tp": [1.0] * 16}, "tn")
    with pytest.raises(phase.PhaseNoiseError):
        phase.dbc(0.0)


# SOURCES ON TWO NODES

def test_pair_white_term_reduces_to_one_node():
    isf, density, closed = tank_case()
    zero = [0.0] * len(isf)
    assert phase.pair_white_term(isf, zero, density, zero, zero, 1e6) == pytest.approx(closed, rel=1e-9, abs=0)
    assert phase.pair_white_term(zero, isf, zero, density, zero, 1e6) == pytest.approx(closed, rel=1e-9, abs=0)


def test_pair_white_term_correlation_sign():
    # one current out of TN into TP: S_tp = S_tn = S, cross -S, and TN's ISF is TP's negated
    points = 32
    h = [math.sin(2 * math.pi * k / points) for k in range(points)]
    s = [1.0] * points
    across = phase.pair_white_term(h, [-x for x in h], s, s, [-1.0] * points, 1e6)
    one = phase.white_term(h, s, 1e6)
    assert across / one == pytest.approx(4.0)
    # the same current with the wrong sign of correlation would cancel
    assert phase.pair_white_term(h, [-x for x in h], s, s, [1.0] * points, 1e6) == pytest.approx(0.0, abs=1e-30)
    # uncorrelated currents add in power
    assert phase.pair_white_term(h, [-x for x in h], s, s, [0.0] * points, 1e6) / one == pytest.approx(2.0)


def test_pair_white_term_rejects_impossible_correlation():
    with pytest.raises(phase.PhaseNoiseError):
        phase.pair_white_term([1.0] * 16, [1.0] * 16, [1.0] * 16, [1.0] * 16, [2.0] * 16, 1e6)


def test_pair_flicker_term_known_answer():
    points = 32
    h_a = [0.25 + math.sin(2 * math.pi * k / points) for k in range(points)]
    h_b = [0.5] * points
    # S_a = 4, S_b = 1, positive correlation: DC of 2 h_a + h_b is 0.5 + 0.5 = 1
    value = phase.pair_flicker_term(h_a, h_b, [4.0] * points, [1.0] * points, [2.0] * points, 1e6)
    assert value == pytest.approx(1.0 / (2 * (2 * math.pi * 1e6) ** 2), rel=1e-9, abs=0)
    # negative correlation: 0.5 - 0.5 = 0
    assert phase.pair_flicker_term(h_a, h_b, [4.0] * points, [1.0] * points, [-2.0] * points, 1e6) == pytest.approx(
        0.0, abs=1e-40)


# DIFFERENTIAL PART AND TANK LOSS

def sine(amplitude, points=32, offset=0.0):
    return [offset + amplitude * math.sin(2 * math.pi * k / points) for k in range(points)]


def test_differential_isf_known_answer():
    h_tp = [1.0 + 0.5 * k for k in range(8)]
    h_tn = [2.0 - k for k in range(8)]
    into_tp, into_tn = phase.differential_isf(h_tp, h_tn)
    assert into_tp == pytest.approx([(a - b) / 2 for a, b in zip(h_tp, h_tn)], rel=1e-12, abs=0)
    assert into_tn == pytest.approx([(b - a) / 2 for a, b in zip(h_tp, h_tn)], rel=1e-12, abs=0)
    assert isinstance(into_tp, list) and isinstance(into_tn, list)


def test_differential_isf_drops_the_common_part():
    # the offset that both nodes share drops out
    into_tp, into_tn = phase.differential_isf(sine(3e12, offset=1e12), sine(-3e12, offset=1e12))
    assert into_tp == pytest.approx(sine(3e12), rel=1e-12, abs=1e-3)
    assert into_tn == pytest.approx(sine(-3e12), rel=1e-12, abs=1e-3)
    common = sine(2e12, offset=5e11)
    assert phase.differential_isf(common, common) == ([0.0] * 32, [0.0] * 32)


@pytest.mark.parametrize("h_tp,h_tn", [([1.0] * 16, [1.0] * 15), ([1.0] * 7, [1.0] * 7),
                                       ([math.nan] + [1.0] * 15, [1.0] * 16), ([1.0] * 16, [math.inf] * 16)])
def test_differential_isf_rejects_bad_input(h_tp, h_tn):
    with pytest.raises(phase.PhaseNoiseError):
        phase.differential_isf(h_tp, h_tn)


def test_tank_loss_term_known_answer():
    # h_tp = a sin x and h_tn = -a sin x: the source sees 2a sin x, mean square 2 a^2
    amplitude, conductance, kelvin, offset = 2e12, 2e-3, 300.15, 1e6
    closed = 2 * amplitude ** 2 * 4 * BOLTZMANN * kelvin * conductance / (2 * (2 * math.pi * offset) ** 2)
    value = phase.tank_loss_term(sine(amplitude), sine(-amplitude), conductance, kelvin, offset)
    assert value == pytest.approx(closed, rel=1e-9, abs=0)
    # the common part of each node's ISF does not reach a source across the tank
    h_tp, h_tn = sine(amplitude, offset=7e11), sine(-amplitude, offset=7e11)
    assert phase.tank_loss_term(h_tp, h_tn, conductance, kelvin, offset) == pytest.approx(closed, rel=1e-9, abs=0)


def test_tank_loss_term_takes_the_differential_part_alike():
    h_tp, h_tn = sine(2e12, offset=4e11), sine(-1.5e12, offset=-2e11)
    whole = phase.tank_loss_term(h_tp, h_tn, 2e-3, 300.15, 1e6)
    half = phase.tank_loss_term(*phase.differential_isf(h_tp, h_tn), 2e-3, 300.15, 1e6)
    assert half == pytest.approx(whole, rel=1e-9, abs=0)


def test_tank_loss_term_of_a_common_mode_isf_is_zero():
    common = sine(2e12, offset=5e11)
    assert phase.tank_loss_term(common, common, 2e-3, 300.15, 1e6) == 0.0


@pytest.mark.parametrize("conductance,kelvin,offset", [(0.0, 300.0, 1e6), (-2e-3, 300.0, 1e6), (2e-3, 0.0, 1e6),
                                                       (2e-3, -300.0, 1e6), (math.nan, 300.0, 1e6),
                                                       (2e-3, math.inf, 1e6), (2e-3, 300.0, 0.0)])
def test_tank_loss_term_rejects_bad_input(conductance, kelvin, offset):
    with pytest.raises(phase.PhaseNoiseError):
        phase.tank_loss_term(sine(2e12), sine(-2e12), conductance, kelvin, offset)


def test_tank_loss_term_rejects_bad_isf():
    with pytest.raises(phase.PhaseNoiseError):
        phase.tank_loss_term(sine(2e12), sine(-2e12, points=16), 2e-3, 300.0, 1e6)
    with pytest.raises(phase.PhaseNoiseError):
        phase.tank_loss_term([1e12] * 4, [-1e12] * 4, 2e-3, 300.0, 1e6)
    with pytest.raises(phase.PhaseNoiseError):
        phase.tank_loss_term([math.nan] * 16, [1e12] * 16, 2e-3, 300.0, 1e6)
