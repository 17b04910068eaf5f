import pytest

from rowtick import trim, trim_law
from rowtick.waves import SimulationError


def log(currents):
    return "".join(f"current_code{code}_ua = {current}\n" for code, current in enumerate(currents))


def law_currents(scale=131.0):
    return [scale * trim.ratio(code) / trim.ratio(0) for code in trim_law.CODES]


def test_mirror_on_the_law_has_no_error(tmp_path):
    (tmp_path / "run.log").write_text(log(law_currents()))
    figures = trim_law.figures(tmp_path)
    assert figures["law_error_max_codes"] == pytest.approx(0, abs=1e-3)
    assert figures["ratio_code31"] == pytest.approx(1.12 / 0.88, abs=1e-5)


@pytest.mark.parametrize("factor, error", [(0.995, 4.52), (1.01, -8.91)])
def test_top_code_off_the_law(tmp_path, factor, error):
    currents = law_currents()
    currents[31] *= factor
    (tmp_path / "run.log").write_text(log(currents))
    assert trim_law.figures(tmp_path)["law_error_max_codes"] == pytest.approx(error, abs=0.01)


def test_a_code_that_lowers_the_current_fails():
    currents = dict(enumerate(law_currents()))
    currents[16] = currents[15] * 0.999
    with pytest.raises(SimulationError):
        trim_law.ratios(currents)


def test_missing_code_fails(tmp_path):
    (tmp_path / "run.log").write_text(log(law_currents()[:20]))
    with pytest.raises(SimulationError):
        trim_law.figures(tmp_path)
