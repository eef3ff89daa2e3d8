import math
from dataclasses import dataclass

import numpy as np


class MeasurementError(Exception):
    pass


class NotBracketed(MeasurementError):
    pass


@dataclass(frozen=True)
class Frequency:
    hz: float
    bound: bool = False

    def describe(self):
        if self.bound:
            return f"below {self.hz / 1e6:.4g} MHz (bound: fewer than two rising edges in the window)"
        return f"{self.hz / 1e6:.6g} MHz"


def _checked(*arrays):
    out = [np.asarray(a, dtype=float) for a in arrays]
    size = len(out[0])
    for a in out:
        if a.ndim != 1 or len(a) != size:
            raise MeasurementError("waveform columns differ in length")
        if not np.all(np.isfinite(a)):
            raise MeasurementError("waveform holds a value that is not finite")
    if size < 2:
        raise MeasurementError("waveform has fewer than two points")
    if np.any(np.diff(out[0]) < 0):
        raise MeasurementError("time does not increase")
    return out


def rising_edges(time, value, threshold, hysteresis=0.0):
    """Times where value crosses threshold upward, interpolated between samples.

    After an edge, the next one counts only once value has fallen below threshold - hysteresis.
    """
    time, value = _checked(time, value)
    edges = []
    armed = value[0] < threshold
    for k in range(1, len(value)):
        if not armed:
            armed = value[k] < threshold - hysteresis
            continue
        if value[k - 1] < threshold <= value[k]:
            share = (threshold - value[k - 1]) / (value[k] - value[k - 1])
            edges.append(time[k - 1] + share * (time[k] - time[k - 1]))
            armed = False
    return np.array(edges)


def window_frequency(edges, start, stop):
    """Frequency from the rising edges in [start, stop].

    With fewer than two edges, a clock of frequency f would still have put floor(f * width) edges
    in the window, so f < 2 / width is returned as a bound.
    """
    if not stop > start:
        raise MeasurementError("empty window")
    edges = np.asarray(edges, dtype=float)
    inside = edges[(edges >= start) & (edges <= stop)]
    if len(inside) < 2:
        return Frequency(2.0 / (stop - start), bound=True)
    return Frequency((len(inside) - 1) / (inside[-1] - inside[0]))


def cycles_at(edges, times):
    """Cycle count at the given times, interpolated linearly between rising edges."""
    edges = np.asarray(edges, dtype=float)
    times = np.asarray(times, dtype=float)
    if len(edges) < 2:
        raise MeasurementError("fewer than two rising edges")
    if np.any(times < edges[0]) or np.any(times > edges[-1]):
        raise MeasurementError("window reaches beyond the first or last rising edge")
    return np.interp(times, edges, np.arange(len(edges), dtype=float))


def mean_frequency(edges, start, stop):
    """Mean frequency over [start, stop], counting fractions of a cycle at both ends."""
    if not stop > start:
        raise MeasurementError("empty window")
    first, last = cycles_at(edges, [start, stop])
    return (last - first) / (stop - start)


def frequency_error_pct(edges, start, stop, target):
    return abs(mean_frequency(edges, start, stop) / target - 1.0) * 100.0


def lock_time(edges, target, reference_period, window_cycles, tolerance_pct, stop):
    """End of the first window of window_cycles reference cycles within tolerance_pct of target
    after which every later window is within it too.

    Windows end on multiples of the reference period and slide by one cycle up to stop. Returns
    None when the last window misses.
    """
    edges = np.asarray(edges, dtype=float)
    if len(edges) < 2:
        raise MeasurementError("fewer than two rising edges")
    width = window_cycles * reference_period
    first_end = max(width + edges[0], 0.0)
    first_index = math.ceil(first_end / reference_period - 1e-9)
    last_index = math.floor(stop / reference_period + 1e-9)
    if last_index < first_index:
        raise MeasurementError("run too short for one window")
    ends = np.arange(first_index, last_index + 1) * reference_period
    errors = np.array([frequency_error_pct(edges, end - width, end, target) for end in ends])
    good = errors <= tolerance_pct
    if not good[-1]:
        return None
    failing = np.nonzero(~good)[0]
    index = failing[-1] + 1 if len(failing) else 0
    return float(ends[index])


