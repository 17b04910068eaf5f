import numpy as np
import pytest

from rowtick import window_charge_post
from rowtick.waves import SimulationError

CURRENT = 150e-6
EXCESS = 1.2e-9
LSB = CURRENT * window_charge_post.PERIOD / window_charge_post.STEPS


def write_run(path, zero_extra=0.0, von_kicks=None, nominal=window_charge_post.NOMINAL):
    # one window every 400 ns, with zero_extra coulombs spread over the zero window's first 0.5 ns
    time = np.arange(0, 400e-9 * len(nominal) + 300e-9, 0.05e-9)
    current = np.zeros_like(time)
    charge = np.zeros_like(time)
    von = np.full_like(time, 2.0)
    for k, interval in enumerate(nominal):
        opening = 100e-9 + 400e-9 * k
        inside = (time >= opening) & (time < opening + interval + EXCESS)
        current[inside] = CURRENT
        charge[inside] = 3.3
        if k == 0:
            spike = (time >= opening) & (time < opening + 0.5e-9)
            current[spike] += zero_extra / 0.5e-9
        if von_kicks is not None:
            von[time >= opening] += von_kicks[k]
    with open(path / "window_charge_out.txt", "w") as out:
        for row in zip(time, current, von, charge):
            out.write(" ".join(f"{row[0]:.6e} {value:.9e}" for value in row[1:]) + "\n")


@pytest.mark.parametrize("lsb", [2.0, -2.0])
def test_zero_error_in_lsb_with_its_sign(tmp_path, lsb):
    write_run(tmp_path, zero_extra=lsb * LSB)
    figures = window_charge_post.figures(tmp_path)
    assert figures["zero_error_signed_lsb"] == pytest.approx(lsb, abs=0.05)
    assert figures["zero_error_lsb"] == pytest.approx(abs(lsb), abs=0.05)
    assert figures["lsb_fc"] == pytest.approx(LSB * 1e15, rel=0.01)
    assert figures["current_ua"] == pytest.approx(150, rel=1e-3)


def test_clean_windows_read_zero(tmp_path):
    write_run(tmp_path)
    figures = window_charge_post.figures(tmp_path)
    assert figures["zero_error_lsb"] < 0.05
    assert figures["settle_ns"] == pytest.approx(0, abs=0.1)


def test_quadratic_law_is_not_an_error():
    nominal = np.array(window_charge_post.NOMINAL)
    charges = 1e-13 + CURRENT * nominal + 2e3 * nominal**2
    signed, lsb, residual = window_charge_post.zero_error(nominal, charges)
    assert signed == pytest.approx(0, abs=1e-6)
    assert residual == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("kicks, worst", [((0.08, 0.0, 0.0, 0.0, 0.0, -0.03), 80),
                                          ((0.03, 0.0, 0.0, 0.0, 0.0, -0.08), -80)])
def test_worst_von_step_either_order(tmp_path, kicks, worst):
    write_run(tmp_path, von_kicks=kicks)
    figures = window_charge_post.figures(tmp_path)
    assert figures["von_step_mv"] == pytest.approx(worst, abs=0.5)
    assert figures["von_residue_mv"] == pytest.approx(worst, abs=0.5)


def test_missing_window_fails(tmp_path):
    write_run(tmp_path, nominal=window_charge_post.NOMINAL[:-1])
    with pytest.raises(SimulationError, match="windows"):
        window_charge_post.figures(tmp_path)


def test_missing_record_fails(tmp_path):
    with pytest.raises(SimulationError):
        window_charge_post.figures(tmp_path)
