import numpy as np
import pytest

from rowtick import linearity
from rowtick.model import PERIOD, Array, Cell, Channel
from rowtick.trim import ratio
from rowtick.waves import SimulationError

STEP = 5.2e-15
PLATE = 3e-12
BINARY = np.array([512, 256, 128, 64, 32, 16, 8, 4, 2, 1], dtype=float)


def channel(weights=BINARY, step=STEP):
    """A flat cell into a linear plate, so every width comes from the weights."""
    levels = np.linspace(0.4, 4.6, 421)
    array = Array(levels, (levels - 0.45) * PLATE, weights * step, 0.45 + 501.5 * step / PLATE)
    cell_levels = np.linspace(0.3, 4.7, 45)
    currents = {code: np.full(cell_levels.shape, 150e-6 * ratio(code) / ratio(16)) for code in (0, 16, 31)}
    return Channel(Cell(cell_levels, currents, np.zeros(cell_levels.shape)), array)


def sweep(weights=BINARY, points=linearity.POINTS, step=STEP):
    model = channel(weights, step)
    edges = linearity.code_edges(lambda interval: model.code(interval, 16), 0.0, PERIOD, points)
    return edges, linearity.analyse(edges)


def dnl_of(result, code):
    return result["dnl"][list(result["codes"]).index(code)]


def test_binary_weights_are_linear():
    edges, result = sweep()
    assert edges.first == 10
    assert 900 < edges.last - edges.first < 905
    assert np.max(np.abs(result["dnl"])) < 0.01
    assert np.max(np.abs(result["inl"])) < 0.01
    assert result["missing"] == 0
    assert result["mean_width"] * 1e12 == pytest.approx(STEP / 150e-6 * 1e12, rel=1e-3)


def test_doubled_lsb_bit_zero_widens_odd_codes_and_loses_even_ones():
    weights = BINARY.copy()
    weights[-1] = 2
    edges, result = sweep(weights)
    assert dnl_of(result, 101) == pytest.approx(1.0, abs=0.02)
    assert dnl_of(result, 100) == pytest.approx(-1.0, abs=1e-6)
    assert result["missing"] > 400
    summary = linearity.summary(result)
    assert summary["dnl_lsb"] == pytest.approx(1.0, abs=0.02)
    assert summary["missing_codes"] == result["missing"]


@pytest.mark.parametrize("error", [0.01, -0.01])
def test_one_msb_unit_off_shows_at_its_transitions(error):
    # bit 5 carries one unit of 32 LSB, and the code that sets it takes the error
    weights = BINARY.copy()
    weights[4] *= 1 + error
    _, result = sweep(weights)
    assert dnl_of(result, 96) == pytest.approx(32 * error, abs=0.01)
    assert dnl_of(result, 128) == pytest.approx(-32 * error, abs=0.01)
    assert abs(dnl_of(result, 112)) < 0.01
    summary = linearity.summary(result)
    assert summary["dnl_lsb"] == pytest.approx(0.32, abs=0.01)
    assert abs(summary["dnl_signed_lsb"]) == pytest.approx(0.32, abs=0.01)
    assert summary["worst_code"] % 32 == 0


def test_heavy_msb_steps_the_inl():
    # bit 9 one LSB heavy moves every edge above code 512 by one LSB
    weights = BINARY.copy()
    weights[0] += 1
    edges, result = sweep(weights)
    at = list(result["edge_codes"]).index(512)
    assert result["inl"][at] == pytest.approx(-(511 - edges.first) / (edges.last - edges.first), abs=0.01)
    assert result["inl"][at + 1] - result["inl"][at] == pytest.approx(1.0, abs=0.01)
    assert dnl_of(result, 512) == pytest.approx(1.0, abs=0.01)


@pytest.mark.parametrize("values, index", [([0.3, -0.7], 1), ([-0.7, 0.3], 0), ([0.7, -0.3], 0), ([-0.3, 0.7], 1)])
def test_largest_magnitude_of_either_sign(values, index):
    assert linearity.largest(np.array(values)) == index


def test_too_few_points_fail():
    with pytest.raises(SimulationError):
        sweep(points=2000)


def test_array_short_of_the_period_fails():
    # a step of a quarter leaves the period's charge past code 1023
    with pytest.raises(SimulationError):
        sweep(step=STEP / 4)


def test_falling_codes_fail():
    with pytest.raises(SimulationError):
        linearity.code_edges(lambda x: (200 - 100 * x).astype(int), 0.0, 1.0, 1000)


def test_edges_file_round_trip(tmp_path):
    edges, result = sweep()
    path = tmp_path / "edges.txt"
    linearity.write_edges(path, edges, 16, "tt")
    again = linearity.analyse(linearity.read_edges(path))
    assert np.allclose(again["dnl"], result["dnl"], atol=1e-4)
    assert list(again["codes"]) == list(result["codes"])


def test_garbled_edges_file_fails(tmp_path):
    path = tmp_path / "edges.txt"
    path.write_text("# tt\n11 1.0\n12 garbled\n13 3.0\n")
    with pytest.raises((SimulationError, ValueError)):
        linearity.read_edges(path)


def test_edges_file_with_a_gap_fails(tmp_path):
    path = tmp_path / "edges.txt"
    path.write_text("# tt\n11 1.0\n12 2.0\n14 3.0\n15 4.0\n")
    with pytest.raises(SimulationError):
        linearity.read_edges(path)


def test_short_weights_run_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(linearity.model_bench, "simulate", lambda run_dir, name: "")
    steps = linearity.model_bench.CHARGE_STEPS
    time = np.linspace(0, steps[-1] + 1e-9, 400)
    rows = [f"{t:.6e} 1.5e-4 {t:.6e} {0.45 + t * 5e7:.6f}" for t in time]
    (tmp_path / "array_charge").write_text("\n".join(rows) + "\n")
    (tmp_path / "array_weights").write_text("0 0\n1e-9 1e-6\n2e-9 0\n")
    with pytest.raises(SimulationError, match="weights run ends"):
        linearity.model_bench.array(tmp_path)


def test_failed_block_run_exits_non_zero(tmp_path, monkeypatch):
    def fail(run_dir):
        raise SimulationError("ngspice exited with 1 on model_cell")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setattr(linearity.model_bench, "cell", fail)
    assert linearity.main() == 1


def test_per_bit_threshold_shows_at_the_msb_transition():
    # every decision after the first 0.6 LSB higher, as a kicked vcm gives
    model = channel()
    model.thresholds = np.array([0.6] * 9 + [0.0])
    edges = linearity.code_edges(lambda interval: model.code(interval, 16), 0.0, PERIOD)
    result = linearity.analyse(edges)
    assert dnl_of(result, 511) == pytest.approx(-0.6, abs=0.01)
    assert dnl_of(result, 512) == pytest.approx(0.6, abs=0.01)
    assert abs(dnl_of(result, 300)) < 0.01