def largest_window_error(edges, target, reference_period, window_cycles, start, stop):
    """Largest error (%) from target of the mean frequency over every window of window_cycles
    reference cycles that begins at start or a whole number of reference periods after it and ends
    by stop."""
    width = window_cycles * reference_period
    count = math.floor((stop - start - width) / reference_period + 1e-9) + 1
    if count < 1:
        raise MeasurementError("run too short for one window after the start")
    starts = start + np.arange(count) * reference_period
    return max(frequency_error_pct(edges, begin, begin + width, target) for begin in starts)


def peak_excursion(time, value, edges, before, after):
    """Largest deviation, signed, of value averaged over each period between edges inside the
    window after from its mean over the periods inside the window before (each a (start, stop) pair)."""
    edges = np.asarray(edges, dtype=float)
    means = []
    for start, stop in (before, after):
        inside = edges[(edges >= start) & (edges <= stop)]
        if len(inside) < 3:
            raise MeasurementError("fewer than three rising edges in an excursion window")
        means.append(period_averages(time, value, inside))
    deviation = means[1] - np.mean(means[0])
    return float(deviation[np.argmax(np.abs(deviation))])


def cycles_per_period(clock_edges, divided_edges, start):
    """Clock edges between each pair of consecutive divided-clock edges after start."""
    clock = np.asarray(clock_edges, dtype=float)
    divided = np.asarray(divided_edges, dtype=float)
    divided = divided[divided >= start]
    if len(divided) < 2:
        raise MeasurementError("fewer than two divided-clock edges after the start")
    return np.diff(np.searchsorted(clock, divided))


def period_averages(time, value, edges):
    """Mean of value over each interval between consecutive edges."""
    time, value = _checked(time, value)
    edges = np.asarray(edges, dtype=float)
    if len(edges) < 2:
        raise MeasurementError("fewer than two rising edges")
    if edges[0] < time[0] or edges[-1] > time[-1]:
        raise MeasurementError("edges fall outside the waveform")
    area = np.concatenate(([0.0], np.cumsum(np.diff(time) * (value[1:] + value[:-1]) / 2.0)))
    at_edges = np.interp(edges, time, area)
    return np.diff(at_edges) / np.diff(edges)


def ripple(time, value, edges, start, stop):
    """Peak-to-peak of value averaged over each period between edges inside [start, stop]."""
    edges = np.asarray(edges, dtype=float)
    inside = edges[(edges >= start) & (edges <= stop)]
    if len(inside) < 3:
        raise MeasurementError("fewer than three rising edges in the ripple window")
    averages = period_averages(time, value, inside)
    return float(np.max(averages) - np.min(averages))


def window_mean(time, value, start, stop):
    """Time average of value over [start, stop] (trapezoidal)."""
    time, value = _checked(time, value)
    if not stop > start:
        raise MeasurementError("empty window")
    if start < time[0] or stop > time[-1]:
        raise MeasurementError("window reaches beyond the waveform")
    return window_integral(time, value, start, stop) / (stop - start)


def window_integral(time, value, start, stop):
    time, value = _checked(time, value)
    if start < time[0] or stop > time[-1]:
        raise MeasurementError("window reaches beyond the waveform")
    inner = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inner], [stop]))
    samples = np.interp(points, time, value)
    return float(np.sum(np.diff(points) * (samples[1:] + samples[:-1]) / 2.0))


