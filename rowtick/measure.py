"""Figures taken from simulated waveforms."""

from dataclasses import dataclass

import numpy as np

from .waves import SimulationError


def crossing(time, values, level, start=None, rising=True):
    """Time of the first crossing of level after start, linearly interpolated."""
    keep = time >= (time[0] if start is None else start)
    t, v = time[keep], values[keep]
    above = v >= level if rising else v <= level
    hits = np.nonzero(above[1:] & ~above[:-1])[0]
    if hits.size == 0:
        return None
    k = hits[0]
    return t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def line_deviation(time, values, low, high, points=4000):
    """Largest distance of a rising ramp from its straight-line fit.

    The fit covers the ramp from its first crossing of low to its next
    crossing of high, resampled on a uniform time grid so that the
    simulator's step control does not weight the fit. Returns the
    deviation and the slope, in the units of values and values per second.
    """
    t_low = crossing(time, values, low)
    if t_low is None:
        raise SimulationError(f"the ramp never rises through {low}")
    t_high = crossing(time, values, high, start=t_low)
    if t_high is None:
        raise SimulationError(f"the ramp never reaches {high}")
    grid = np.linspace(t_low, t_high, points)
    ramp = np.interp(grid, time, values)
    slope, offset = np.polyfit(grid, ramp, 1)
    if slope <= 0:
        raise SimulationError("the ramp does not rise")
    return float(np.max(np.abs(ramp - (slope * grid + offset)))), float(slope)


def span_between(time, values, start, stop):
    """Peak-to-peak of values between two times."""
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 2:
        raise SimulationError("no samples in the interval")
    return float(np.ptp(values[keep]))


def settle_time(time, values, start, tolerance):
    """Time from start until values stay within tolerance of their final value.

    tolerance is relative to the final value, and the last sample is taken as
    final. Returns the time and whether the record shows it settled: a record
    still moving in its last fifth gives its own length, a lower bound.
    """
    final = values[-1]
    band = abs(final) * tolerance
    outside = np.nonzero((np.abs(values - final) > band) & (time >= start))[0]
    if outside.size == 0:
        return 0.0, True
    settled = time[outside[-1] + 1]
    if time[-1] - settled < 0.2 * (time[-1] - start):
        return float(time[-1] - start), False
    return float(settled - start), True


def phase_margin(frequency, loop_gain):
    """Phase margin in degrees, and the unity-gain frequency, of a return ratio.

    loop_gain is T with the feedback sign included, so that the closed loop
    goes as 1 / (1 + T): a loop with negative feedback has T real and
    positive at low frequency.
    """
    magnitude = np.abs(loop_gain)
    phase = np.unwrap(np.angle(loop_gain))
    if abs(phase[0]) > np.pi / 2:
        raise SimulationError("the loop gain is not negative feedback at low frequency")
    if magnitude[0] <= 1:
        raise SimulationError("the loop gain is below unity at the lowest frequency")
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise SimulationError("the loop gain never falls to unity")
    k = below[0]
    log_f = np.log10(frequency)
    log_m = np.log10(magnitude)
    fraction = -log_m[k - 1] / (log_m[k] - log_m[k - 1])
    crossing_phase = phase[k - 1] + fraction * (phase[k] - phase[k - 1])
    crossing_frequency = 10 ** (log_f[k - 1] + fraction * (log_f[k] - log_f[k - 1]))
    return float(180.0 + np.degrees(crossing_phase)), float(crossing_frequency)


@dataclass
class Conversion:
    time: float
    code: int
    no_event: bool
    saturated: bool


def conversions(time, done, no_event, saturated, bits, threshold, delay=2e-9):
    """Results of every conversion, read a short delay after each rising done.

    bits lists the code outputs from the most significant down.
    """
    results = []
    t_edge = None
    while True:
        t_edge = crossing(time, done, threshold, start=t_edge)
        if t_edge is None:
            break
        t_read = t_edge + delay
        if t_read > time[-1]:
            raise SimulationError("a conversion finished too close to the end of the record")
        code = 0
        for bit in bits:
            code = 2 * code + int(np.interp(t_read, time, bit) > threshold)
        results.append(Conversion(
            float(t_edge), code,
            bool(np.interp(t_read, time, no_event) > threshold),
            bool(np.interp(t_read, time, saturated) > threshold)))
        t_edge = t_read
    return results
