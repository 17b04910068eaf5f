import pytest

from rowtick import trim, trim_reach_post
from rowtick.waves import SimulationError

LOG = """Circuit: * trim_reach at tt
current_low_ua = {low}
current_mid_ua = {mid}
current_high_ua = {high}
full_scale_fc = {charge}
ngspice-45 done
"""


def write_log(path, low=130.0, mid=150.0, high=170.0, charge=5320.0):
    (path / "run.log").write_text(LOG.format(low=low, mid=mid, high=high, charge=charge))


def test_span_of_a_known_current():
    # 150 uA for one 31.25 ns period on 5.2 fC per code
    assert trim_reach_post.span(150e-6, 5.2e-15) == pytest.approx(901.44, abs=0.01)


def test_margins_in_trim_steps():
    # a span of 1000 at code 31 sits 100 codes above 900, and one step there is
    # 1000 x (0.24 / 31) / 1.12 = 6.91 codes
    low, high = trim_reach_post.margins(880.0, 1000.0)
    assert high == pytest.approx(100 / (1000 * trim.STEP / 1.12), rel=1e-9)
    assert low == pytest.approx(20 / (880 * trim.STEP / 0.88), rel=1e-9)
    assert high == pytest.approx(14.47, abs=0.01)
    assert low == pytest.approx(2.58, abs=0.01)


def test_a_span_past_the_target_gives_a_negative_margin():
    low, high = trim_reach_post.margins(910.0, 1000.0)
    assert low < 0 < high
    low, high = trim_reach_post.margins(800.0, 890.0)
    assert high < 0 < low


@pytest.mark.parametrize("low, high", [(128.0, 166.0), (134.0, 175.0)])
def test_figure_is_the_worse_end(tmp_path, low, high):
    write_log(tmp_path, low=low, high=high)
    found = trim_reach_post.figures(tmp_path)
    assert found["margin_steps"] == min(found["margin_low_steps"], found["margin_high_steps"])
    assert found["charge_per_code_fc"] == pytest.approx(5320 / 1023)
    assert found["span_low_codes"] == pytest.approx(low * 1e-6 * 31.25e-9 / (5.32e-12 / 1023))


def test_ends_in_either_order(tmp_path):
    # the low end is worse in the first case, the high end in the second
    write_log(tmp_path, low=140.0, high=170.0)
    first = trim_reach_post.figures(tmp_path)
    assert first["margin_steps"] == pytest.approx(first["margin_low_steps"])
    write_log(tmp_path, low=120.0, high=156.0)
    second = trim_reach_post.figures(tmp_path)
    assert second["margin_steps"] == pytest.approx(second["margin_high_steps"])


def test_swapped_ends_fail(tmp_path):
    write_log(tmp_path, low=170.0, high=130.0)
    with pytest.raises(SimulationError):
        trim_reach_post.figures(tmp_path)


def test_negative_charge_fails(tmp_path):
    write_log(tmp_path, charge=-5320.0)
    with pytest.raises(SimulationError):
        trim_reach_post.figures(tmp_path)


def test_missing_figure_fails(tmp_path):
    (tmp_path / "run.log").write_text("current_low_ua = 130\ncurrent_mid_ua = 150\nfull_scale_fc = 5320\n")
    with pytest.raises(SimulationError):
        trim_reach_post.figures(tmp_path)


def test_garbled_figure_fails(tmp_path):
    write_log(tmp_path, high="nan")
    with pytest.raises(SimulationError):
        trim_reach_post.figures(tmp_path)


def test_failed_run_fails(tmp_path):
    write_log(tmp_path)
    with open(tmp_path / "run.log", "a") as log:
        log.write("Error: measure full_scale_charge failed\n")
    with pytest.raises(SimulationError):
        trim_reach_post.figures(tmp_path)


def test_missing_log_fails(tmp_path):
    with pytest.raises(OSError):
        trim_reach_post.figures(tmp_path)
