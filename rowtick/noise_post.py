"""Single-shot time noise, an estimate from .noise (ngspice has no periodic noise).

The cell's current noise is integrated over one full charging window, the
reset's kT/C charge and the comparator's input noise are referred to time
through the ramp, and the three add in power. The comparator's share takes
the white input-referred density of its pair at the start of integration
over a noise bandwidth of 1 / (2 x 1 ns), an assumed integration time. The
reset leaves kT/C on the top plate, with C measured in the same run.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

from .waves import SimulationError, parse_figures, read_wrdata, report, require

BOLTZMANN = 1.380649e-23
WINDOW = 31.25e-9
INTEGRATION = 1e-9
WHITE_BAND = (10e6, 1e9)


def window_charge_noise(frequency, density, window=WINDOW):
    """RMS charge of a current noise density (A/sqrt(Hz)) integrated over a window."""
    weight = (window * np.sinc(frequency * window)) ** 2
    return math.sqrt(np.trapezoid(density ** 2 * weight, frequency))


def white_level(frequency, density, band=WHITE_BAND):
    """Median density over a band above the flicker corner."""
    keep = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(keep) < 3:
        raise SimulationError("the comparator noise spectrum does not cover its white band")
    return float(np.median(density[keep]))


def figures(run_dir, temperature):
    run_dir = Path(run_dir)
    frequency, waves = read_wrdata(run_dir / "noise_cell.txt", ["density"])
    log = parse_figures((run_dir / "run.log").read_text())
    current = require(log, "cell_current_ua") * 1e-6
    capacitance = require(log, "top_capacitance_pf") * 1e-12
    cmp_frequency, cmp_waves = read_wrdata(run_dir / "noise_comparator.txt", ["density"])
    comparator_voltage = white_level(cmp_frequency, cmp_waves["density"]) / math.sqrt(2 * INTEGRATION)
    if current <= 0 or capacitance <= 0:
        raise SimulationError("non-positive cell current or top-plate capacitance")
    kelvin = temperature + 273.15
    cell = window_charge_noise(frequency, waves["density"]) / current
    reset = math.sqrt(BOLTZMANN * kelvin * capacitance) / current
    comparator = comparator_voltage * capacitance / current
    total = math.sqrt(cell ** 2 + reset ** 2 + comparator ** 2)
    return {
        "time_noise_ps": total * 1e12,
        "cell_noise_ps": cell * 1e12,
        "reset_noise_ps": reset * 1e12,
        "comparator_noise_ps": comparator * 1e12,
        "comparator_noise_uv": comparator_voltage * 1e6,
    }


def main():
    return report("noise", lambda: figures(os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_TEMP"])))


if __name__ == "__main__":
    sys.exit(main())
