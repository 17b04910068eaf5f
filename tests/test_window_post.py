import numpy as np
import pytest

from rowtick import window_post
from rowtick.window_post import FIRST_EDGE, PERIOD, SIGNALS, SLOTS
from rowtick.waves import SimulationError

VDD = 3.3


def write_window(path, widths, stray_charge=False, stray_chargeb=False, skew=20e-12):
    """A window record with one charge pulse per slot, opening 0.3 ns after r0.

    chargeb is low for skew longer than charge is high, so the figures must
    take the mean of the two."""
    t = np.arange(0, FIRST_EDGE + 60 * PERIOD, 10e-12)
    charge = np.zeros_like(t)
    chargeb = np.full_like(t, VDD)
    for name, width in widths.items():
        begin = FIRST_EDGE + (SLOTS[name] + 1) * PERIOD + 0.3e-9
        charge[(t >= begin) & (t < begin + width - skew / 2)] = VDD
        chargeb[(t >= begin - skew / 2) & (t < begin + width)] = 0.0
    held = FIRST_EDGE + (SLOTS["held"] + 2) * PERIOD
    if stray_charge:
        charge[(t >= held) & (t < held + 1e-9)] = VDD
    if stray_chargeb:
        chargeb[(t >= held) & (t < held + 1e-9)] = 0.0
    columns = [charge, chargeb, charge > VDD / 2, np.zeros_like(t)]
    with open(path / "window_out.txt", "w") as out:
        for k in range(t.size):
            out.write(" ".join(f"{t[k]:.6e} {float(column[k]):.6e}" for column in columns) + "\n")


WIDTHS = {"zero": 1.2e-9, "measure": 16.23e-9, "full": 32.40e-9}


def test_widths_and_leg_mismatch(tmp_path):
    write_window(tmp_path, WIDTHS)
    figures = window_post.figures(tmp_path)
    assert figures["zero_width_ns"] == pytest.approx(1.2, abs=0.002)
    assert figures["measure_width_ns"] == pytest.approx(16.23, abs=0.002)
    assert figures["leg_mismatch_ps"] == pytest.approx(30.0, abs=1.0)
    assert figures["full_excess_ps"] == pytest.approx(-50.0, abs=1.0)
    assert figures["held_event_windows"] == 0


@pytest.mark.parametrize("on_charge", [True, False])
def test_a_stray_window_on_either_line_counts(tmp_path, on_charge):
    write_window(tmp_path, WIDTHS, stray_charge=on_charge, stray_chargeb=not on_charge)
    assert window_post.figures(tmp_path)["held_event_windows"] == 1


def test_a_missing_window_fails(tmp_path):
    write_window(tmp_path, {"zero": 1.2e-9, "full": 32.4e-9})
    with pytest.raises(SimulationError, match="measure slot"):
        window_post.figures(tmp_path)


def test_missing_or_garbled_record_fails(tmp_path):
    with pytest.raises(SimulationError, match="no such simulator output"):
        window_post.figures(tmp_path)
    (tmp_path / "window_out.txt").write_text("0 0 0 0\n1e-9 1 1e-9 1\n")
    with pytest.raises(SimulationError, match="columns"):
        window_post.figures(tmp_path)
    assert len(SIGNALS) == 4


def test_a_legs_only_run_needs_no_full_or_held_slot(tmp_path):
    write_window(tmp_path, {"zero": 1.2e-9, "measure": 16.23e-9})
    figures = window_post.figures(tmp_path, legs_only=True)
    assert figures["leg_mismatch_ps"] == pytest.approx(30.0, abs=1.0)
    assert "held_event_windows" not in figures
    with pytest.raises(SimulationError, match="full slot"):
        window_post.figures(tmp_path)
