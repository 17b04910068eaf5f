import math

import numpy as np
import pytest

from rowtick import model_bench
from rowtick.model import PERIOD, Array, Cell, Channel, Noise, Window
from rowtick.trim import ratio
from rowtick.waves import SimulationError

STEP = 5.2e-15
PLATE = 3e-12
BINARY = np.array([512, 256, 128, 64, 32, 16, 8, 4, 2, 1])


def linear_array(step=STEP, plate=PLATE, vcm=None):
    levels = np.linspace(0.4, 4.6, 421)
    vcm = 0.45 + 501.5 * step / plate if vcm is None else vcm
    return Array(levels, (levels - 0.45) * plate, BINARY * step, vcm)


def flat_cell(current=150e-6, output=0.0):
    levels = np.linspace(0.3, 2.6, 47)
    currents = {code: np.full(levels.shape, current * ratio(code) / ratio(16)) for code in (0, 16, 31)}
    return Cell(levels, currents, np.full(levels.shape, output))


def scaled_window(zero_charge):
    """A zero window whose charge goes with the current, zero_charge at code 16."""
    charges = {code: zero_charge * ratio(code) / ratio(16) for code in (0, 31)}
    return Window(charges, {0: 1.2e-9, 31: 1.2e-9})


def channel(step=STEP, plate=PLATE, current=150e-6, zero_charge=40e-15, output=0.0):
    return Channel(flat_cell(current, output), linear_array(step, plate), scaled_window(zero_charge))


def expected(charge, step=STEP):
    return math.ceil(charge / step + 511 - 501.5)


def test_known_parameters_give_known_codes():
    model = channel()
    for interval in (0.0, 15e-9, PERIOD):
        charge = 40e-15 + 150e-6 * interval
        assert model.code(interval, 16)[0] == expected(charge)


def test_trim_scales_the_current():
    model = channel()
    charge = 40e-15 * ratio(0) / ratio(16) + 150e-6 * ratio(0) / ratio(16) * PERIOD
    assert model.code(PERIOD, 0)[0] == expected(charge)


def test_a_doubled_array_halves_the_span():
    single = channel().point(16).span
    double = channel(step=2 * STEP, plate=2 * PLATE).point(16).span
    assert abs(double - single / 2) <= 1


def test_a_halved_current_halves_the_span():
    single = channel().point(16).span
    half = channel(current=75e-6, zero_charge=20e-15).point(16).span
    assert abs(half - single / 2) <= 1


def test_output_capacitance_takes_its_share():
    plain = channel().point(16).span
    loaded = channel(output=0.1e-12).point(16).span
    assert abs(loaded - plain * 3.0 / 3.1) <= 1


def test_offset_moves_the_code_by_its_charge():
    model = channel()
    model.offset = 10 * STEP / PLATE
    assert model.code(15e-9, 16)[0] == expected(40e-15 + 150e-6 * 15e-9) - 10


def test_search_saturates_at_the_ends():
    array = linear_array()
    assert array.convert([-1e-12])[0] == 0
    assert array.convert([10e-12])[0] == 1023


def test_code_is_monotonic_with_uneven_weights():
    array = linear_array()
    array.weights = array.weights * (1 + 0.02 * np.sin(np.arange(10)))
    codes = array.convert(np.linspace(0, 5e-12, 20000))
    assert np.all(np.diff(codes) >= 0)


def test_lsb_half_error_sees_a_doubled_bit_zero():
    array = linear_array()
    assert abs(array.lsb_half_error()) < 1e-9
    array.weights[-1] *= 2
    assert array.lsb_half_error() == pytest.approx(1.0, rel=0.01)


def test_model_trim_lands_near_the_target():
    model = channel(current=142e-6, zero_charge=38e-15)
    result = model.trim()
    assert abs(model.point(result.code).span - 900) <= 4


def test_noise_adds_in_power():
    assert Noise(3e-12, 4e-12, 0.0, 0.0, 0.0).total == pytest.approx(5e-12)
    assert Noise(0.0, 0.0, 3e-12, 0.0, 4e-12).total == pytest.approx(5e-12)


def test_interval_outside_the_charge_run_fails():
    with pytest.raises(SimulationError):
        channel().charge(1e-6, 16)


def test_falling_charge_record_fails():
    levels = np.linspace(0.4, 2.6, 50)
    with pytest.raises(SimulationError):
        Array(levels, -levels, BINARY * STEP, 1.2)


def test_array_that_misses_vcm_fails():
    levels = np.linspace(0.4, 1.0, 50)
    with pytest.raises(SimulationError):
        Array(levels, levels * PLATE, BINARY * STEP, 1.2)


def test_negative_cell_current_fails():
    levels = np.linspace(0.3, 2.6, 10)
    with pytest.raises(SimulationError):
        Cell(levels, {0: np.full(10, 1e-4), 16: np.full(10, -1e-4)}, np.zeros(10))


def test_missing_block_output_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model_bench, "simulate", lambda run_dir, name: "")
    with pytest.raises(SimulationError):
        model_bench.cell(tmp_path)


