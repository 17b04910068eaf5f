"""Charge of a zero window against the charge law of the longer windows."""

import os
import sys
from pathlib import Path

import numpy as np

from .measure import crossing
from .waves import SimulationError, read_wrdata, report

PERIOD = 31.25e-9
STEPS = 900

# nominal intervals of the deck's slots, in order: zero, measure, full
NOMINAL = (0.0, 6e-9, 12e-9, 18e-9, 24e-9, PERIOD)

BEFORE, AFTER = 5e-9, 40e-9
VON_STEP_AT, VON_RESIDUE_AT = 20e-9, 270e-9
SETTLE_TOLERANCE = 0.01


def windows(time, charge):
    """Opening and closing times of every charge pulse."""
    level = 0.5 * (np.max(charge) + np.min(charge))
    if np.max(charge) - np.min(charge) < 1.0:
        raise SimulationError("the cell's charge input never switches")
    edges = []
    start = None
    while True:
        opening = crossing(time, charge, level, start=start)
        if opening is None:
            break
        closing = crossing(time, charge, level, start=opening, rising=False)
        if closing is None:
            raise SimulationError("a window never closes")
        edges.append((opening, closing))
        start = closing
    return edges


def integral(time, values, start, stop):
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    return float(np.trapezoid(np.interp(grid, time, values), grid))


def value_at(time, values, at):
    if at > time[-1]:
        raise SimulationError("the record ends before the on-level residue")
    return float(np.interp(at, time, values))


def settle_time(time, current, opening, closing):
    """Time after the opening edge until the current stays within tolerance
    of its mean over the second half of the window."""
    steady = np.mean(np.interp(np.linspace(0.5 * (opening + closing), closing - 2e-9, 200),
                               time, current))
    keep = (time >= opening) & (time <= closing - 2e-9)
    outside = np.nonzero(np.abs(current[keep] - steady) > SETTLE_TOLERANCE * abs(steady))[0]
    if outside.size == 0:
        return 0.0, steady
    return float(time[keep][outside[-1]] - opening), steady


def zero_error(nominal, charges):
    """Zero window's charge against the quadratic through the longer ones,
    in LSB of one period's fitted charge, and the fit's worst residual."""
    nominal, charges = np.asarray(nominal), np.asarray(charges)
    longer = nominal > 0
    if np.count_nonzero(longer) < 4 or np.count_nonzero(~longer) != 1:
        raise SimulationError("need one zero window and at least four longer ones")
    fit = np.polyfit(nominal[longer], charges[longer], 2)
    lsb = (np.polyval(fit, PERIOD) - np.polyval(fit, 0.0)) / STEPS
    if lsb <= 0:
        raise SimulationError("the window charge does not grow with the interval")
    residual = np.max(np.abs(charges[longer] - np.polyval(fit, nominal[longer]))) / lsb
    return (charges[~longer][0] - np.polyval(fit, 0.0)) / lsb, lsb, residual


def figures(run_dir):
    time, waves = read_wrdata(Path(run_dir) / "window_charge_out.txt", ["current", "von", "charge"])
    current, von = waves["current"], waves["von"]
    edges = windows(time, waves["charge"])
    if len(edges) != len(NOMINAL):
        raise SimulationError(f"{len(edges)} windows, expected {len(NOMINAL)}")

    charges = []
    for k, (opening, closing) in enumerate(edges):
        stop = closing + AFTER
        if k + 1 < len(edges) and stop > edges[k + 1][0] - BEFORE:
            raise SimulationError("windows too close to integrate apart")
        charges.append(integral(time, current, opening - BEFORE, stop))
    signed, lsb, residual = zero_error(NOMINAL, charges)

    full_open, full_close = edges[-1]
    settle, steady = settle_time(time, current, full_open, full_close)

    steps, residues = [], []
    for opening, closing in edges:
        before = value_at(time, von, opening - 1e-9)
        steps.append(value_at(time, von, closing + VON_STEP_AT) - before)
        residues.append(value_at(time, von, closing + VON_RESIDUE_AT) - before)
    worst_step = max(steps, key=abs)
    worst_residue = max(residues, key=abs)

    zero_width = edges[0][1] - edges[0][0]
    full_width = full_close - full_open
    result = {
        "zero_error_lsb": abs(signed),
        "zero_error_signed_lsb": signed,
        "fit_residual_lsb": residual,
        "lsb_fc": lsb * 1e15,
        "current_ua": steady * 1e6,
        "zero_width_ns": zero_width * 1e9,
        "zero_excess_fc": (charges[0] - steady * zero_width) * 1e15,
        "full_excess_fc": (charges[-1] - steady * full_width) * 1e15,
        "settle_ns": settle * 1e9,
        "von_before_v": value_at(time, von, edges[0][0] - 1e-9),
        "von_step_mv": worst_step * 1e3,
        "von_residue_mv": worst_residue * 1e3,
    }
    for nominal, charge in zip(NOMINAL, charges):
        result[f"charge_{nominal * 1e9:g}ns_fc".replace(".", "p")] = charge * 1e15
    return result


def main():
    return report("window_charge", lambda: figures(os.environ["SIGNOFF_DIR"]))


if __name__ == "__main__":
    sys.exit(main())
