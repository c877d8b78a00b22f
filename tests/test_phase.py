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
