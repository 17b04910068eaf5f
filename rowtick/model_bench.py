"""Model bench: the error model fitted from block runs, against one transistor conversion."""

import os
import sys
from pathlib import Path

import numpy as np

from . import channel, noise_post
from .model import BITS, Array, Cell, Channel, Noise, Window
from .waves import SimulationError, parse_figures, read_wrdata, report, require, run_with_models
from .window_charge_post import integral, windows

ROOT = Path(os.environ.get("ROWTICK_ROOT", Path(__file__).resolve().parent.parent))
TRIM_CODES = (0, 16, 31)
WINDOW_CODES = (0, 31)
VCM = 1.224

# the cell deck's ramp: 0.35 V to 2.45 V from 10 ns to 52 ns, at trim code 16
RAMP_CODE = 16
RAMP = (10e-9, 52e-9)
# the array deck's steps of charge: one every 4 ns from 15 ns, read just before the next
CHARGE_STEPS = [15e-9 + 4e-9 * k - 0.05e-9 for k in range(67)]
# the second comparator joins its held plate at 20 ns and steps 10 mV at 150 ns
JOIN_SPAN = (15e-9, 149e-9, 279e-9)
JOIN_STEP = 10e-3
# the weights deck steps bit 9 at 20 ns and each lower bit 20 ns later
WEIGHT_SPACING = 20e-9
WEIGHT_STEPS = [20e-9 + WEIGHT_SPACING * k for k in range(BITS)]
# zero window's charge from 5 ns before it opens to 40 ns after it closes
BEFORE, AFTER = 5e-9, 40e-9

def simulate(run_dir, name):
    """Run one of the model's block decks with the corner's models and cells."""
    return run_with_models(run_dir, Path(ROOT, "benches", f"{name}.sp"),
                           os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])


def ramp(path, what):
    """Current and plate level inside the cell deck's ramp, and its slope."""
    time, waves = read_wrdata(path, ["current", "level"])
    keep = (time > RAMP[0] + 1e-9) & (time < RAMP[1] - 1e-9)
    if np.count_nonzero(keep) < 10:
        raise SimulationError(f"the {what} ramp record is too short")
    levels = waves["level"][keep]
    slope = np.polyfit(time[keep], levels, 1)[0]
    if slope <= 0:
        raise SimulationError(f"the {what} ramp does not rise")
    return levels, waves["current"][keep], slope


def cell(run_dir, run=True):
    if run:
        simulate(run_dir, "model_cell")
    currents = {}
    for code in TRIM_CODES:
        levels, waves = read_wrdata(run_dir / f"cell_dc_{code}", ["current"])
        currents[code] = waves["current"]

    on_levels, on_current, on_slope = ramp(run_dir / "cell_ramp", "cell's")
    inside = np.clip(levels, on_levels[0], on_levels[-1])
    lost = np.interp(inside, levels, currents[RAMP_CODE]) - np.interp(inside, on_levels, on_current)

    off_levels, off_current, off_slope = ramp(run_dir / "cell_off", "switched-off cell's")
    drawn = -np.interp(np.clip(levels, off_levels[0], off_levels[-1]), off_levels, off_current)
    return Cell(levels, currents, np.maximum(lost / on_slope, 0.0), np.maximum(drawn / off_slope, 0.0))


def array(run_dir, run=True):
    if run:
        simulate(run_dir, "model_array")
    time, waves = read_wrdata(run_dir / "array_charge", ["current", "level"])
    if time[-1] < CHARGE_STEPS[-1]:
        raise SimulationError("the array's charge record ends before its last step")
    charge = np.concatenate(([0.0], np.cumsum(0.5 * (waves["current"][1:] + waves["current"][:-1]) * np.diff(time))))
    levels = np.interp(CHARGE_STEPS, time, waves["level"])
    charges = np.interp(CHARGE_STEPS, time, charge)

    if run:
        simulate(run_dir, "model_weights")
    time, held = read_wrdata(run_dir / "array_weights", ["current"])
    if time[-1] < WEIGHT_STEPS[-1] + WEIGHT_SPACING - 0.5e-9:
        raise SimulationError(f"the weights run ends at {time[-1] * 1e9:.1f} ns")
    weights = [integral(time, held["current"], step - 0.5e-9, step + WEIGHT_SPACING - 0.5e-9)
               for step in WEIGHT_STEPS]

    time, join = read_wrdata(run_dir / "array_join", ["current"])
    before, stepped, end = JOIN_SPAN
    if time[-1] < end:
        raise SimulationError(f"the comparator's join record ends at {time[-1] * 1e9:.1f} ns")
    joined = integral(time, join["current"], before, stepped)
    joined_capacitance = integral(time, join["current"], stepped, end) / JOIN_STEP
    return Array(levels, charges, np.array(weights), VCM, joined, joined_capacitance)


