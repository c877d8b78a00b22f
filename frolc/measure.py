"""Waveform measurements used by the benches."""

import math

import numpy as np


class MeasurementError(ValueError):
    """A waveform that cannot give the figure asked for."""


def _checked(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise MeasurementError("time and value must be 1-D arrays of one length")
    if time.size < 3:
        raise MeasurementError("too few samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasurementError("samples are not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not increase")
    return time, value


def _window(time, value, start, stop):
    keep = np.ones(time.shape, dtype=bool)
    if start is not None:
        keep &= time >= start
    if stop is not None:
        keep &= time <= stop
    return time[keep], value[keep]


def crossings(time, value, edge="rise", level=0.0, start=None, stop=None):
    """Times at which value crosses level, by linear interpolation."""
    time, value = _checked(time, value)
    time, value = _window(time, value, start, stop)
    shifted = value - level
    before, after = shifted[:-1], shifted[1:]
    if edge == "rise":
        hit = (before < 0) & (after >= 0)
    elif edge == "fall":
        hit = (before > 0) & (after <= 0)
    else:
        raise MeasurementError(f"unknown edge {edge!r}")
    index = np.nonzero(hit)[0]
    fraction = before[index] / (before[index] - after[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def frequency(time, value, start=None, stop=None, min_cycles=4):
    """Mean frequency from the first to the last rising zero crossing."""
    edges = crossings(time, value, "rise", 0.0, start, stop)
    if edges.size < min_cycles + 1:
        raise MeasurementError(f"{edges.size} rising crossings, need {min_cycles + 1}")
    return (edges.size - 1) / (edges[-1] - edges[0])


def envelope(time, value):
    """Peak of |value| in each half cycle, with the time of that peak.

    Sign flips shorter than a quarter of the median half cycle are noise at a
    zero crossing and are merged into the half cycle around them.
    """
    time, value = _checked(time, value)
    sign = np.signbit(value)
    flips = np.nonzero(sign[1:] != sign[:-1])[0] + 1
    if flips.size >= 3:
        spacing = np.diff(flips)
        shortest = 0.25 * np.median(spacing)
        kept = [flips[0]]
        for flip in flips[1:]:
            if flip - kept[-1] < shortest:
                kept.pop()
                continue
            kept.append(flip)
        flips = np.array(kept, dtype=int)
    bounds = np.concatenate(([0], flips, [value.size]))
    peak_times, peaks = [], []
    for first, last in zip(bounds[:-1], bounds[1:]):
        if last - first < 1:
            continue
        segment = np.abs(value[first:last])
        index = first + int(np.argmax(segment))
        peak_times.append(time[index])
        peaks.append(abs(value[index]))
    return np.array(peak_times), np.array(peaks)


def swing(time, value, start=None, stop=None, min_cycles=4):
    """Mean peak amplitude over the window, from the half-cycle envelope."""
    time, value = _checked(time, value)
    time, value = _window(time, value, start, stop)
    peak_times, peaks = envelope(time, value)
    # the first and last half cycles are cut by the window
    peaks = peaks[1:-1]
    if peaks.size < 2 * min_cycles:
        raise MeasurementError(f"{peaks.size} half cycles in the window")
    return float(np.mean(peaks))


def settle_time(time, value, t_edge, final, share=0.9):
    """Time from t_edge until the envelope first reaches share of final."""
    if not final > 0:
        raise MeasurementError("final amplitude must be positive")
    peak_times, peaks = envelope(time, value)
    after = peak_times >= t_edge
    reached = np.nonzero(after & (peaks >= share * final))[0]
    if reached.size == 0:
        raise MeasurementError("the envelope never reaches the threshold")
    return float(peak_times[reached[0]] - t_edge)


def ripple_pct(time, value, start, stop):
    """Peak-to-peak ripple of the envelope over its mean, in percent.

    Positive and negative half cycles are kept apart, so a steady offset
    between them is not read as ripple.
    """
    time, value = _checked(time, value)
    time, value = _window(time, value, start, stop)
    peak_times, peaks = envelope(time, value)
    signs = np.sign(np.interp(peak_times, time, value))
    worst = 0.0
    for polarity in (1.0, -1.0):
        chosen = peaks[signs == polarity][1:-1]
        if chosen.size < 4:
            raise MeasurementError("too few cycles for the ripple")
        worst = max(worst, (chosen.max() - chosen.min()) / chosen.mean() * 100.0)
    return worst


def count_error(count, tank_frequency, window, ratio=16):
    """Counted edges minus the edges the tank frequency gives in the window."""
    if not (math.isfinite(tank_frequency) and tank_frequency > 0):
        raise MeasurementError("tank frequency must be positive")
    if not window > 0:
        raise MeasurementError("window must be positive")
    if int(count) != count or count < 0:
        raise MeasurementError("count must be a whole number")
    return count - tank_frequency * window / ratio


def worst(values, sense):
    """The worst of several results: 'low' picks the smallest, 'high' the largest."""
    values = [float(v) for v in values]
    if not values or not all(math.isfinite(v) for v in values):
        raise MeasurementError("no finite values to choose from")
    if sense == "low":
        return min(values)
    if sense == "high":
        return max(values)
    if sense == "abs":
        return max(values, key=abs)
    raise MeasurementError(f"unknown sense {sense!r}")


def read_columns(path, names):
    """Read an ngspice wrdata file whose columns are time, v1, time, v2, ..."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if data.shape[1] != 2 * len(names) or data.shape[0] < 3:
        raise MeasurementError(f"{path} has {data.shape[1]} columns, expected {2 * len(names)}")
    return data[:, 0], {name: data[:, 2 * i + 1] for i, name in enumerate(names)}


def moving_average(time, value, span):
    """Mean of value over the preceding span, on a uniform time grid."""
    time, value = _checked(time, value)
    step = float(np.median(np.diff(time)))
    width = max(1, int(round(span / step)))
    if width >= value.size:
        raise MeasurementError("averaging span longer than the record")
    total = np.cumsum(np.concatenate(([0.0], value)))
    mean = (total[width:] - total[:-width]) / width
    return time[width - 1:], mean


def overshoot_pct(time, value, t_step, t_end):
    """Overshoot of a step response beyond its final value, in percent of the step."""
    time, value = _checked(time, value)
    before = value[time < t_step]
    after_time, after = _window(time, value, t_step, t_end)
    if before.size < 3 or after.size < 10:
        raise MeasurementError("the record does not span the step")
    initial = float(np.mean(before[-max(3, before.size // 10):]))
    final = float(np.mean(after[-max(3, after.size // 10):]))
    step = final - initial
    if abs(step) < 1e-12:
        raise MeasurementError("no step in the response")
    excess = (after - final) / step
    return max(0.0, float(np.max(excess)) * 100.0)


def phase_margin_from_overshoot(overshoot):
    """Phase margin of the second-order loop that gives this step overshoot, in degrees.

    A response with no overshoot is at least as damped as zeta = 1, which is
    76.3 degrees in this model.
    """
    if not (math.isfinite(overshoot) and overshoot >= 0):
        raise MeasurementError("overshoot must be a finite, non-negative percentage")
    if overshoot >= 100:
        return 0.0
    if overshoot == 0:
        zeta = 1.0
    else:
        log = math.log(overshoot / 100.0)
        zeta = -log / math.sqrt(math.pi ** 2 + log ** 2)
    return math.degrees(math.atan(2 * zeta / math.sqrt(math.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2)))


def cycle_mean(time, value, reference, start=None, stop=None):
    """Mean of value over the whole cycles of reference inside the window.

    The span runs from the first to the last rising zero crossing of
    reference, so a ripple at the reference frequency averages out.
    """
    time, value = _checked(time, value)
    edges = crossings(time, reference, "rise", 0.0, start, stop)
    if edges.size < 2:
        raise MeasurementError("fewer than two rising crossings in the window")
    grid = np.linspace(edges[0], edges[-1], 64 * (edges.size - 1) + 1)
    return float(np.trapezoid(np.interp(grid, time, value), grid) / (edges[-1] - edges[0]))


def two_step_sensitivities(frequency_values, first_node, second_node, smallest=1e-3):
    """Sensitivities of frequency to two nodes from three windows and two steps.

    The first step moves mainly the first node and the second step the second,
    but each moves both, so the two sensitivities are solved together. Each list
    holds the window means before the first step, between the steps and after
    the second step.
    """
    values = [np.asarray(v, dtype=float) for v in (frequency_values, first_node, second_node)]
    if any(v.shape != (3,) or not np.all(np.isfinite(v)) for v in values):
        raise MeasurementError("each input needs three finite window values")
    frequencies, first, second = values
    steps = np.array([[first[1] - first[0], second[1] - second[0]],
                      [first[2] - first[1], second[2] - second[1]]])
    if abs(steps[0, 0]) < smallest or abs(steps[1, 1]) < smallest:
        raise MeasurementError(f"steps too small: {steps[0, 0]:.3g} V and {steps[1, 1]:.3g} V")
    if abs(np.linalg.det(steps)) < 0.1 * abs(steps[0, 0] * steps[1, 1]):
        raise MeasurementError("the two steps moved the nodes alike, so the sensitivities are not separable")
    first_k, second_k = np.linalg.solve(steps, np.diff(frequencies))
    return float(first_k), float(second_k), float(steps[0, 0]), float(steps[1, 1])


def settled_before(time, value, t_step, t_end, span=20e-9, share=0.1):
    """Check that a node was settled before its step: the drift between the two spans
    before t_step must stay under share of the step, taken from the last span before
    t_end. Returns the drift and the step."""
    time, value = _checked(time, value)
    spans = [(t_step - 2 * span, t_step - span), (t_step - span, t_step), (t_end - span, t_end)]
    means = []
    for start, stop in spans:
        chosen = value[(time >= start) & (time < stop)]
        if chosen.size < 3:
            raise MeasurementError("the record does not span the step")
        means.append(float(np.mean(chosen)))
    drift, step = abs(means[1] - means[0]), abs(means[2] - means[1])
    if drift > share * step:
        raise MeasurementError(f"drift of {drift:.3g} before a step of {step:.3g}: not settled")
    return drift, step


def step_sensitivities(frequency_values, nodes, smallest=1e-3):
    """Sensitivities of frequency to n nodes from n + 1 window means and n steps.

    Step i moves mainly node i, but each step moves every node, so the
    sensitivities are solved together. frequency_values holds the n + 1 window
    means and nodes the n + 1 window means of each node, in the order of the steps.
    Returns the sensitivities and the size of each node's own step.
    """
    frequencies = np.asarray(frequency_values, dtype=float)
    count = len(nodes)
    if count < 1 or frequencies.shape != (count + 1,) or not np.all(np.isfinite(frequencies)):
        raise MeasurementError("frequency needs one window more than there are nodes")
    levels = np.array([np.asarray(node, dtype=float) for node in nodes])
    if levels.shape != (count, count + 1) or not np.all(np.isfinite(levels)):
        raise MeasurementError(f"each node needs {count + 1} finite window values")
    steps = np.diff(levels, axis=1).T
    own = np.diag(steps)
    if np.any(np.abs(own) < smallest):
        raise MeasurementError("steps too small: " + ", ".join(f"{s:.3g} V" for s in own))
    # a step that moved its own node less than the others leaves the system ill-posed
    if abs(np.linalg.det(steps)) < 0.1 * abs(np.prod(own)):
        raise MeasurementError("the steps moved the nodes alike, so the sensitivities are not separable")
    return [float(k) for k in np.linalg.solve(steps, np.diff(frequencies))], [float(s) for s in own]


def phase_shift(reference_time, reference, time, value, start=None, stop=None, min_cycles=4):
    """Phase of value against reference, in radians, from their zero crossings in the window.

    Positive means value leads, so its crossings come earlier. Each crossing of
    the reference is paired with the nearest crossing of value on the same edge,
    which wraps the result into (-pi, pi]. A shift near pi pairs some crossings
    with the cycle before and others with the cycle after, and is rejected. The
    two records need not share a time grid.
    """
    reference_time, reference = _checked(reference_time, reference)
    time, value = _checked(time, value)
    edges = crossings(reference_time, reference, "rise", 0.0, start, stop)
    if edges.size < min_cycles + 1:
        raise MeasurementError(f"{edges.size} rising crossings of the reference, need {min_cycles + 1}")
    period = (edges[-1] - edges[0]) / (edges.size - 1)

    # the shifted record is searched half a period beyond the window
    low = None if start is None else start - period / 2
    high = None if stop is None else stop + period / 2
    offsets = []
    for edge in ("rise", "fall"):
        ours = crossings(reference_time, reference, edge, 0.0, start, stop)
        theirs = crossings(time, value, edge, 0.0, low, high)
        if theirs.size == 0:
            raise MeasurementError(f"value has no {edge} crossing in the window")
        nearest = theirs[np.argmin(np.abs(theirs[None, :] - ours[:, None]), axis=1)]
        offsets.append(ours - nearest)
    offsets = np.concatenate(offsets)
    if np.max(np.abs(offsets)) >= 0.5 * period:
        raise MeasurementError("a crossing lies half a period or more from the reference's, so the shift is ambiguous")
    if np.ptp(offsets) > 0.25 * period:
        raise MeasurementError(f"crossing offsets spread over {np.ptp(offsets) / period:.2f} of a period")
    return float(2 * math.pi * np.mean(offsets) / period)


# PER-CYCLE SERIES AND TONES

def cycle_series(time, reference, value=None, start=None, stop=None):
    """Centre, frequency and (with value) mean of each whole cycle of reference in the window.

    A cycle runs from one rising zero crossing of reference to the next. Returns
    three arrays; the means are None without value.
    """
    edges = crossings(time, reference, "rise", 0.0, start, stop)
    if edges.size < 3:
        raise MeasurementError(f"{edges.size} rising crossings, need 3")
    centres = (edges[:-1] + edges[1:]) / 2
    frequencies = 1.0 / np.diff(edges)
    if value is None:
        return centres, frequencies, None
    time, value = _checked(time, value)
    total = np.concatenate(([0.0], np.cumsum(np.diff(time) * (value[:-1] + value[1:]) / 2)))
    # trapezoid area up to each edge, exact for the linear interpolation of value
    before = np.clip(np.searchsorted(time, edges) - 1, 0, time.size - 2)
    head = np.interp(edges, time, value)
    area = total[before] + (edges - time[before]) * (value[before] + head) / 2
    means = np.diff(area) / np.diff(edges)
    return centres, frequencies, means


def tone_phasor(time, value, frequency, start=None, stop=None, min_periods=0.9):
    """Complex amplitude P of the tone at frequency in value, with value = Re(P exp(j w t)) + a + b t.

    The offset and slope are fitted with the tone, by least squares over the window,
    so a slow drift does not leak into it.
    """
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasurementError("time and value must be finite 1-D arrays of one length")
    if not (math.isfinite(frequency) and frequency > 0):
        raise MeasurementError("the tone frequency must be positive")
    time, value = _window(time, value, start, stop)
    if time.size < 8 or (time[-1] - time[0]) * frequency < min_periods:
        raise MeasurementError(f"the window holds less than {min_periods:g} periods of the tone")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not increase")
    angle = 2 * math.pi * frequency * time
    centre = (time - time.mean()) / (time[-1] - time[0])
    basis = np.column_stack([np.ones_like(time), centre, np.cos(angle), np.sin(angle)])
    fit, *_ = np.linalg.lstsq(basis, value, rcond=None)
    return complex(fit[2], -fit[3])
