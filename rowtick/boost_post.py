"""Phase margin of the gain-boost loop; the worse of the switch states counts."""

import os
import sys
from pathlib import Path

from .measure import phase_margin
from .waves import read_wrdata, report


def loop(path):
    frequency, waves = read_wrdata(path, ["re", "im"])
    return phase_margin(frequency, waves["re"] + 1j * waves["im"])


def figures(run_dir):
    on_margin, on_frequency = loop(Path(run_dir) / "boost_on.txt")
    off_margin, off_frequency = loop(Path(run_dir) / "boost_off.txt")
    return {
        "phase_margin_deg": min(on_margin, off_margin),
        "phase_margin_on_deg": on_margin,
        "phase_margin_off_deg": off_margin,
        "unity_on_mhz": on_frequency * 1e-6,
        "unity_off_mhz": off_frequency * 1e-6,
    }


def main():
    return report("boost", lambda: figures(os.environ["SIGNOFF_DIR"]))


if __name__ == "__main__":
    sys.exit(main())
