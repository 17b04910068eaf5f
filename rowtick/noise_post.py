"""Single-shot time noise, an estimate from .noise (ngspice has no periodic noise).

The cell's current noise is integrated over one full charging window, and the
reset's kT/C charge and the comparator's input noise are referred to time
through the ramp. The comparator's preamplifier adds its output noise as the
latch sees it, averaged over the latch's integration time from its own strobe
transient, and the latch adds its white input noise over that time. Both are
referred to the comparator's input by the preamplifier's gain. Each window
stage adds its input-referred noise at its switching threshold, averaged over
its output transition and divided by the slope of its input there. The
tracking stage adds its current noise over the ramp. All parts add in power.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

from .measure import crossing
from .waves import SimulationError, parse_figures, read_wrdata, report, require, run_with_models

# Each deck holds only the blocks of its own analyses. In one deck, every
# .noise and .dc solved the window's operating point again, a few seconds each,
# and the operating point was lost at ss_cold.
DECKS = ("noise", "noise_stages", "noise_window")

BOLTZMANN = 1.380649e-23
WINDOW = 31.25e-9
WHITE_BAND = (10e6, 1e9)
# well above the flicker corner and below the preamplifier's pole
GAIN_BAND = (100e3, 1e6)

# The latch's pmos pair takes over once dp and dn have fallen by about one
# hv pmos threshold, which ends the pair's integration.
PMOS_THRESHOLD = 0.7

PARTS = ("the cell with its bias, the reset kT/C, the kT/C of the comparator's vcm sample, the "
         "comparator's preamplifier and latch over the "
         "latch's own integration time, "
         "and the window's input buffers, multiplexer inverters, tracking stage, detector, latch "
         "clocks, latch outputs and charge gates; the window's transmission gates and keepers "
         "are left out")

WINDOW_NODES = [
    "event", "event_in_start", "event_start", "start_joint", "start_mid", "start_clock",
    "start_ckb", "start_slave", "opened", "chargeb", "charge",
    "clk", "clk_in_stop", "clk_stop", "stop_joint", "stop_mid", "stop_mux", "ramp", "detect",
    "stop_sharp", "stop_clock", "stop_ckb", "stop_slave", "closed", "closedb",
]
STAGES = ["input", "inverter", "driver", "charge", "nand_open", "nand_close", "nor", "detect"]

# event opens the window at 20 ns and the clock closes it at 30 ns
START_EDGE, STOP_EDGE = 19e-9, 29e-9
START_PATH = [
    ("event", "event_in_start", "input"),
    ("event_in_start", "event_start", "inverter"),
    ("start_joint", "start_mid", "inverter"),
    ("start_mid", "start_clock", "driver"),
    ("start_clock", "start_ckb", "inverter"),
    ("start_slave", "opened", "nor"),
    ("opened", "chargeb", "nand_open"),
    ("chargeb", "charge", "charge"),
]
STOP_PATH = [
    ("clk", "clk_in_stop", "input"),
    ("clk_in_stop", "clk_stop", "inverter"),
    ("stop_joint", "stop_mid", "inverter"),
    ("stop_mid", "stop_mux", "driver"),
    ("ramp", "detect", "detect"),
    ("detect", "stop_sharp", "inverter"),
    ("stop_sharp", "stop_clock", "driver"),
    ("stop_clock", "stop_ckb", "inverter"),
    ("stop_slave", "closed", "nor"),
    ("closed", "closedb", "inverter"),
    ("closedb", "chargeb", "nand_close"),
    ("chargeb", "charge", "charge"),
]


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


def preamp_gain(frequency, output, referred, band=GAIN_BAND):
    """Low-frequency gain of the preamplifier, from its output noise and the
    same noise referred to its input."""
    keep = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(keep) < 3:
        raise SimulationError("the preamplifier's noise spectrum does not cover its gain band")
    gain = float(np.median(output[keep] / referred[keep]))
    if not 1 < gain < 1000:
        raise SimulationError(f"a preamplifier gain of {gain:.3g}")
    return gain


def comparator_noise(pre_frequency, pre_output, pre_referred, latch_frequency, latch_density, integration):
    """Input-referred noise of the comparator (V rms), with the preamplifier's
    gain and its part and the latch's part, both at the comparator's input.

    The latch averages the preamplifier's output over its integration time,
    and its own white noise over the same time."""
    gain = preamp_gain(pre_frequency, pre_output, pre_referred)
    preamp = window_charge_noise(pre_frequency, pre_output, integration) / integration / gain
    latch = white_level(latch_frequency, latch_density) / math.sqrt(2 * integration) / gain
    return math.hypot(preamp, latch), gain, preamp, latch


def edge(time, values, level, start):
    """Time and slope (V/s) of the first crossing of level after start, either way."""
    times = [t for t in (crossing(time, values, level, start, rising=True),
                         crossing(time, values, level, start, rising=False)) if t is not None]
    if not times:
        raise SimulationError(f"no crossing of {level:.3f} V after {start * 1e9:.1f} ns")
    t_cross = min(times)
    slope = float(np.interp(t_cross, time, np.gradient(values, time)))
    if slope == 0:
        raise SimulationError(f"a flat crossing at {t_cross * 1e9:.3f} ns")
    return t_cross, slope


def integration_time(time, strobe, dp, dn, supply, start=0.0):
    """From the strobe's mid-swing until dp and dn have fallen by a pmos threshold."""
    t_strobe = crossing(time, strobe, supply / 2, start)
    if t_strobe is None:
        raise SimulationError("the comparator was never strobed")
    t_latch = crossing(time, (dp + dn) / 2, supply - PMOS_THRESHOLD, t_strobe, rising=False)
    if t_latch is None:
        raise SimulationError("the comparator's latch never took over")
    return t_latch - t_strobe


