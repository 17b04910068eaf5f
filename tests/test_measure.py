import math

import numpy as np
import pytest

from rowtick.measure import conversions, crossing, line_deviation, phase_margin, settle_time
from rowtick.waves import SimulationError


def test_line_deviation_of_a_bowed_ramp():
    # v = s t + q t^2 over [0, T]: the best line leaves q T^2 / 6 at the ends
    T, s = 30e-9, 0.055e9
    q = 6 * 1e-3 / T ** 2
    t = np.linspace(-2e-9, T + 5e-9, 20001)
    v = 0.6 + s * t + q * np.clip(t, 0, T) ** 2
    high = 0.6 + s * T + q * T ** 2
    deviation, slope = line_deviation(t, v, 0.6, high)
    assert deviation == pytest.approx(1e-3, rel=0.02)
    assert slope == pytest.approx(s + q * T, rel=0.02)


def test_line_deviation_needs_the_whole_ramp():
    t = np.linspace(0, 1, 100)
    with pytest.raises(SimulationError, match="never reaches"):
        line_deviation(t, 2.0 * t, 0.6, 2.2)
    with pytest.raises(SimulationError, match="never rises"):
        line_deviation(t, 2.0 - t, 0.6, 2.2)


def test_crossing_takes_the_requested_edge():
    t = np.linspace(0, 4, 401)
    v = np.where((t > 1) & (t < 2), 1.0, 0.0)
    assert crossing(t, v, 0.5) == pytest.approx(1.005, abs=0.01)
    assert crossing(t, v, 0.5, rising=False) == pytest.approx(2.0, abs=0.01)


def test_phase_margin_of_two_poles_at_unity():
    # T = wu / (s (1 + s / wu)) crosses unity at x = 0.786 wu with 51.8 degrees
    f = np.logspace(3, 11, 4001)
    wu = 2 * np.pi * 30e6
    s = 2j * np.pi * f
    gain = 1e4 / (1 + s / (wu / 1e4)) / (1 + s / wu)
    margin, unity = phase_margin(f, gain)
    x = math.sqrt((math.sqrt(5) - 1) / 2)
    assert margin == pytest.approx(90 - math.degrees(math.atan(x)), abs=0.3)
    assert unity == pytest.approx(x * 30e6, rel=0.01)


def test_phase_margin_refuses_positive_feedback():
    f = np.logspace(3, 9, 200)
    with pytest.raises(SimulationError, match="not negative feedback"):
        phase_margin(f, -1e3 / (1 + 2j * np.pi * f / 1e5))


def test_settle_time_of_an_exponential():
    t = np.linspace(0, 5e-6, 50001)
    tau, start = 200e-9, 100e-9
    v = 150e-6 * (1 - np.exp(-np.clip(t - start, 0, None) / tau))
    expected = tau * math.log(1 / 1e-3)
    settle, settled = settle_time(t, v, start, 1e-3)
    assert settle == pytest.approx(expected, rel=0.01)
    assert settled


def test_settle_time_of_a_record_still_moving_is_a_lower_bound():
    t = np.linspace(0, 1e-6, 100)
    settle, settled = settle_time(t, 1 + t / 1e-6, 0.1e-6, 1e-3)
    assert settle == pytest.approx(0.9e-6)
    assert not settled


def digital(t, edges, level=1.2):
    v = np.zeros_like(t)
    for start, stop in edges:
        v[(t >= start) & (t < stop)] = level
    return v


def test_conversions_read_code_and_flags():
    t = np.linspace(0, 1e-6, 100001)
    done = digital(t, [(200e-9, 400e-9), (600e-9, 800e-9)])
    first, second = 513, 3
    bits = []
    for k in range(9, -1, -1):
        edges = []
        if first >> k & 1:
            edges.append((150e-9, 450e-9))
        if second >> k & 1:
            edges.append((550e-9, 850e-9))
        bits.append(digital(t, edges))
    no_event = digital(t, [(590e-9, 900e-9)])
    saturated = digital(t, [(190e-9, 450e-9)])
    found = conversions(t, done, no_event, saturated, bits, 0.6)
    assert [c.code for c in found] == [first, second]
    assert [c.no_event for c in found] == [False, True]
    assert [c.saturated for c in found] == [True, False]
    assert found[0].time == pytest.approx(200e-9, abs=1e-10)