def phase_offsets(reference_edges, feedback_edges, start, stop):
    """Feedback edge time less reference edge time, for each reference edge in [start, stop].

    Each reference edge is paired with the nearest feedback edge, so the offset is positive when
    feedback lags. Both clocks must run through the window.
    """
    reference = np.asarray(reference_edges, dtype=float)
    feedback = np.asarray(feedback_edges, dtype=float)
    reference = reference[(reference >= start) & (reference <= stop)]
    if len(reference) < 2 or len(feedback) < 2:
        raise MeasurementError("fewer than two reference or feedback edges in the window")
    index = np.clip(np.searchsorted(feedback, reference), 1, len(feedback) - 1)
    before, after = feedback[index - 1], feedback[index]
    nearest = np.where(np.abs(after - reference) < np.abs(reference - before), after, before)
    spacing = float(np.median(np.diff(reference)))
    offsets = nearest - reference
    if np.any(np.abs(offsets) > spacing / 2):
        raise MeasurementError("a reference edge has no feedback edge within half a period")
    return offsets


def duty_cycle(time, value, threshold, start, stop):
    """Mean share of each period spent above threshold, over the complete pulses that start in [start, stop]."""
    pulses = [(rise, fall) for rise, fall in high_pulses(time, value, threshold) if start <= rise <= stop]
    if len(pulses) < 2:
        raise MeasurementError("fewer than two complete pulses in the window")
    rises = np.array([rise for rise, _ in pulses])
    widths = np.array([fall - rise for rise, fall in pulses])
    return float(np.mean(widths[:-1] / np.diff(rises)))


def timing_spur_dbc(edges, start, stop, modulation):
    """Sideband at the modulation frequency, in dBc, from the timing of the rising edges in [start, stop].

    The edge times are fitted by least squares with a constant period and a sinusoid at the
    modulation frequency together. The sinusoid's amplitude, over the period, gives the peak phase
    deviation phi, and the sideband is phi / 2.
    """
    edges = np.asarray(edges, dtype=float)
    inside = edges[(edges >= start) & (edges <= stop)]
    if len(inside) < 8:
        raise MeasurementError("fewer than eight rising edges in the spur window")
    count = np.arange(len(inside), dtype=float)
    slope, intercept = np.polyfit(count, inside, 1)
    angle = 2 * np.pi * modulation * (intercept + slope * count)
    basis = np.column_stack((np.ones_like(count), count, np.cos(angle), np.sin(angle)))
    solution, *_ = np.linalg.lstsq(basis, inside - inside[0], rcond=None)
    deviation = 2 * np.pi * math.hypot(solution[2], solution[3]) / solution[1]
    if not deviation > 0:
        raise MeasurementError("edge timing holds no component at the modulation frequency")
    return 20.0 * math.log10(deviation / 2)


def high_pulses(time, value, threshold):
    """(rise, fall) times of each complete pulse above threshold."""
    time, value = _checked(time, value)
    above = value >= threshold
    pulses = []
    rise = None
    for k in range(1, len(value)):
        if above[k] == above[k - 1]:
            continue
        share = (threshold - value[k - 1]) / (value[k] - value[k - 1])
        crossing = time[k - 1] + share * (time[k] - time[k - 1])
        if above[k]:
            rise = crossing
        elif rise is not None:
            pulses.append((rise, crossing))
            rise = None
    return pulses


def mean_width(time, value, threshold, start=None, stop=None):
    """Mean width of the complete pulses above threshold, of those that rise in [start, stop] where given."""
    pulses = [(rise, fall) for rise, fall in high_pulses(time, value, threshold)
              if (start is None or rise >= start) and (stop is None or rise <= stop)]
    if not pulses:
        raise MeasurementError("no complete pulse")
    return float(np.mean([fall - rise for rise, fall in pulses]))


def updown_offset(time, up, down, threshold):
    """Mean up pulse width less mean down pulse width: positive when the reference leads."""
    return mean_width(time, up, threshold) - mean_width(time, down, threshold)