def decision_time(time, strobe, dp, dn, supply):
    """From the strobe's mid-swing until dp and dn are half a supply apart."""
    t_strobe = crossing(time, strobe, supply / 2)
    if t_strobe is None:
        raise SimulationError("the comparator was never strobed")
    t_split = crossing(time, np.abs(dp - dn), supply / 2, t_strobe)
    if t_split is None:
        raise SimulationError("the comparator's latch never decided")
    return t_split - t_strobe


def stage_jitter(time, waves, path, start, thresholds, spectra, supply):
    """RMS time noise of each stage of a path, in the order of the path."""
    out = []
    t_now = start
    for source, target, stage in path:
        t_in, slope_in = edge(time, waves[source], thresholds[stage], t_now)
        t_out, slope_out = edge(time, waves[target], supply / 2, t_in)
        settle = (supply / 2) / abs(slope_out)
        frequency, density = spectra[stage]
        volts = window_charge_noise(frequency, density, settle) / settle
        out.append(volts / abs(slope_in))
        t_now = t_in
    return out


def ramp_jitter(time, waves, thresholds, frequency, density, current, supply, start):
    """Tracking stage: its current noise over the ramp, from the switch's
    turn-on until the ramp reaches the detector's threshold."""
    t_on, _ = edge(time, waves["stop_mux"], supply / 2, start)
    t_trip, _ = edge(time, waves["ramp"], thresholds["detect"], t_on)
    return window_charge_noise(frequency, density, t_trip - t_on) / current, t_trip - t_on


def rppd_ratio(run_dir, kelvin):
    """Noise of the lone rppd against its thermal noise, sqrt(4kTR)."""
    frequency, waves = read_wrdata(run_dir / "noise_rppd.txt", ["output", "input"])
    resistance = waves["output"][0] / waves["input"][0]
    return float(waves["output"][0] / math.sqrt(4 * BOLTZMANN * kelvin * resistance))


def simulate(run_dir, root, header, netlist):
    """Run each deck of the bench in run_dir with the corner's models and cells."""
    for name in DECKS:
        run_with_models(run_dir, Path(root, "benches", f"{name}.sp"), header, netlist)


def printed(run_dir):
    """Figures printed by every deck of the bench."""
    text = ""
    for name in DECKS:
        path = run_dir / f"{name}.log"
        if not path.is_file():
            raise SimulationError(f"{path}: no simulator log")
        text += path.read_text()
    return parse_figures(text)


def held_noise(kelvin, hold_capacitance, plate_capacitance, current):
    """Time noise of the comparator's held vcm: its sampled kT/C as the plate
    charge that would move the plate as far, at the cell's current."""
    return math.sqrt(BOLTZMANN * kelvin / hold_capacitance) * plate_capacitance / current


