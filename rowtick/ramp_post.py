"""Ramp nonlinearity across 0.6 to 2.2 V and the cascode-drain swing meanwhile."""

import os
import sys
from pathlib import Path

from .measure import crossing, line_deviation, span_between
from .waves import SimulationError, read_wrdata, report

LOW, HIGH, MUST_PASS = 0.6, 2.2, 2.25


def figures(run_dir):
    time, waves = read_wrdata(Path(run_dir) / "ramp_out.txt", ["top", "nx"])
    top = waves["top"]
    t_low = crossing(time, top, LOW)
    if t_low is None or crossing(time, top, MUST_PASS, start=t_low) is None:
        raise SimulationError(f"the top plate never passes {MUST_PASS} V")
    deviation, slope = line_deviation(time, top, LOW, HIGH)
    t_high = crossing(time, top, HIGH, start=t_low)
    return {
        "nonlinearity_mv": deviation * 1e3,
        "slope_v_per_ns": slope * 1e-9,
        "cascode_drain_swing_mv": span_between(time, waves["nx"], t_low, t_high) * 1e3,
    }


def main():
    return report("ramp", lambda: figures(os.environ["SIGNOFF_DIR"]))


if __name__ == "__main__":
    sys.exit(main())
