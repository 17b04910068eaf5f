"""Draws the datasheet's plots from the benches' own output in one signoff run.

Usage: python3 doc/plots.py [RUN [LABEL]]

RUN is the folder that `signoff run signoff/rowtick.toml` writes
(build/signoff/rowtick by default), and LABEL names that run in the plots'
titles. The PNG files in doc/ are written by this script, from the figures
and records that the ramp, boost, channel, supply, model and linearity
benches left there (the linearity bench's mismatch samples at tt).
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from rowtick import linearity as linearity_bench  # noqa: E402
from rowtick import model_bench  # noqa: E402
from rowtick.measure import crossing  # noqa: E402
from rowtick.model import PERIOD  # noqa: E402
from rowtick.waves import parse_figures, read_wrdata  # noqa: E402

OUT = Path("doc")
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
SIZE = (6, 3.6)
DPI = 90


def figures(run, bench, corner):
    """Figures a bench printed at a corner: a command's log or a deck's post-processing."""
    folder = run / "spec" / bench / corner
    for name in ("command.log", "post.log"):
        if (folder / name).is_file():
            return parse_figures((folder / name).read_text())
    raise SystemExit(f"{folder}: no figures; run the {bench} bench first")


def save(figure, name):
    figure.tight_layout()
    figure.savefig(OUT / name, dpi=DPI)
    plt.close(figure)


def ramp(run, label):
    time, waves = read_wrdata(run / "spec/ramp/tt/ramp_out.txt", ["top", "nx"])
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
    upper.set_title(f"Ramp at trim code 31, tt, cell extracted, comparator on the plate\n({label})", fontsize=9)
    lower.plot(grid * 1e9, (ramp - fit) * 1e3)
    lower.set_ylabel("deviation from line, mV")
    lower.set_xlabel("time, ns")
    save(figure, "ramp_tt.png")


def boost(run, label):
    figure, (gain, phase) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    for state in ("on", "off"):
        frequency, waves = read_wrdata(run / f"spec/boost/tt/boost_{state}.txt", ["re", "im"])
        loop = waves["re"] + 1j * waves["im"]
        gain.semilogx(frequency, 20 * np.log10(np.abs(loop)), label=f"switch {state}")
        phase.semilogx(frequency, np.degrees(np.unwrap(np.angle(loop))))
    gain.axhline(0, color="grey", linewidth=0.5)
    gain.set_ylabel("loop gain, dB")
    gain.legend()
    gain.set_title(f"Gain-boost loop, tt, amplifier extracted ({label})", fontsize=9)
    phase.set_ylabel("phase, deg")
    phase.set_xlabel("frequency, Hz")
    save(figure, "boost_tt.png")


def transfer(run, label):
    """The model's code against interval at trim codes 0 and 16, tt, with the
    transistors' conversions of the channel and model benches."""
    model = model_bench.fit(run / "spec/model/tt", with_noise=False, run=False)
    interval = np.linspace(0.0, PERIOD, 400)
    channel = figures(run, "channel", "tt")
    own = figures(run, "model", "tt")
    figure, (codes, error) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True,
                                          gridspec_kw={"height_ratios": [3, 1]})
    points = {16: [(0.0, channel["zero_code"]), (15e-9, channel["measure_15ns_code"]),
                   (PERIOD, channel["full_code"])],
              0: [(0.0, own["transistor_zero_code"]), (PERIOD, own["transistor_full_code"])]}
    for code, marker in ((0, "s"), (16, "o")):
        line, = codes.plot(interval * 1e9, model.code(interval, code), label=f"model, trim code {code}")
        times, read = zip(*points[code])
        codes.plot(np.array(times) * 1e9, read, marker, color=line.get_color(),
                   label=f"transistors, trim code {code}")
        error.plot(np.array(times) * 1e9, np.array(read) - model.code(np.array(times), code), marker,
                   color=line.get_color())
    codes.set_ylabel("code")
    codes.legend(fontsize=8)
    codes.set_title(f"Transfer curve at tt ({label})", fontsize=9)
    error.axhline(0, color="grey", linewidth=0.5)
    error.set_ylabel("transistors\nless model")
    error.set_xlabel("interval, ns")
    save(figure, "transfer_tt.png")


def supply(run, label):
    figure, axes = plt.subplots(figsize=SIZE)
    volts = (3.0, 3.3, 3.6)
    for corner in CORNERS:
        read = figures(run, "supply", corner)
        raw = [read[f"interval_15ns_raw_{v:.1f}".replace(".", "v")] for v in volts]
        axes.plot(volts, np.array(raw) - raw[1], "o-", label=f"{corner}, trim code {int(read['trim_code'])}")
    axes.set_xlabel("vdda, V")
    axes.set_ylabel("15 ns code less its 3.3 V code")
    axes.set_xticks(volts)
    axes.legend(fontsize=8)
    axes.set_title(f"Supply drift of the unscaled 15 ns code, trim set at 3.3 V ({label})", fontsize=9)
    save(figure, "supply_drift.png")


def noise(run, label):
    parts = ("cell", "reset", "hold", "comparator", "window")
    figure, axes = plt.subplots(figsize=SIZE)
    width = 0.18
    for index, corner in enumerate(CORNERS):
        read = figures(run, "model", corner)
        values = [read[f"noise_{part}_ps"] for part in parts] + [read["time_noise_ps"]]
        axes.bar(np.arange(len(values)) + (index - 1.5) * width, values, width, label=corner)
    axes.set_xticks(np.arange(len(parts) + 1), list(parts) + ["total"])
    axes.set_ylabel("ps rms")
    axes.legend(fontsize=8)
    axes.set_title(f"Time noise by part, an estimate from .noise ({label})", fontsize=9)
    save(figure, "noise_parts.png")


def linearity_samples(run, corner="tt"):
    samples = []
    for folder in (run / "spec/linearity").glob(f"{corner}_sample_*"):
        edges = linearity_bench.read_edges(folder / linearity_bench.EDGES_FILE)
        samples.append((int(folder.name.split("_")[-1]), linearity_bench.analyse(edges)))
    if not samples:
        raise SystemExit(f"{run}: no {corner} samples of the linearity bench")
    return sorted(samples, key=lambda sample: sample[0])


def linearity(run, label):
    samples = linearity_samples(run)
    values = np.concatenate([result["dnl"] for _, result in samples])
    figure, axes = plt.subplots(figsize=SIZE)
    limit = max(0.5, float(np.max(np.abs(values))))
    axes.hist(values, bins=np.linspace(-limit, limit, 101), color="tab:blue")
    axes.set_yscale("log")
    axes.set_xlabel("DNL, LSB")
    axes.set_ylabel("codes")
    axes.set_title(f"DNL of every code in one period, {len(samples)} mismatch samples at tt\n"
                   f"(model, array and comparator schematic, {label})", fontsize=9)
    save(figure, "linearity_dnl.png")

    number, result = max(samples, key=lambda sample: np.max(np.abs(sample[1]["inl"])))
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(result["edge_codes"], result["inl"], linewidth=0.8)
    axes.axhline(0, color="grey", linewidth=0.5)
    axes.set_xlabel("code")
    axes.set_ylabel("INL, LSB")
    axes.set_title(f"INL of tt sample {number}, the largest of {len(samples)}\n"
                   f"(model, array and comparator schematic, {label})", fontsize=9)
    save(figure, "linearity_inl.png")


def main(argv):
    run = Path(argv[1]) if len(argv) > 1 else Path("build/signoff/rowtick")
    label = argv[2] if len(argv) > 2 else str(run)
    for plot in (ramp, boost, transfer, supply, noise, linearity):
        plot(run, label)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