def figures(run_dir, temperature, supply):
    run_dir = Path(run_dir)
    kelvin = temperature + 273.15
    log = printed(run_dir)

    ratio = rppd_ratio(run_dir, kelvin)
    if not 0.8 < ratio < 1.25:
        raise SimulationError(f"the rppd's noise is {ratio:.2f} times its thermal noise")

    # cell, reset and comparator
    frequency, waves = read_wrdata(run_dir / "noise_cell.txt", ["density"])
    current = require(log, "cell_current_ua") * 1e-6
    capacitance = require(log, "top_capacitance_pf") * 1e-12
    hold_capacitance = require(log, "hold_capacitance_pf") * 1e-12
    if current <= 0 or capacitance <= 0 or hold_capacitance <= 0:
        raise SimulationError("non-positive cell current, top-plate or hold capacitance")
    time, strobe = read_wrdata(run_dir / "comparator_strobe.txt", ["strobe", "dp", "dn"])
    integration = integration_time(time, strobe["strobe"], strobe["dp"], strobe["dn"], supply)
    decision = decision_time(time, strobe["strobe"], strobe["dp"], strobe["dn"], supply)
    pre_frequency, pre_waves = read_wrdata(run_dir / "noise_preamp.txt", ["output", "referred"])
    latch_frequency, latch_waves = read_wrdata(run_dir / "noise_comparator.txt", ["density"])
    comparator_voltage, gain, preamp, latch = comparator_noise(
        pre_frequency, pre_waves["output"], pre_waves["referred"],
        latch_frequency, latch_waves["density"], integration)
    cell = window_charge_noise(frequency, waves["density"]) / current
    reset = math.sqrt(BOLTZMANN * kelvin * capacitance) / current
    hold = held_noise(kelvin, hold_capacitance, capacitance, current)
    comparator = comparator_voltage * capacitance / current

    # window
    thresholds = {stage: require(log, f"threshold_{stage}") for stage in STAGES}
    for stage, level in thresholds.items():
        if not 0.1 * supply < level < 0.9 * supply:
            raise SimulationError(f"the {stage} stage's threshold of {level} V is not a switching point")
    spectra = {stage: read_wrdata(run_dir / f"noise_stage_{stage}", ["density"]) for stage in STAGES}
    spectra = {stage: (f, w["density"]) for stage, (f, w) in spectra.items()}
    edge_time, edges = read_wrdata(run_dir / "window_edges.txt", WINDOW_NODES)
    start = stage_jitter(edge_time, edges, START_PATH, START_EDGE, thresholds, spectra, supply)
    stop = stage_jitter(edge_time, edges, STOP_PATH, STOP_EDGE, thresholds, spectra, supply)
    ramp_frequency, ramp_waves = read_wrdata(run_dir / "noise_ramp.txt", ["density"])
    ramp_current = require(log, "ramp_current_ua") * 1e-6
    if ramp_current <= 0:
        raise SimulationError("no current in the tracking stage")
    ramp, ramp_time = ramp_jitter(edge_time, edges, thresholds, ramp_frequency, ramp_waves["density"],
                                  ramp_current, supply, STOP_EDGE)
    detector = stop[[stage for _, _, stage in STOP_PATH].index("detect")]
    window = math.sqrt(sum(x ** 2 for x in start + stop) + ramp ** 2)

    total = math.sqrt(cell ** 2 + reset ** 2 + hold ** 2 + comparator ** 2 + window ** 2)
    return {
        "time_noise_ps": total * 1e12,
        "cell_noise_ps": cell * 1e12,
        "reset_noise_ps": reset * 1e12,
        "hold_noise_ps": hold * 1e12,
        "comparator_noise_ps": comparator * 1e12,
        "comparator_noise_uv": comparator_voltage * 1e6,
        "comparator_preamp_uv": preamp * 1e6,
        "comparator_latch_uv": latch * 1e6,
        "comparator_preamp_gain": gain,
        "comparator_integration_ns": integration * 1e9,
        "comparator_decision_ns": decision * 1e9,
        "window_noise_ps": window * 1e12,
        "window_start_ps": math.sqrt(sum(x ** 2 for x in start)) * 1e12,
        "window_stop_ps": math.sqrt(sum(x ** 2 for x in stop) + ramp ** 2) * 1e12,
        "tracking_noise_ps": math.hypot(ramp, detector) * 1e12,
        "ramp_time_ns": ramp_time * 1e9,
        "rppd_noise_ratio": ratio,
    }


def run(run_dir, root, temperature, supply):
    simulate(run_dir, root, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    return figures(run_dir, temperature, supply)


def main():
    print(f"noise estimate holds {PARTS}")
    root = Path(os.environ.get("ROWTICK_ROOT", Path(__file__).resolve().parent.parent))
    return report("noise", lambda: run(Path(os.environ["SIGNOFF_DIR"]), root, float(os.environ["SIGNOFF_TEMP"]),
                                       float(os.environ["SIGNOFF_VDD"])))


if __name__ == "__main__":
    sys.exit(main())
