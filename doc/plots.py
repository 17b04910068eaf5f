"""Draws the datasheet's plots from the ramp, boost and linearity benches at typical.

Run through `make plots`, which simulates the benches first. The PNG files
in doc/ are written by this script.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from rowtick import linearity as linearity_bench  # noqa: E402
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


def linearity_samples(run=RUNS / "rowtick.sim.linearity", corner="tt"):
    samples = []
    for folder in (run / "spec/linearity").glob(f"{corner}_sample_*"):
        edges = linearity_bench.read_edges(folder / linearity_bench.EDGES_FILE)
        samples.append((int(folder.name.split("_")[-1]), linearity_bench.analyse(edges)))
    if not samples:
        raise SystemExit(f"{run}: no {corner} samples of the linearity bench")
    return sorted(samples, key=lambda sample: sample[0])


def linearity_dnl(samples):
    values = np.concatenate([result["dnl"] for _, result in samples])
    figure, axes = plt.subplots(figsize=(6, 3.5))
    limit = max(0.5, float(np.max(np.abs(values))))
    axes.hist(values, bins=np.linspace(-limit, limit, 101), color="tab:blue")
    axes.set_yscale("log")
    axes.set_xlabel("DNL, LSB")
    axes.set_ylabel("codes")
    axes.set_title(f"DNL of every code in one period, {len(samples)} mismatch samples at tt\n"
                   "(model from the schematic array and comparator, linearity bench)", fontsize=9)
    figure.tight_layout()
    figure.savefig(OUT / "linearity_dnl.png", dpi=100)


def linearity_inl(samples):
    number, result = max(samples, key=lambda sample: np.max(np.abs(sample[1]["inl"])))
    figure, axes = plt.subplots(figsize=(6, 3.5))
    axes.plot(result["edge_codes"], result["inl"], linewidth=0.8)
    axes.axhline(0, color="grey", linewidth=0.5)
    axes.set_xlabel("code")
    axes.set_ylabel("INL, LSB")
    axes.set_title(f"INL of tt sample {number}, the largest of {len(samples)}\n"
                   "(model from the schematic array and comparator, linearity bench)", fontsize=9)
    figure.tight_layout()
    figure.savefig(OUT / "linearity_inl.png", dpi=100)


if __name__ == "__main__":
    ramp()
    boost()
    samples = linearity_samples()
    linearity_dnl(samples)
    linearity_inl(samples)
