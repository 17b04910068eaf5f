import math

import numpy as np
import pytest

from rowtick import boost_post, channel_post, noise_post, startup_post
from rowtick.channel import OUTPUTS
from rowtick.waves import SimulationError


def write_loop(path, margin_deg, unity=30e6):
    # a dominant pole and a second pole placed for the wanted margin
    f = np.logspace(2, 10, 1601)
    p1, p2 = unity / 1e4, unity / math.tan(math.radians(90 - margin_deg))
    s = 2j * np.pi * f
    gain = 1e4 / (1 + s / (2 * np.pi * p1)) / (1 + s / (2 * np.pi * p2))
    gain *= abs(1 + 1j * unity / p2)
    with open(path, "w") as out:
        for fk, g in zip(f, gain):
            out.write(f"{fk:.6e} {g.real:.9e} {fk:.6e} {g.imag:.9e}\n")


@pytest.mark.parametrize("on, off", [(72.0, 55.0), (55.0, 72.0)])
def test_boost_takes_the_worse_state(tmp_path, on, off):
    write_loop(tmp_path / "boost_on.txt", on)
    write_loop(tmp_path / "boost_off.txt", off)
    figures = boost_post.figures(tmp_path)
    assert figures["phase_margin_deg"] == pytest.approx(min(on, off), abs=0.5)
    assert figures["phase_margin_on_deg"] == pytest.approx(on, abs=0.5)


def test_boost_needs_both_states(tmp_path):
    write_loop(tmp_path / "boost_on.txt", 70.0)
    with pytest.raises(SimulationError):
        boost_post.figures(tmp_path)


def test_white_noise_over_a_window():
    # white current noise d integrated over T has sigma_q = d sqrt(T / 2)
    window = 31.25e-9
    f = np.linspace(0, 1000 / window, 2_000_001)
    density = np.full_like(f, 1e-11)
    charge = noise_post.window_charge_noise(f, density, window)
    assert charge == pytest.approx(1e-11 * math.sqrt(window / 2), rel=0.002)


def test_noise_needs_every_term(tmp_path):
    (tmp_path / "noise_cell.txt").write_text("1e3 1e-11\n1e4 1e-11\n1e5 1e-11\n")
    (tmp_path / "run.log").write_text("cell_current_ua = 150\ntop_capacitance_pf = 3.2\n")
    with pytest.raises(SimulationError, match="noise_comparator.txt"):
        noise_post.figures(tmp_path, 27)
    # 5 nV/sqrt(Hz) of white noise with flicker below 1 MHz, over 1 / (2 ns)
    frequency = np.logspace(3, 9, 61)
    density = 5e-9 * np.sqrt(1 + 1e6 / frequency)
    with open(tmp_path / "noise_comparator.txt", "w") as out:
        for f, d in zip(frequency, density):
            out.write(f"{f:.6e} {d:.6e}\n")
    figures = noise_post.figures(tmp_path, 27)
    kelvin, capacitance = 300.15, 3.2e-12
    volts = 5e-9 / math.sqrt(2e-9)
    assert figures["reset_noise_ps"] == pytest.approx(
        math.sqrt(1.380649e-23 * kelvin * capacitance) / 150e-6 * 1e12, rel=1e-6)
    assert figures["comparator_noise_uv"] == pytest.approx(volts * 1e6, rel=0.02)
    assert figures["comparator_noise_ps"] == pytest.approx(volts * capacitance / 150e-6 * 1e12, rel=0.02)


def test_intended_current_follows_the_trim_law():
    assert startup_post.intended_current(16, 0.0) == pytest.approx(150.58e-6, rel=1e-3)
    assert startup_post.intended_current(0, 0.0) == pytest.approx(132e-6, rel=1e-6)
    assert startup_post.intended_current(31, 2.0) == pytest.approx(9.9e-6 * 15 * 1.12, rel=1e-6)


def write_channel(path, codes, flags, tail=60e-9, vddd=1.2):
    """A channel record with a done pulse for each (code, no_event, saturated)."""
    t = np.arange(0, 200e-9 * len(codes) + tail, 0.5e-9)
    columns = {name: np.zeros_like(t) for name in OUTPUTS}
    for k, (code, (no_event, saturated)) in enumerate(zip(codes, flags)):
        start, done_at, stop = 200e-9 * k + 20e-9, 200e-9 * k + 100e-9, 200e-9 * (k + 1) + 10e-9
        hold = (t >= start) & (t < stop)
        columns["done"][(t >= done_at) & (t < stop)] = vddd
        columns["no_event"][hold] = vddd * no_event
        columns["saturated"][hold] = vddd * saturated
        for bit in range(10):
            columns[f"code{bit}"][hold] = vddd * (code >> bit & 1)
    with open(path, "w") as out:
        for row in range(len(t)):
            out.write(" ".join(f"{t[row]:.6e} {columns[name][row]:.4g}" for name in OUTPUTS) + "\n")


def channel_dir(tmp_path, codes, flags, reset_level=1.2, lowest=0.0):
    write_channel(tmp_path / "channel_out.txt", codes, flags)
    (tmp_path / "run.log").write_text(
        f"win_rst_in_reset = {reset_level}\nwin_rst_lowest = {lowest}\ncharge_power_mw = 0.9\n")
    return tmp_path


def test_channel_figures(tmp_path):
    run = channel_dir(tmp_path, [45, 948, 477, 0], [(0, 0), (0, 0), (0, 0), (1, 0)])
    figures = channel_post.figures(run, 1.2)
    assert figures["span_codes"] == 903
    assert figures["interval_15ns_raw_codes"] == 432
    assert figures["early_event_no_event"] == 1
    assert figures["full_saturated"] == 0


def test_channel_full_saturation_gives_no_span(tmp_path):
    run = channel_dir(tmp_path, [45, 1023, 477, 0], [(0, 0), (0, 1), (0, 0), (1, 0)])
    figures = channel_post.figures(run, 1.2)
    assert figures["full_saturated"] == 1
    assert "span_codes" not in figures


def test_channel_refuses_a_saturated_zero(tmp_path):
    run = channel_dir(tmp_path, [0, 948, 477, 0], [(0, 1), (0, 0), (0, 0), (1, 0)])
    with pytest.raises(SimulationError, match="zero conversion saturated"):
        channel_post.figures(run, 1.2)


@pytest.mark.parametrize("reset_level, lowest", [(0.0, 0.0), (1.2, 1.2)])
def test_channel_refuses_a_dead_cosimulation(tmp_path, reset_level, lowest):
    run = channel_dir(tmp_path, [45, 948, 477, 0], [(0, 0)] * 3 + [(1, 0)], reset_level, lowest)
    with pytest.raises(SimulationError, match="co-simulation"):
        channel_post.figures(run, 1.2)


def test_channel_refuses_a_missing_conversion(tmp_path):
    run = channel_dir(tmp_path, [45, 948, 477], [(0, 0)] * 3)
    with pytest.raises(SimulationError, match="3 conversions"):
        channel_post.figures(run, 1.2)


def test_channel_refuses_a_full_period_with_no_event(tmp_path):
    run = channel_dir(tmp_path, [45, 0, 477, 0], [(0, 0), (1, 0), (0, 0), (1, 0)])
    with pytest.raises(SimulationError, match="full conversion ended with no_event"):
        channel_post.figures(run, 1.2)