def test_garbled_block_output_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model_bench, "simulate", lambda run_dir, name: "")
    (tmp_path / "array_charge").write_text("0 1 0 0.45\n1e-9 garbled 1e-9 0.46\n")
    with pytest.raises(SimulationError):
        model_bench.array(tmp_path)


def test_offset_search_that_never_bracketed_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model_bench, "simulate",
                        lambda run_dir, name: "bracketed = 0\nplate_offset_mv = 0.5\n")
    with pytest.raises(SimulationError):
        model_bench.offset(tmp_path)


def test_without_a_window_codes_start_at_zero_charge():
    model = channel()
    model.window = None
    assert model.code(15e-9, 16)[0] == expected(150e-6 * 15e-9)


def test_switched_off_cell_takes_its_charge_up_to_vcm():
    plain = channel(zero_charge=200e-15)
    loaded = channel(zero_charge=200e-15)
    cell = loaded.cell
    loaded.cell = Cell(cell.levels, cell.currents, cell.output_capacitance, np.full(cell.levels.shape, 0.16e-12))
    zero = 200e-15
    end = plain.array.level_at(zero)
    taken = 0.16e-12 * (plain.array.vcm - end)
    assert loaded.code(0.0, 16)[0] == expected(zero - taken)
    assert loaded.code(0.0, 16)[0] < plain.code(0.0, 16)[0] - 15


def test_code_law_for_the_testbench_matches_the_search():
    from rowtick import model_law
    text = model_law.text(channel(zero_charge=200e-15), "a model of known parameters")
    assert "real model_weights [10] = '{512.000000, 256.000000" in text
    codes = next(line for line in text.splitlines() if line.startswith("int model_check_codes"))
    assert "0, " in codes and codes.rstrip("};").endswith("1023")


def test_code_law_needs_a_run(tmp_path):
    from rowtick import model_law
    with pytest.raises(SimulationError):
        model_law.main(["model_law", str(tmp_path), "empty"])


def test_a_tracking_window_keeps_its_charge_across_the_trim():
    model = channel()
    model.window = Window({0: 200e-15, 31: 200e-15}, {0: 1.4e-9, 31: 1.1e-9})
    assert model.code(0.0, 0)[0] == model.code(0.0, 31)[0] == expected(200e-15)
    assert model.window.width(16) == pytest.approx(1.4e-9 - 0.3e-9 * (ratio(16) - ratio(0)) / (ratio(31) - ratio(0)))


def test_window_run_at_one_code_fails():
    with pytest.raises(SimulationError):
        Window({16: 200e-15}, {16: 1.2e-9})


def write_array_runs(path, join_pulses, join_end=280e-9):
    """A plate charged at 150 uA, bits of 1, 2, ... 512 fC, and the joining
    comparator's current as (start, stop, amps) pulses."""
    steps = model_bench.CHARGE_STEPS
    time = np.linspace(0, steps[-1] + 1e-9, 400)
    (path / "array_charge").write_text("\n".join(
        f"{t:.6e} 1.5e-4 {t:.6e} {0.45 + t * 5e6:.6f}" for t in time) + "\n")
    rows = []
    for k, step in enumerate(model_bench.WEIGHT_STEPS):
        rows += [f"{step - 0.1e-9:.6e} 0", f"{step:.6e} {2 ** k * 1e-6:.6e}",
                 f"{step + 1e-9:.6e} {2 ** k * 1e-6:.6e}", f"{step + 1.1e-9:.6e} 0"]
    rows.append(f"{model_bench.WEIGHT_STEPS[-1] + model_bench.WEIGHT_SPACING:.6e} 0")
    (path / "array_weights").write_text("\n".join(rows) + "\n")
    join = np.linspace(0, join_end, 28001)
    current = np.zeros_like(join)
    for start, stop, amps in join_pulses:
        current[(join >= start) & (join < stop)] = amps
    (path / "array_join").write_text("\n".join(f"{t:.6e} {i:.6e}" for t, i in zip(join, current)) + "\n")


def test_comparator_join_charge_and_capacitance(tmp_path, monkeypatch):
    monkeypatch.setattr(model_bench, "simulate", lambda run_dir, name: "")
    # 10 fC on joining, 1 fC for the 10 mV step: 100 fF
    write_array_runs(tmp_path, [(20e-9, 30e-9, 1e-6), (151e-9, 153e-9, 0.5e-6)])
    array = model_bench.array(tmp_path)
    assert array.joined == pytest.approx(10e-15, rel=0.01)
    assert array.joined_capacitance == pytest.approx(100e-15, rel=0.01)
    # the other way round, so neither figure reads the other's span
    write_array_runs(tmp_path, [(20e-9, 22e-9, 0.5e-6), (151e-9, 161e-9, 1e-6)])
    array = model_bench.array(tmp_path)
    assert array.joined == pytest.approx(1e-15, rel=0.01)
    assert array.joined_capacitance == pytest.approx(1e-12, rel=0.01)
    assert array.threshold == pytest.approx(float(array.charge_at(array.vcm)) + 1e-15)


def test_short_join_record_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model_bench, "simulate", lambda run_dir, name: "")
    write_array_runs(tmp_path, [(20e-9, 30e-9, 1e-6)], join_end=200e-9)
    with pytest.raises(SimulationError, match="join record"):
        model_bench.array(tmp_path)
