"""Comparator offset from the bisection, checked for a bracketed trip point."""

import os
import sys
from pathlib import Path

from .waves import SimulationError, parse_figures, report, require

FINEST_MV = 0.1


def figures(run_dir):
    log = parse_figures((Path(run_dir) / "run.log").read_text())
    if require(log, "bracketed") != 1:
        raise SimulationError("the bisection never saw both decisions, so the trip point is outside its range")
    resolution = require(log, "resolution_mv")
    if not 0 < resolution <= FINEST_MV:
        raise SimulationError(f"the bisection ended {resolution} mV wide")
    return {"offset_mv": require(log, "plate_offset_mv"), "resolution_mv": resolution}


def main():
    return report("offset", lambda: figures(os.environ["SIGNOFF_DIR"]))


if __name__ == "__main__":
    sys.exit(main())
