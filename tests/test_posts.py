import math

import numpy as np
import pytest

from rowtick import boost_post, channel_post, noise_post, startup_post, waves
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


def write_rppd(path, resistance, scale=1.0, kelvin=300.15):
    # onoise at the lone resistor, and inoise referred through its own resistance
    thermal = math.sqrt(4 * 1.380649e-23 * kelvin * resistance) * scale
    with open(path, "w") as out:
        for f in (1e5, 1e6):
            out.write(f"{f:.6e} {thermal:.6e} {f:.6e} {thermal / resistance:.6e}\n")


def test_rppd_ratio_against_thermal_noise(tmp_path):
    write_rppd(tmp_path / "noise_rppd.txt", 15.4e3)
    assert noise_post.rppd_ratio(tmp_path, 300.15) == pytest.approx(1.0, rel=1e-4)
    write_rppd(tmp_path / "noise_rppd.txt", 15.4e3, scale=0.5)
    assert noise_post.rppd_ratio(tmp_path, 300.15) == pytest.approx(0.5, rel=1e-4)


def test_noise_refuses_a_silent_resistor(tmp_path):
    (tmp_path / "noise.log").write_text("cell_current_ua = 150\ntop_capacitance_pf = 3.2\n")
    with pytest.raises(SimulationError, match="noise_stages.log"):
        noise_post.figures(tmp_path, 27, 3.3)
    (tmp_path / "noise_stages.log").write_text("ramp_current_ua = 70\n")
    (tmp_path / "noise_window.log").write_text("")
    with pytest.raises(SimulationError, match="noise_rppd.txt"):
        noise_post.figures(tmp_path, 27, 3.3)
    write_rppd(tmp_path / "noise_rppd.txt", 15.4e3, scale=1e-3)
    with pytest.raises(SimulationError, match="thermal noise"):
        noise_post.figures(tmp_path, 27, 3.3)


def test_held_noise_against_hand_figures():
    # 3 pF held at 300 K: 37.15 uV; on a 3.1 pF plate 115.2 fC, 0.768 ps at 150 uA
    assert noise_post.held_noise(300.0, 3e-12, 3.1e-12, 150e-6) == pytest.approx(0.7678e-12, rel=1e-3)
    # a smaller hold is noisier, a larger current quieter
    assert noise_post.held_noise(300.0, 0.75e-12, 3.1e-12, 150e-6) == pytest.approx(2 * 0.7678e-12, rel=1e-3)
    assert noise_post.held_noise(300.0, 3e-12, 3.1e-12, 300e-6) == pytest.approx(0.3839e-12, rel=1e-3)


def test_integration_time_from_strobe_to_latch():
    # strobe at 1 ns, dp and dn falling 0.35 V/ns from then: 0.7 V after 2 ns
    time = np.linspace(0, 10e-9, 10001)
    strobe = np.where(time > 1e-9, 3.3, 0.0)
    fall = np.clip(3.3 - 0.35e9 * (time - 1e-9), 0, 3.3)
    assert noise_post.integration_time(time, strobe, fall, fall + 0.1, 3.3) == pytest.approx(2.14e-9, rel=0.01)
    assert noise_post.integration_time(time, strobe, fall + 0.1, fall, 3.3) == pytest.approx(2.14e-9, rel=0.01)
    with pytest.raises(SimulationError, match="never strobed"):
        noise_post.integration_time(time, np.zeros_like(time), fall, fall, 3.3)
    with pytest.raises(SimulationError, match="never took over"):
        noise_post.integration_time(time, strobe, np.full_like(time, 3.3), np.full_like(time, 3.3), 3.3)


@pytest.mark.parametrize("winner", ["dp", "dn"])
def test_decision_time_from_strobe_to_latch_split(winner):
    # strobe at 1 ns, one latch side falls 1 V/ns from 2 ns: 1.65 V apart at 3.65 ns
    time = np.linspace(0, 20e-9, 20001)
    strobe = np.where(time > 1e-9, 3.3, 0.0)
    held = np.full_like(time, 3.3)
    falling = np.clip(3.3 - 1e9 * (time - 2e-9), 0, 3.3)
    dp, dn = (falling, held) if winner == "dp" else (held, falling)
    assert noise_post.decision_time(time, strobe, dp, dn, 3.3) == pytest.approx(2.65e-9, abs=2e-12)
    with pytest.raises(SimulationError, match="never decided"):
        noise_post.decision_time(time, strobe, held, held, 3.3)


def ramp(time, start, slope, supply=3.3):
    return np.clip(slope * (time - start), 0, supply)


