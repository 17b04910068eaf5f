"""Linearity bench: DNL and INL over one clock period from the error model."""

import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import model_bench
from .model import FULL_SCALE, PERIOD, Array, Channel
from .waves import SimulationError, read_wrdata, report, require_clean, run_attempts
from .window_charge_post import integral

# about 9 points per code over a 900-code period
POINTS = 8192
FEWEST_POINTS_PER_CODE = 4
BISECTIONS = 32
EDGES_FILE = "linearity_edges.txt"

# The model's charge run stops at 40 ns, 3.75 pC from reset, which is short of
# one period at the trim's upper codes once the zero window is left out, so we
# run the same deck to 56 ns (6.15 pC).
CHARGE_STOP = 56e-9
# the weights deck steps bit 9 at 20 ns and each lower bit 20 ns later
WEIGHT_SPACING = 20e-9
WEIGHT_STEPS = [20e-9 + WEIGHT_SPACING * k for k in range(10)]

TRAN = re.compile(r"^\.tran\s+(\S+)\s+(\S+)\s*$", re.M)


@dataclass
class Edges:
    """Where each code begins along a sweep, for the codes after the first."""
    first: int
    last: int
    codes: np.ndarray
    positions: np.ndarray
    missing: np.ndarray


def code_edges(convert, start, stop, points=POINTS, steps=BISECTIONS):
    """Sweep convert (positions to codes) from start to stop and bisect each
    code's lower edge between the sweep points that bracket it."""
    grid = np.linspace(start, stop, points)
    codes = np.asarray(convert(grid), dtype=np.int64)
    if codes.shape != grid.shape:
        raise SimulationError("the conversion did not give one code a point")
    if np.any(np.diff(codes) < 0):
        raise SimulationError("codes fall along the sweep")
    first, last = int(codes[0]), int(codes[-1])
    if first <= 0 or last >= FULL_SCALE:
        raise SimulationError(f"codes {first} to {last}: the array does not cover the sweep without saturating")
    if last - first < 3:
        raise SimulationError(f"codes {first} to {last}: too few codes in the sweep")
    if points < FEWEST_POINTS_PER_CODE * (last - first):
        raise SimulationError(f"{points} points for {last - first} codes, fewer than "
                              f"{FEWEST_POINTS_PER_CODE} a code")

    # bracket of each code's edge: last point below it, first point at or above it
    targets = np.arange(first + 1, last + 1)
    above = np.searchsorted(codes, targets, side="left")
    low, high = grid[above - 1], grid[above]

    for _ in range(steps):
        middle = 0.5 * (low + high)
        reached = np.asarray(convert(middle)) >= targets
        high = np.where(reached, middle, high)
        low = np.where(reached, low, middle)

    # a code that its own edge already passes is never read
    missing = np.asarray(convert(high)) > targets
    return Edges(first, last, targets, high, missing)


def largest(values):
    """Index of the value of largest magnitude, the first of equals."""
    return int(np.argmax(np.abs(values)))


def analyse(edges):
    """DNL of every code wholly inside the sweep against their mean width, and
    INL of every edge against the line through the first and last edge, in LSB."""
    positions = edges.positions
    widths = np.diff(positions)
    mean = (positions[-1] - positions[0]) / widths.size
    if not mean > 0:
        raise SimulationError("the codes inside the sweep have no width")
    dnl = widths / mean - 1
    line = positions[0] + mean * np.arange(positions.size)
    inl = (positions - line) / mean
    return {
        "codes": edges.codes[:-1],
        "dnl": dnl,
        "edge_codes": edges.codes,
        "inl": inl,
        "missing": int(np.count_nonzero(edges.missing[:-1])),
        "mean_width": mean,
    }


def summary(result):
    worst = largest(result["dnl"])
    return {
        "dnl_lsb": float(abs(result["dnl"][worst])),
        "dnl_signed_lsb": float(result["dnl"][worst]),
        "worst_code": int(result["codes"][worst]),
        "inl_lsb": float(np.max(np.abs(result["inl"]))),
        "missing_codes": result["missing"],
        "codes_inside": int(result["codes"].size),
        "mean_width_ps": result["mean_width"] * 1e12,
    }