def _sorted_curve(offsets, charges):
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if offsets.ndim != 1 or offsets.shape != charges.shape or len(offsets) < 2:
        raise MeasurementError("offsets and charges must be two equal columns")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(charges))):
        raise MeasurementError("charge curve holds a value that is not finite")
    order = np.argsort(offsets, kind="stable")
    offsets, charges = offsets[order], charges[order]
    if np.any(np.diff(offsets) == 0):
        raise MeasurementError("an offset appears twice")
    return offsets, charges


def reversals(offsets, charges):
    """Steps of the charge curve, in order of offset, where the net charge falls."""
    offsets, charges = _sorted_curve(offsets, charges)
    return int(np.sum(np.diff(charges) < 0))


def slope_ratio(offsets, charges, near=10e-12, far=100e-12, far_step=25e-12):
    """Slope within near of zero over the slope at far, the smaller of the two sides.

    A curve that falls at the far offset still gives a ratio; its sign errors are counted by
    reversals and wrong_sign.
    """
    offsets, charges = _sorted_curve(offsets, charges)
    if offsets[0] > -far or offsets[-1] < far:
        raise MeasurementError("charge curve does not reach the far offset on both sides")

    def q(x):
        return np.interp(x, offsets, charges)

    ratios = []
    for side in (1.0, -1.0):
        inner = (q(side * near) - q(0.0)) / (side * near)
        outer = (q(side * far) - q(side * (far - far_step))) / (side * far_step)
        if outer == 0:
            raise MeasurementError("charge curve is flat at the far offset")
        ratios.append(inner / outer)
    return float(min(ratios))


def wrong_sign(offsets, charges, beyond=25e-12):
    """Offsets at or beyond the given distance from zero whose net charge has the wrong sign.

    A positive offset (reference ahead of feedback) must give positive charge into the control node.
    """
    offsets, charges = _sorted_curve(offsets, charges)
    outside = np.abs(offsets) >= beyond * (1 - 1e-9)
    return int(np.sum(outside & (np.sign(charges) != np.sign(offsets))))


def resample(offsets, charges, at, reach):
    """The charge curve read at the offsets in at, by straight lines between its points, the end
    segments carried on by at most reach past the outermost points."""
    offsets, charges = _sorted_curve(offsets, charges)
    at = np.asarray(at, dtype=float)
    if at.min() < offsets[0] - reach or at.max() > offsets[-1] + reach:
        raise MeasurementError(f"the curve's points do not come within {reach:.3g} of its ends")
    values = np.interp(at, offsets, charges)
    for end, inner, outside in ((0, 1, at < offsets[0]), (-1, -2, at > offsets[-1])):
        slope = (charges[end] - charges[inner]) / (offsets[end] - offsets[inner])
        values[outside] = charges[end] + slope * (at[outside] - offsets[end])
    return values


def zero_crossing(offsets, charges):
    """Offset at which the net charge first crosses zero, interpolated between points."""
    offsets, charges = _sorted_curve(offsets, charges)
    for k in range(len(charges) - 1):
        low, high = charges[k], charges[k + 1]
        if low == 0:
            return float(offsets[k])
        if low < 0 < high or high < 0 < low:
            return float(offsets[k] + (offsets[k + 1] - offsets[k]) * low / (low - high))
    if charges[-1] == 0:
        return float(offsets[-1])
    raise MeasurementError("net charge does not cross zero")


def _relative_mismatch(up, down):
    """(up - down) over their mean, for currents given as positive magnitudes, as an array."""
    up = np.atleast_1d(np.asarray(up, dtype=float))
    down = np.atleast_1d(np.asarray(down, dtype=float))
    if up.shape != down.shape or up.size == 0:
        raise MeasurementError("up and down currents must be two equal columns")
    if not (np.all(np.isfinite(up)) and np.all(np.isfinite(down))):
        raise MeasurementError("pump current is not finite")
    if np.any(up <= 0) or np.any(down <= 0):
        raise MeasurementError("pump currents must be positive magnitudes")
    return (up - down) / ((up + down) / 2.0)


