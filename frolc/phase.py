"""Phase-noise arithmetic."""

import math


class PhaseNoiseError(ValueError):
    """An input that cannot give a phase-noise figure."""


def fm_term_dbc(sensitivity, density, offset):
    """Single-sideband phase noise from white FM on a control node, in dBc/Hz.

    A one-sided voltage density v (V/rtHz) on a node with sensitivity K (Hz/V)
    gives a one-sided frequency noise of (K v)^2 and so L(fm) = (K v)^2 / (2 fm^2).
    """
    for name, value in (("sensitivity", sensitivity), ("density", density), ("offset", offset)):
        if not math.isfinite(value):
            raise PhaseNoiseError(f"{name} is not finite")
    if density <= 0 or offset <= 0:
        raise PhaseNoiseError("density and offset must be positive")
    if sensitivity == 0:
        raise PhaseNoiseError("zero sensitivity: the step did not move the frequency")
    return 20.0 * math.log10(abs(sensitivity) * density / (math.sqrt(2.0) * offset))