def window(run_dir, run=True):
    if run:
        simulate(run_dir, "model_window")
    charges, widths = {}, {}
    for code in WINDOW_CODES:
        time, waves = read_wrdata(run_dir / f"model_window_{code}", ["current", "charge", "level"])
        edges = windows(time, waves["charge"])
        if len(edges) != 1:
            raise SimulationError(f"{len(edges)} windows in the zero-window run at trim code {code}, expected one")
        opening, closing = edges[0]
        if closing + AFTER > time[-1]:
            raise SimulationError("the zero-window record ends too early")
        charges[code] = integral(time, waves["current"], opening - BEFORE, closing + AFTER)
        widths[code] = closing - opening
    return Window(charges, widths)


def offset(run_dir, run=True):
    log = simulate(run_dir, "offset") if run else (Path(run_dir) / "offset.log").read_text()
    figures = parse_figures(log)
    if require(figures, "bracketed") != 1:
        raise SimulationError("the offset search never bracketed the trip point")
    return require(figures, "plate_offset_mv") * 1e-3


def noise(run_dir, temperature, supply, run=True):
    if run:
        noise_post.simulate(run_dir, ROOT, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    parts = noise_post.figures(run_dir, temperature, supply)
    return Noise(*(parts[f"{name}_noise_ps"] * 1e-12 for name in ("cell", "reset", "hold", "comparator", "window")))


def fit(run_dir, temperature=None, supply=None, with_offset=True, with_noise=True, run=True):
    """The model at the corner the environment names, from its block runs;
    with run=False, from the outputs that an earlier run left in run_dir."""
    run_dir = Path(run_dir)
    model = Channel(cell(run_dir, run), array(run_dir, run), window(run_dir, run))
    if with_offset:
        model.offset = offset(run_dir, run)
    if with_noise:
        model.noise = noise(run_dir, temperature, supply, run)
    return model


def parameters(model):
    """The fitted parameters, for the table."""
    array, cell = model.array, model.cell
    out = {f"cell_current_code{code}_ua": float(cell.current(code, VCM)) * 1e6 for code in TRIM_CODES}
    out.update({
        "cell_output_ff": float(cell.capacitance(VCM)) * 1e15,
        "cell_off_ff": float(np.interp(VCM, cell.levels, cell.off_capacitance)) * 1e15,
        "top_capacitance_reset_pf": float(array.capacitance(array.levels[0])) * 1e12,
        "top_capacitance_vcm_pf": float(array.capacitance(VCM)) * 1e12,
        "comparator_join_codes": array.joined / array.step,
        "comparator_join_ff": array.joined_capacitance * 1e15,
        "vcm_charge_codes": array.threshold / array.step,
        "step_fc": array.step * 1e15,
        "placement_codes": array.placement_codes(),
        "lsb_half_error_codes": array.lsb_half_error(),
        "zero_window_code0_fc": model.window.charge(0) * 1e15,
        "zero_window_code0_ns": model.window.width(0) * 1e9,
        "zero_window_code31_fc": model.window.charge(31) * 1e15,
        "zero_window_code31_ns": model.window.width(31) * 1e9,
        "offset_mv": model.offset * 1e3,
    })
    if model.noise is not None:
        out.update({
            "time_noise_ps": model.noise.total * 1e12,
            "noise_cell_ps": model.noise.cell * 1e12,
            "noise_reset_ps": model.noise.reset * 1e12,
            "noise_hold_ps": model.noise.hold * 1e12,
            "noise_comparator_ps": model.noise.comparator * 1e12,
            "noise_window_ps": model.noise.window * 1e12,
        })
    return out


def transistors(vdda, vddd, code=0):
    zero, full = channel.run([channel.Request("zero"), channel.Request("full")], code, vdda, vddd,
                             f"model_code{code}")
    for name, result in (("zero", zero), ("full", full)):
        if result.saturated or result.no_event:
            raise SimulationError(f"the transistors' {name} conversion at trim code {code} failed")
    return zero.code, full.code


def figures(run_dir, temperature, vdda, vddd):
    model = fit(run_dir, temperature, vdda)
    predicted = model.point(0)
    trimmed = model.trim().code
    zero, full = transistors(vdda, vddd)
    out = {
        "full_code_error_lsb": abs(predicted.full - full),
        "full_code_error_signed_lsb": predicted.full - full,
        "model_full_code": predicted.full,
        "transistor_full_code": full,
        "model_zero_code": predicted.zero,
        "transistor_zero_code": zero,
        "model_span_codes": predicted.span,
        "transistor_span_codes": full - zero,
        "model_trim_code": trimmed,
        "model_noise_codes": model.noise_codes(trimmed),
    }
    out.update(parameters(model))
    return out


def main():
    return report("model", lambda: figures(Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_TEMP"]),
                                           float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDDD"])))


if __name__ == "__main__":
    sys.exit(main())