def mismatch_pct(up, down):
    """Worst of abs(up - down) over their mean, in %, for currents given as positive magnitudes."""
    return float(np.max(np.abs(_relative_mismatch(up, down))) * 100.0)


def signed_mismatch_pct(up, down):
    """(up - down) over their mean, in %, for one pair of currents given as positive magnitudes."""
    mismatch = _relative_mismatch(up, down)
    if mismatch.size != 1:
        raise MeasurementError("the signed mismatch takes one pair of currents")
    return float(mismatch[0] * 100.0)


def locate(probe, low, high, target, tolerance, most=30):
    """Control voltage at which probe(v), a rising Frequency, meets target, and the log of probes.

    The target must be bracketed: below it at low and above it at high. Bounds count only where
    they decide the side. The bracket shrinks by false position with the Illinois rule (the end
    kept twice in a row has its distance from the target halved), and each probe stays at least
    tolerance/2 inside the bracket, so the last step closes it. The answer is the straight line's
    crossing between the bracket's ends once it is no wider than tolerance, or its middle where
    the low end is a bound. Fails after most probes.
    """
    log = []

    def side(voltage):
        result = probe(voltage)
        log.append((voltage, result))
        if result.bound:
            if result.hz <= target:
                return -1, None
            raise MeasurementError(f"probe at {voltage:.4f} V gave only a bound {result.describe()}, which decides nothing")
        return (-1 if result.hz < target else 1), result.hz - target

    if tolerance <= 0 or not low < high:
        raise MeasurementError(f"no search between {low:.4g} and {high:.4g} V to {tolerance:.3g} V")
    sign, low_gap = side(low)
    if sign != -1:
        raise NotBracketed(f"frequency at the low end ({low:.3f} V) is not below the target")
    sign, high_gap = side(high)
    if sign != 1:
        raise NotBracketed(f"frequency at the high end ({high:.3f} V) is not above the target")
    # gaps as measured, and as weighted by the Illinois rule
    weighted_low, weighted_high, moved = low_gap, high_gap, 0
    while high - low > tolerance:
        if len(log) >= most:
            raise MeasurementError(f"no bracket of {tolerance * 1e3:.3g} mV after {most} probes")
        if weighted_low is None:
            middle = (low + high) / 2.0
        else:
            middle = low + weighted_low * (low - high) / (weighted_high - weighted_low)
            middle = min(max(middle, low + tolerance / 2.0), high - tolerance / 2.0)
        sign, gap = side(middle)
        if sign < 0:
            low, low_gap, weighted_low = middle, gap, gap
            if moved < 0:
                weighted_high /= 2.0
            moved = -1
        else:
            high, high_gap, weighted_high = middle, gap, gap
            if moved > 0 and weighted_low is not None:
                weighted_low /= 2.0
            moved = 1
    if low_gap is None:
        return (low + high) / 2.0, log
    return low + low_gap * (low - high) / (high_gap - low_gap), log


def ring_phase_noise(frequency, offset, stage_jitter, stages):
    """Single-sideband phase noise (1/Hz) of a ring from the timing jitter of one stage transition.

    Each period holds 2 * stages transitions, taken as independent, so the period jitter is
    sigma_T^2 = 2 N sigma_stage^2, and free-running accumulation gives L = f0^3 sigma_T^2 / df^2.
    """
    if frequency <= 0 or offset <= 0 or stage_jitter <= 0 or stages < 1:
        raise MeasurementError("phase noise needs a positive frequency, offset, jitter and stage count")
    return frequency**3 * 2 * stages * stage_jitter**2 / offset**2


