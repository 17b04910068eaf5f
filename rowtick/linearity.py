"""Linearity bench: DNL and INL over one clock period from the error model."""

import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import model_bench
from .model import FULL_SCALE, PERIOD, Channel
from .waves import SimulationError, report

# about 9 points per code over a 900-code period
POINTS = 8192
FEWEST_POINTS_PER_CODE = 4
BISECTIONS = 32
EDGES_FILE = "linearity_edges.txt"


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


def figures(run_dir, label, thresholds=None):
    """thresholds is the model's per-bit term, in codes with bit 0 first,
    as measured_bit_terms makes it from the code-edge bench."""
    run_dir = Path(run_dir)
    cell = model_bench.cell(run_dir)
    array = model_bench.array(run_dir)
    offset = model_bench.offset(run_dir)

    # Without the zero window every code of the period sits about 37 codes
    # lower, and no code's width changes, so its block run is left out.
    model = Channel(cell, array, None, offset, thresholds=thresholds)
    trim_code = model.trim().code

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
