"""Start-up time, and whether the cell starts at the current its trim code asks for."""

import os
import sys
from pathlib import Path

from .measure import settle_time
from .waves import parse_figures, read_wrdata, report, require

ENABLE = 10e-9
TOLERANCE = 1e-3
CODE = 16
IREF, PIN_RESISTANCE, RATIO = 10e-6, 20e6, 15


def intended_current(code, pin_voltage):
    """Cell current that the trim law gives for the current that enters the pin."""
    return (IREF - pin_voltage / PIN_RESISTANCE) * RATIO * (0.88 + code * 0.24 / 31)


def figures(run_dir):
    run_dir = Path(run_dir)
    time, waves = read_wrdata(run_dir / "startup_out.txt", ["current"])
    current = waves["current"]
    pin = require(parse_figures((run_dir / "run.log").read_text()), "pin_v")
    intended = intended_current(CODE, pin)
    final = current[-1]
    settle, settled = settle_time(time, current, ENABLE, TOLERANCE)
    return {
        "settle_ns": settle * 1e9,
        "settled_in_record": int(settled),
        "final_current_ua": final * 1e6,
        "current_error_pct": (final / intended - 1) * 100,
    }


def main():
    return report("startup", lambda: figures(os.environ["SIGNOFF_DIR"]))


if __name__ == "__main__":
    sys.exit(main())