def tuning_phase_noise(sensitivity, density, offset):
    """Single-sideband phase noise (1/Hz) from white noise density (V/rtHz) on a tuning input of
    the given sensitivity (Hz/V): L = (K v_n)^2 / (2 df^2)."""
    if sensitivity < 0 or density < 0 or offset <= 0:
        raise MeasurementError("tuning noise needs a sensitivity, a density and a positive offset")
    return (sensitivity * density) ** 2 / (2 * offset**2)


def noise_share(contributions, total, selected):
    """Share of the output noise power that the selected contributors make, from densities in V/rtHz.

    The contributions must add up in power to the total within 1%, so a contributor that was not
    read cannot pass unseen.
    """
    if not contributions or not total > 0:
        raise MeasurementError("noise summary holds no contributions or no total")
    missing = [name for name in selected if name not in contributions]
    if missing or not selected:
        raise MeasurementError(f"noise summary lacks {', '.join(missing) or 'the selected contributors'}")
    power = sum(value**2 for value in contributions.values())
    if abs(math.sqrt(power) / total - 1) > 0.01:
        raise MeasurementError(f"contributions add up to {math.sqrt(power):.4g} V/rtHz against a total of {total:.4g}")
    return sum(contributions[name] ** 2 for name in selected) / total**2


def dbc(value):
    if not value > 0:
        raise MeasurementError("phase noise must be positive")
    return 10.0 * math.log10(value)


def integrated_jitter(edges, low, high):
    """RMS time error (s) of a clock's rising edges within the offset band [low, high] (Hz).

    The time error is each edge less the straight line fitted through all of them, sampled once a
    period. Its one-sided spectrum, from a Hann-windowed FFT, is summed over the band.
    """
    edges = np.asarray(edges, dtype=float)
    if len(edges) < 16 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise MeasurementError("jitter needs at least 16 rising edges in rising order")
    if not 0 < low < high:
        raise MeasurementError("jitter band must be positive and rising")
    index = np.arange(len(edges), dtype=float)
    period, offset = np.polyfit(index, edges, 1)
    if edges[-1] - edges[0] < 1.0 / low:
        raise MeasurementError(f"record of {(edges[-1] - edges[0]) * 1e6:.4g} us is shorter than 1/{low:g} Hz")
    if high > 0.5 / period:
        raise MeasurementError("jitter band reaches beyond half the clock frequency")
    error = edges - (offset + period * index)
    window = np.hanning(len(error))
    spectrum = np.abs(np.fft.rfft(error * window)) ** 2 * 2 * period / np.sum(window**2)
    frequency = np.fft.rfftfreq(len(error), d=period)
    band = (frequency >= low) & (frequency <= high)
    return math.sqrt(np.sum(spectrum[band]) / (len(error) * period))


def phase_noise_spectrum(edges, segment):
    """Single-sideband phase noise (1/Hz) of a clock from its rising edges, against offset (Hz).

    The time error against the straight line through all edges is cut into Hann-windowed segments
    of the given number of edges, half overlapped, whose one-sided spectra are averaged (Welch).
    L(f) is half the phase spectrum, (2 pi f0)^2 S_t(f) / 2.
    """
    edges = np.asarray(edges, dtype=float)
    if segment < 16 or len(edges) < 2 * segment or np.any(np.diff(edges) <= 0):
        raise MeasurementError("phase noise needs two segments of rising edges in rising order")
    index = np.arange(len(edges), dtype=float)
    period, offset = np.polyfit(index, edges, 1)
    error = edges - (offset + period * index)
    window = np.hanning(segment)
    starts = range(0, len(error) - segment + 1, segment // 2)
    spectra = []
    for start in starts:
        piece = error[start:start + segment]
        piece = piece - np.mean(piece)
        spectra.append(np.abs(np.fft.rfft(piece * window)) ** 2 * 2 * period / np.sum(window**2))
    frequency = np.fft.rfftfreq(segment, d=period)
    timing = np.mean(spectra, axis=0)
    return frequency[1:], (2 * math.pi / period) ** 2 * timing[1:] / 2
