"""Single-shot time noise, an estimate from .noise (ngspice has no periodic noise).

The cell's current noise is integrated over one full charging window, the
reset's kT/C charge and the comparator's input noise are referred to time
through the ramp, and the three add in power.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

from .waves import SimulationError, parse_figures, read_wrdata, require

BOLTZMANN = 1.380649e-23
WINDOW = 31.25e-9


def window_charge_noise(frequency, density, window=WINDOW):
    """RMS charge of a current noise density (A/sqrt(Hz)) integrated over a window."""
    weight = (window * np.sinc(frequency * window)) ** 2
    return math.sqrt(np.trapezoid(density ** 2 * weight, frequency))


def figures(run_dir, temperature):
    run_dir = Path(run_dir)
    frequency, waves = read_wrdata(run_dir / "noise_cell.txt", ["density"])
    log = parse_figures((run_dir / "run.log").read_text())
    current = require(log, "cell_current_ua") * 1e-6
    ktc_voltage = require(log, "reset_ktc_uv") * 1e-6
    comparator_voltage = require(log, "comparator_noise_uv") * 1e-6
    if current <= 0 or ktc_voltage <= 0:
        raise SimulationError("non-positive cell current or kT/C")
    kelvin = temperature + 273.15
    ramp_capacitance = BOLTZMANN * kelvin / ktc_voltage ** 2
    cell = window_charge_noise(frequency, waves["density"]) / current
    reset = BOLTZMANN * kelvin / ktc_voltage / current
    comparator = comparator_voltage * ramp_capacitance / current
    total = math.sqrt(cell ** 2 + reset ** 2 + comparator ** 2)
    return {
        "time_noise_ps": total * 1e12,
        "cell_noise_ps": cell * 1e12,
        "reset_noise_ps": reset * 1e12,
        "comparator_noise_ps": comparator * 1e12,
        "ramp_capacitance_pf": ramp_capacitance * 1e12,
    }


def main():
    try:
        temperature = float(os.environ["SIGNOFF_TEMP"])
        for name, value in figures(os.environ["SIGNOFF_DIR"], temperature).items():
            print(f"{name} = {value:.4g}")
    except (SimulationError, KeyError, OSError, ValueError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