def test_stage_jitter_is_the_noise_over_the_input_slope():
    # input rising 1 V/ns through a 1.5 V threshold, output rising 10 V/ns after it
    time = np.linspace(0, 10e-9, 100001)
    waves = {"a": ramp(time, 1e-9, 1e9), "b": ramp(time, 2.6e-9, 10e9), "c": ramp(time, 3e-9, 2e9)}
    frequency = np.linspace(0, 2e12, 400001)
    density = np.full_like(frequency, 4e-9)
    spectra = {"slow": (frequency, density), "fast": (frequency, 2 * density)}
    path = [("a", "b", "slow"), ("b", "c", "fast")]
    out = noise_post.stage_jitter(time, waves, path, 0.5e-9, {"slow": 1.5, "fast": 1.5}, spectra, 3.3)
    settle_b, settle_c = 1.65 / 10e9, 1.65 / 2e9
    assert out[0] == pytest.approx(4e-9 / math.sqrt(2 * settle_b) / 1e9, rel=0.01)
    assert out[1] == pytest.approx(8e-9 / math.sqrt(2 * settle_c) / 10e9, rel=0.01)


def test_edge_takes_the_first_crossing_either_way():
    time = np.linspace(0, 10e-9, 10001)
    falling = 3.3 - ramp(time, 2e-9, 1e9)
    t_cross, slope = noise_post.edge(time, falling, 1.65, 0.0)
    assert t_cross == pytest.approx(3.65e-9, rel=1e-3)
    assert slope == pytest.approx(-1e9, rel=1e-3)
    with pytest.raises(SimulationError, match="no crossing"):
        noise_post.edge(time, falling, 1.65, 5e-9)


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


def test_noise_deck_repeated_with_the_next_shunt(tmp_path, monkeypatch):
    root = tmp_path / "root"
    (root / "benches").mkdir(parents=True)
    for name in noise_post.DECKS:
        (root / "benches" / f"{name}.sp").write_text(f"* {name}\n.option rshunt=1e12\n.end\n")
    runs = []

    def fake_run(workdir, name):
        text = (workdir / f"{name}.sp").read_text()
        runs.append((name, text))
        if name == "noise_window" and "rshunt=1e12" in text:
            return "Error: Transient op failed, timestep too small", 1
        return "", 0

    monkeypatch.setattr(waves, "run_deck", fake_run)
    noise_post.simulate(tmp_path, root, "header.spice", "cells.spice")
    window = [text for name, text in runs if name == "noise_window"]
    assert len(window) == 2 and "rshunt=1e11" in window[1]


def test_noise_deck_that_never_converges_fails(tmp_path, monkeypatch):
    root = tmp_path / "root"
    (root / "benches").mkdir(parents=True)
    for name in noise_post.DECKS:
        (root / "benches" / f"{name}.sp").write_text(f"* {name}\n.option rshunt=1e12\n.end\n")
    monkeypatch.setattr(waves, "run_deck",
                        lambda workdir, name: ("Error: Transient op failed, timestep too small", 1))
    with pytest.raises(SimulationError):
        noise_post.simulate(tmp_path, root, "header.spice", "cells.spice")


def preamp_spectrum(gain, level=100e-9, corner=1e8):
    # white output noise up to a brick-wall corner, referred to the input by a flat gain
    f = np.logspace(3, 10, 7001)
    output = np.where(f <= corner, level, 0.0)
    return f, output, output / gain


def test_comparator_noise_from_preamp_and_latch():
    # 100 nV/sqrt(Hz) to 100 MHz is 1 mV at the output, 0.1 mV in at a gain of 10;
    # 1 nV/sqrt(Hz) over 0.1 ns is 70.7 uV at the latch, 7.07 uV in
    f, output, referred = preamp_spectrum(10.0)
    latch = np.full_like(f, 1e-9)
    total, gain, preamp, own = noise_post.comparator_noise(f, output, referred, f, latch, 1e-10)
    assert gain == pytest.approx(10.0)
    assert preamp == pytest.approx(1e-4, rel=0.01)
    assert own == pytest.approx(7.07e-6, rel=0.01)
    assert total == pytest.approx(math.hypot(1e-4, 7.07e-6), rel=0.01)


def test_comparator_noise_falls_with_the_gain():
    f, output, referred = preamp_spectrum(20.0)
    latch = np.full_like(f, 1e-9)
    _, gain, preamp, own = noise_post.comparator_noise(f, output, referred, f, latch, 1e-10)
    assert gain == pytest.approx(20.0)
    assert preamp == pytest.approx(5e-5, rel=0.01)
    assert own == pytest.approx(3.54e-6, rel=0.01)


@pytest.mark.parametrize("swap", [False, True])
def test_preamp_gain_refuses_a_garbled_spectrum(swap):
    f, output, referred = preamp_spectrum(10.0)
    if swap:
        # output and referred columns swapped: a gain of 0.1
        with pytest.raises(SimulationError, match="gain of 0.1"):
            noise_post.preamp_gain(f, referred, output)
    else:
        with pytest.raises(SimulationError, match="gain band"):
            noise_post.preamp_gain(f[f > 1e7], output[f > 1e7], referred[f > 1e7])
