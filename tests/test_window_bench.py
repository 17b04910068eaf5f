from pathlib import Path

import pytest

from rowtick import window_bench
from rowtick.waves import SimulationError

ROOT = Path(__file__).resolve().parent.parent
KIT = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models"


def header(suffix):
    return (f"* tt\n.lib {KIT}/cornerMOShv.lib mos_tt{suffix}\n"
            f".lib {KIT}/cornerCAP.lib cap_typ{suffix}\n.lib {KIT}/cornerDIO.lib dio_tt\n"
            ".option seed=3 reltol=1e-4\n.param vdd=3.3\n")


def test_mismatch_libraries_make_a_sample_run():
    assert window_bench.sampled(header("_mismatch"))
    assert not window_bench.sampled(header(""))
    with pytest.raises(SimulationError, match="no model library"):
        window_bench.sampled("* tt\n.param vdd=3.3\n")


def test_a_sample_run_stops_after_the_measure_slot_without_gate_measures():
    text = (ROOT / "benches" / "window.sp").read_text()
    nominal = window_bench.deck(text, "h.spice", "n.spice", legs_only=False)
    legs = window_bench.deck(text, "h.spice", "n.spice", legs_only=True)
    assert nominal.splitlines()[1:3] == [".include h.spice", ".include n.spice"]
    assert nominal.count(".meas tran") == len(window_bench.GATE)
    assert window_bench.FULL_STOP in nominal and window_bench.LEGS_STOP not in nominal
    assert ".meas" not in legs
    assert window_bench.LEGS_STOP in legs and window_bench.FULL_STOP not in legs
    assert "xwin.clock_on" in nominal and "xwin.clock_on" not in legs
    assert window_bench.LEGS_SAVE in legs
    with pytest.raises(SimulationError, match="stop time"):
        window_bench.deck(text.replace(window_bench.FULL_STOP, ".tran 0.5n 1u"), "h", "n", False)
