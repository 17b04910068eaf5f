"""Draws the datasheet's plots from the ramp and boost benches at typical.

Run through `make plots`, which simulates both benches first. The PNG files
in doc/ are written by this script.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from rowtick.measure import crossing  # noqa: E402
from rowtick.waves import read_wrdata  # noqa: E402

RUNS = Path("build/signoff")
OUT = Path("doc")


def ramp():
    time, waves = read_wrdata(RUNS / "rowtick.sim.ramp/spec/ramp/tt/ramp_out.txt", ["top", "nx"])
    top = waves["top"]
    start, stop = crossing(time, top, 0.6), crossing(time, top, 2.2)
    grid = np.linspace(start, stop, 2000)
    ramp = np.interp(grid, time, top)
    fit = np.polyval(np.polyfit(grid, ramp, 1), grid)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    upper.plot(time * 1e9, top, label="top plate")
    upper.plot(time * 1e9, waves["nx"], label="cascode drain")
    upper.set_ylabel("V")
    upper.legend(loc="center right")
    upper.set_title("Ramp at trim code 31, tt (schematic, ramp bench)")
    lower.plot(grid * 1e9, (ramp - fit) * 1e3)
    lower.set_ylabel("deviation from line, mV")
    lower.set_xlabel("time, ns")
    figure.tight_layout()
    figure.savefig(OUT / "ramp_tt.png", dpi=90)


def boost():
    figure, (gain, phase) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    for state in ("on", "off"):
        frequency, waves = read_wrdata(RUNS / f"rowtick.sim.boost/spec/boost/tt/boost_{state}.txt", ["re", "im"])
        loop = waves["re"] + 1j * waves["im"]
        gain.semilogx(frequency, 20 * np.log10(np.abs(loop)), label=f"switch {state}")
        phase.semilogx(frequency, np.degrees(np.unwrap(np.angle(loop))))
    gain.axhline(0, color="grey", linewidth=0.5)
    gain.set_ylabel("loop gain, dB")
    gain.legend()
    gain.set_title("Gain-boost loop, tt (schematic, boost bench)")
    phase.set_ylabel("phase, deg")
    phase.set_xlabel("frequency, Hz")
    figure.tight_layout()
    figure.savefig(OUT / "boost_tt.png", dpi=90)


if __name__ == "__main__":
    ramp()
    boost()
