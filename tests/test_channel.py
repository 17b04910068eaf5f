import re

import pytest

from rowtick import channel, waves
from rowtick.channel import DONE, FIRST_ARM, GAP, WARM, Request, falling, rising


def source_points(text, name):
    """(time, value) pairs of a pwl source in the deck text."""
    body = re.search(rf"^{name} \S+ 0 pwl\(([^)]*)\)", text, re.M).group(1)
    fields = body.split()
    return [(float(fields[k].rstrip("n")) * 1e-9, float(fields[k + 1])) for k in range(0, len(fields), 2)]


def test_conversions_follow_each_other_by_their_own_length():
    requests = [Request("zero"), Request("measure", 15e-9), Request("full")]
    text, stop = channel.stimulus(requests, 16, 3.3, 1.2)
    measure_arm = FIRST_ARM + DONE["zero"] + GAP
    full_arm = measure_arm + DONE["measure"] + GAP
    assert stop == pytest.approx(rising(full_arm + DONE["full"] + 1))

    # the event rises 15 ns before the stop edge, after the warm-up
    event = source_points(text, "vev")
    t_event = next(t for t, v in event if v > 0) - channel.EDGE
    assert t_event == pytest.approx(rising(measure_arm + WARM + 3) - 15e-9, abs=1e-12)

    # each start request is high at its own falling edge and low at the others
    start = source_points(text, "vstart")
    times = [t for t, _ in start]
    values = [v for _, v in start]

    def level(t):
        for k in range(len(times) - 1):
            if times[k] <= t < times[k + 1]:
                return values[k]
        return values[-1]

    for arm in (FIRST_ARM, measure_arm, full_arm):
        assert level(falling(arm)) == pytest.approx(1.2)
        assert level(falling(arm - 1)) == 0
    assert level(falling(full_arm + 1)) == 0


def test_unknown_mode_fails():
    with pytest.raises(KeyError):
        channel.stimulus([Request("half")], 16, 3.3, 1.2)


def test_tail_adds_whole_periods_after_the_last_done():
    requests = [Request("zero")]
    _, stop = channel.stimulus(requests, 0, 3.3, 1.2)
    _, longer = channel.stimulus(requests, 0, 3.3, 1.2, tail=1)
    assert stop == pytest.approx(rising(FIRST_ARM + DONE["zero"] + 1))
    assert longer - stop == pytest.approx(channel.PERIOD)


def fake_wrdata(path, code, vddd=1.2):
    """One conversion reading code, done rising at 100 ns in a 200 ns record."""
    rows = []
    for t in (0.0, 99e-9, 101e-9, 200e-9):
        done = vddd if t > 100e-9 else 0.0
        bits = [vddd * ((code >> k) & 1) if t > 100e-9 else 0.0 for k in range(9, -1, -1)]
        values = [done, 0.0, 0.0] + bits
        rows.append(" ".join(f"{t:.6e} {v:.6e}" for v in values))
    path.write_text("\n".join(rows) + "\n")


def test_lost_operating_point_falls_back_to_the_default_solver(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    decks = []

    def run_deck(workdir, name):
        decks.append((workdir / f"{name}.sp").read_text())
        if len(decks) == 1:
            return "Error: Transient op failed, timestep too small\n", 0
        fake_wrdata(workdir / f"{name}.txt", 56)
        return "", 0
    monkeypatch.setattr(waves, "run_deck", run_deck)
    (result,) = channel.run([Request("zero")], 16, 3.3, 1.2, "fallback", workdir=tmp_path)
    assert result.code == 56
    assert len(decks) == 2
    assert re.search(r"^\.option .* klu$", decks[0], re.M)
    assert re.search(r"^\.option rshunt=1e12 .* sparse$", decks[1], re.M)


def test_operating_point_lost_every_time_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    calls = []

    def run_deck(workdir, name):
        calls.append(name)
        return "Error: Transient op failed, timestep too small\n", 0
    monkeypatch.setattr(waves, "run_deck", run_deck)
    with pytest.raises(channel.SimulationError):
        channel.run([Request("zero")], 16, 3.3, 1.2, "lost", workdir=tmp_path)
    assert len(calls) == len(channel.ATTEMPTS)
