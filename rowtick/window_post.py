"""Charge pulse widths of the window bench."""

from pathlib import Path

import numpy as np

from .measure import crossing
from .waves import SimulationError, read_wrdata

PERIOD = 31.25e-9
FIRST_EDGE = 10e-9
SLOT = 9
INTERVAL = 15e-9
SLOTS = {"zero": 2, "measure": 11, "full": 20, "held": 29}
SIGNALS = ["charge", "chargeb", "opened", "closed"]


def pulses(time, values, threshold, start, stop, rising=True):
    """(begin, end) of every pulse of values away from rest between start and stop."""
    found = []
    t = start
    while True:
        begin = crossing(time, values, threshold, start=t, rising=rising)
        if begin is None or begin >= stop:
            return found
        end = crossing(time, values, threshold, start=begin, rising=not rising)
        if end is None:
            raise SimulationError(f"a pulse that begins at {begin * 1e9:.3f} ns never ends")
        found.append((begin, end))
        t = end


def slot_pulses(time, waves, slot):
    """Charge and chargeb pulses in the conversion slot that is armed at rising edge slot."""
    start = FIRST_EDGE + (slot - 0.5) * PERIOD
    stop = start + SLOT * PERIOD
    out = []
    for name, rising in (("charge", True), ("chargeb", False)):
        values = waves[name]
        threshold = (np.max(values) + np.min(values)) / 2
        out.append(pulses(time, values, threshold, start, stop, rising))
    return out


def width(time, waves, slot, name):
    """Charge window of one slot, the mean of the charge and chargeb pulse widths."""
    charge, chargeb = slot_pulses(time, waves, slot)
    if len(charge) != 1 or len(chargeb) != 1:
        raise SimulationError(f"the {name} slot has {len(charge)} charge and "
                              f"{len(chargeb)} chargeb pulses, one of each expected")
    return ((charge[0][1] - charge[0][0]) + (chargeb[0][1] - chargeb[0][0])) / 2


def figures(run_dir, legs_only=False):
    """Widths of every slot, or of the zero and measure slots alone for a run
    that stops after the measure slot."""
    time, waves = read_wrdata(Path(run_dir) / "window_out.txt", SIGNALS)
    if np.ptp(waves["charge"]) < 1.0:
        raise SimulationError("charge never swings, so no window opened")
    zero = width(time, waves, SLOTS["zero"], "zero")
    measure = width(time, waves, SLOTS["measure"], "measure")
    out = {
        "zero_width_ns": zero * 1e9,
        "measure_width_ns": measure * 1e9,
        "leg_mismatch_ps": (measure - zero - INTERVAL) * 1e12,
    }
    if legs_only:
        return out
    full = width(time, waves, SLOTS["full"], "full")
    held = max(len(found) for found in slot_pulses(time, waves, SLOTS["held"]))
    return out | {
        "full_width_ns": full * 1e9,
        "full_excess_ps": (full - zero - PERIOD) * 1e12,
        "held_event_windows": held,
    }
