"""Phase-noise arithmetic."""

import math

BOLTZMANN = 1.380649e-23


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


# IMPULSE SENSITIVITY

def _cycle(values, name):
    values = [float(v) for v in values]
    if len(values) < 8:
        raise PhaseNoiseError(f"{name} needs at least 8 points of the cycle")
    if not all(math.isfinite(v) for v in values):
        raise PhaseNoiseError(f"{name} is not finite")
    return values


def effective_isf(isf, into, out_of=None):
    """Phase shift per coulomb of a source driving current into one node and out of another."""
    if into not in isf or (out_of is not None and out_of not in isf):
        raise PhaseNoiseError(f"no ISF for {into if into not in isf else out_of}")
    head = _cycle(isf[into], into)
    if out_of is None:
        return head
    tail = _cycle(isf[out_of], out_of)
    if len(tail) != len(head):
        raise PhaseNoiseError("the two ISFs have different grids")
    return [a - b for a, b in zip(head, tail)]


def differential_isf(h_tp, h_tn):
    """The differential part of the ISFs of TP and TN: (h_TP - h_TN) / 2 into TP and its negative into TN.

    A charge into one tank node is half common mode, and the common-mode loop
    restores that half too slowly for the injection runs to read it settled. That
    path belongs to the tank common mode's FM term, so the device terms take this part.
    """
    tp = _cycle(h_tp, "h_tp")
    tn = _cycle(h_tn, "h_tn")
    if len(tp) != len(tn):
        raise PhaseNoiseError("the two ISFs have different grids")
    half = [(a - b) / 2 for a, b in zip(tp, tn)]
    return half, [-x for x in half]


def _single(isf, density, offset):
    isf = _cycle(isf, "isf")
    density = _cycle(density, "density")
    if len(density) != len(isf):
        raise PhaseNoiseError("isf and density have different grids")
    if min(density) < 0 or not offset > 0:
        raise PhaseNoiseError("density must not be negative and the offset must be positive")
    return isf, density


def white_term(isf, density, offset):
    """Single-sideband phase noise of a white, cyclostationary current source, as a power ratio.

    isf holds the phase shift per coulomb, h(x) = Gamma(x) / q_max, and density the
    one-sided current density S(x) in A^2/Hz, at the same evenly spaced points of one
    cycle. Hajimiri: L(fm) = mean(h^2 S) / (2 (2 pi fm)^2).
    """
    isf, density = _single(isf, density, offset)
    mean = sum(h * h * s for h, s in zip(isf, density)) / len(isf)
    return mean / (2 * (2 * math.pi * offset) ** 2)


def tank_loss_term(h_tp, h_tn, conductance, kelvin, offset):
    """White term of the tank's parallel loss conductance across TP and TN, as a power ratio.

    The loss is a current of one-sided density 4 k T G into TP and out of TN, so
    its effective ISF is h_TP - h_TN.
    """
    for name, value in (("conductance", conductance), ("temperature", kelvin), ("offset", offset)):
        if not (math.isfinite(value) and value > 0):
            raise PhaseNoiseError(f"{name} must be positive and finite")
    isf = effective_isf({"tp": h_tp, "tn": h_tn}, "tp", "tn")
    return white_term(isf, [4 * BOLTZMANN * kelvin * conductance] * len(isf), offset)


def flicker_term(isf, density, offset):
    """Single-sideband phase noise of flicker noise upconverted by the ISF's DC term, as a power ratio.

    density is the one-sided flicker current density at the offset frequency, S_f(x),
    at each point of the cycle; the source is one noise process whose size follows
    the bias, so its effective ISF is h(x) sqrt(S_f(x)). Hajimiri's c0 term:
    L(fm) = mean(h sqrt(S_f))^2 / (2 (2 pi fm)^2).
    """
    isf, density = _single(isf, density, offset)
    mean = sum(h * math.sqrt(s) for h, s in zip(isf, density)) / len(isf)
    return mean * mean / (2 * (2 * math.pi * offset) ** 2)


def dbc(ratio):
    if not (math.isfinite(ratio) and ratio > 0):
        raise PhaseNoiseError("a phase-noise term must be a positive power ratio")
    return 10.0 * math.log10(ratio)


def from_dbc(level):
    if not math.isfinite(level):
        raise PhaseNoiseError("level is not finite")
    return 10.0 ** (level / 10.0)


def figure_of_merit(level, carrier, offset, power):
    """FoM = L(fm) - 20 log(f0 / fm) + 10 log(P / 1 mW), in dBc/Hz."""
    if not (carrier > 0 and offset > 0 and power > 0):
        raise PhaseNoiseError("carrier, offset and power must be positive")
    return level - 20.0 * math.log10(carrier / offset) + 10.0 * math.log10(power / 1e-3)


def _pair(isf_a, isf_b, density_a, density_b, cross, offset):
    values = [_cycle(v, label) for v, label in ((isf_a, "isf"), (isf_b, "isf"), (density_a, "density"),
                                                 (density_b, "density"), (cross, "cross density"))]
    if len({len(v) for v in values}) != 1:
        raise PhaseNoiseError("the ISFs and densities have different grids")
    if min(values[2]) < 0 or min(values[3]) < 0 or not offset > 0:
        raise PhaseNoiseError("densities must not be negative and the offset must be positive")
    return values


def pair_white_term(isf_a, isf_b, density_a, density_b, cross, offset):
    """White term of one source that drives correlated currents into two nodes, as a power ratio.

    density_a and density_b are the one-sided densities into nodes a and b, and
    cross the real part of their cross density, at each point of the cycle. The
    phase is h_a i_a + h_b i_b, so L(fm) = mean(h_a^2 S_a + h_b^2 S_b + 2 h_a h_b S_ab) / (2 (2 pi fm)^2).
    """
    h_a, h_b, s_a, s_b, s_ab = _pair(isf_a, isf_b, density_a, density_b, cross, offset)
    if any(c * c > 1.0001 * a * b + 1e-60 for a, b, c in zip(s_a, s_b, s_ab)):
        raise PhaseNoiseError("a cross density exceeds the geometric mean of its two densities")
    mean = sum(x * x * a + y * y * b + 2 * x * y * c
               for x, y, a, b, c in zip(h_a, h_b, s_a, s_b, s_ab)) / len(h_a)
    return mean / (2 * (2 * math.pi * offset) ** 2)


def pair_flicker_term(isf_a, isf_b, density_a, density_b, cross, offset):
    """Flicker term of one source that drives currents into two nodes, as a power ratio.

    Each point's two currents are taken as one process, split as sqrt(S_a) and
    sqrt(S_b) with the sign of the cross density, and upconverted by the DC term
    of the sum h_a sqrt(S_a) +- h_b sqrt(S_b).
    """
    h_a, h_b, s_a, s_b, s_ab = _pair(isf_a, isf_b, density_a, density_b, cross, offset)
    mean = sum(x * math.sqrt(a) + math.copysign(1.0, c) * y * math.sqrt(b)
               for x, y, a, b, c in zip(h_a, h_b, s_a, s_b, s_ab)) / len(h_a)
    return mean * mean / (2 * (2 * math.pi * offset) ** 2)