def write_edges(path, edges, trim_code, label):
    lines = [f"# {label}, trim code {trim_code}, code and the interval at which it begins (ps)"]
    lines += [f"{code} {position * 1e12:.6f}" for code, position in zip(edges.codes, edges.positions)]
    Path(path).write_text("\n".join(lines) + "\n")


def read_edges(path):
    table = np.loadtxt(path, comments="#", ndmin=2)
    if table.shape[1] != 2 or table.shape[0] < 4 or not np.all(np.isfinite(table)):
        raise SimulationError(f"{path}: not a table of codes and edges")
    codes = table[:, 0].astype(np.int64)
    if np.any(np.diff(codes) != 1):
        raise SimulationError(f"{path}: codes are not consecutive")
    positions = table[:, 1] * 1e-12
    missing = np.concatenate((np.diff(positions) <= 0, [False]))
    return Edges(int(codes[0]) - 1, int(codes[-1]), codes, positions, missing)


SCALES = {"": 1.0, "u": 1e-6, "n": 1e-9, "p": 1e-12}


def seconds(text):
    found = re.fullmatch(r"([-+0-9.eE]+)([unp]?)s?", text.lower())
    if found is None:
        raise SimulationError(f"{text}: not a time")
    return float(found.group(1)) * SCALES[found.group(2)]


def longer_charge_run(text):
    found = TRAN.search(text)
    if found is None:
        raise SimulationError("the array's charge deck has no .tran line")
    stop = seconds(found.group(2))
    if stop >= CHARGE_STOP:
        return text
    return TRAN.sub(f".tran {found.group(1)} {CHARGE_STOP * 1e9:g}n", text, count=1)


def lengthened_array(run_dir):
    """The model's array, with its charge run lengthened and the weights
    taken from the linearity deck."""
    title, body = longer_charge_run(Path(model_bench.ROOT, "benches", "model_array.sp").read_text()).split("\n", 1)
    text = f"{title}\n.include {os.environ['SIGNOFF_HEADER']}\n.include {os.environ['SIGNOFF_NETLIST']}\n{body}"
    log, code = run_attempts(run_dir, "linearity_array", [text])
    require_clean(log, code, "linearity_array")
    time, waves = read_wrdata(run_dir / "array_charge", ["current", "level"])
    if time[-1] < CHARGE_STOP - 1e-9:
        raise SimulationError(f"the charge run ends at {time[-1] * 1e9:.1f} ns")
    charge = np.concatenate(([0.0], np.cumsum(0.5 * (waves["current"][1:] + waves["current"][:-1]) * np.diff(time))))
    keep = time >= model_bench.CHARGE_START
    grid = np.linspace(charge[keep][0], charge[keep][-1], 400)
    levels = np.interp(grid, charge[keep], waves["level"][keep])

    model_bench.simulate(run_dir, "linearity_weights")
    time, held = read_wrdata(run_dir / "linearity_weights", ["current"])
    if time[-1] < WEIGHT_STEPS[-1] + WEIGHT_SPACING - 0.5e-9:
        raise SimulationError(f"the weights run ends at {time[-1] * 1e9:.1f} ns")
    weights = [integral(time, held["current"], step - 0.5e-9, step + WEIGHT_SPACING - 0.5e-9)
               for step in WEIGHT_STEPS]
    return Array(levels, grid, np.array(weights), model_bench.VCM)


def figures(run_dir, label):
    run_dir = Path(run_dir)
    cell = model_bench.cell(run_dir)
    array = lengthened_array(run_dir)
    offset = model_bench.offset(run_dir)

    # Without the zero window every code of the period sits about 37 codes
    # lower, and no code's width changes, so its block run is left out.
    model = Channel(cell, array, None, offset)
    trim_code = model.trim().final.code

    edges = code_edges(lambda interval: model.code(interval, trim_code), 0.0, PERIOD)
    write_edges(run_dir / EDGES_FILE, edges, trim_code, label)
    out = summary(analyse(edges))
    out.update({"trim_code": trim_code, "first_code": edges.first, "last_code": edges.last,
                "lsb_half_error_lsb": array.lsb_half_error(), "offset_mv": offset * 1e3})
    return out


def main():
    label = f"{os.environ['SIGNOFF_CORNER']}, seed {os.environ.get('SIGNOFF_SEED', 'none')}"
    return report("linearity", lambda: figures(os.environ["SIGNOFF_DIR"], label))


if __name__ == "__main__":
    sys.exit(main())
