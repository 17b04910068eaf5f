import numpy as np
import pytest

from rowtick import kickback_bench, offset_post
from rowtick.waves import SimulationError


def test_integral_of_a_known_pulse():
    # 2 uA for 3 ns inside a longer record, sampled unevenly: 6 fC
    time = np.sort(np.concatenate((np.linspace(0, 10e-9, 37), [4.1e-9, 6.9e-9])))
    current = np.where((time >= 4e-9) & (time <= 7e-9), 2e-6, 0.0)
    dense = np.linspace(0, 10e-9, 100001)
    square = np.where((dense >= 4e-9) & (dense <= 7e-9), 2e-6, 0.0)
    assert kickback_bench.integral(dense, square, 1e-9, 9e-9) == pytest.approx(6e-15, rel=1e-3)
    assert kickback_bench.integral(dense, -square, 1e-9, 9e-9) == pytest.approx(-6e-15, rel=1e-3)
    # half the window cut at an interpolated sample
    assert kickback_bench.integral(dense, square, 5.5e-9, 9e-9) == pytest.approx(3e-15, rel=1e-3)
    assert kickback_bench.integral(time, current, 0, 10e-9) > 0


def test_integral_refuses_a_window_outside_the_record():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(SimulationError, match="outside the record"):
        kickback_bench.integral(time, np.zeros_like(time), 5e-9, 12e-9)


def test_search_starts_a_period_later_after_a_long_window():
    _, _, zero_begin, _ = kickback_bench.search_times(0, 1e-9)
    _, _, long_begin, _ = kickback_bench.search_times(0, 16e-9)
    assert long_begin - zero_begin == pytest.approx(31.25e-9)


def test_offset_post_reads_a_bracketed_bisection(tmp_path):
    (tmp_path / "run.log").write_text("bracketed = 1\nplate_offset_mv = -2.5\nresolution_mv = 0.01\n")
    assert offset_post.figures(tmp_path) == {"offset_mv": -2.5, "resolution_mv": 0.01}


@pytest.mark.parametrize("log, message", [
    ("bracketed = 0\nplate_offset_mv = 0\nresolution_mv = 0.01\n", "both decisions"),
    ("bracketed = 1\nplate_offset_mv = 3\nresolution_mv = 0.5\n", "wide"),
    ("bracketed = 1\nresolution_mv = 0.01\n", "plate_offset_mv"),
])
def test_offset_post_refuses_an_open_bisection(tmp_path, log, message):
    (tmp_path / "run.log").write_text(log)
    with pytest.raises(SimulationError, match=message):
        offset_post.figures(tmp_path)


def test_offset_post_needs_its_log(tmp_path):
    with pytest.raises(OSError):
        offset_post.figures(tmp_path)


def decision_record(decisions, path=1e-9, high=13e-9):
    """Twenty strobes with their latch set at the given delays, the output
    toggling on every other strobe a path delay after its set."""
    time = np.arange(0, 21 * 31.25e-9, 0.01e-9)
    strobe, latch_set, clock = (np.zeros_like(time) for _ in range(3))
    output = np.zeros_like(time)
    level = 0.0
    for k, delay in enumerate(decisions):
        t0 = 10e-9 + k * 31.25e-9
        strobe[(time >= t0) & (time < t0 + high)] = 3.0
        clock[(time >= t0) & (time < t0 + high)] = 1.2
        if delay is not None:
            latch_set[(time >= t0 + delay) & (time < t0 + high + 0.5e-9)] = 3.0
            if k % 2 == 0:
                level = 1.2 - level
                output[time >= t0 + delay + path] = level
                output[(time < t0 + delay + path) & (time >= t0)] = 1.2 - level
    waves = {"v(xcmp.strobe)": strobe, "v(xcmp.xlatch.setp)": latch_set, "v(xcmp.xlatch.setn)": np.zeros_like(time),
             "comp_l": output, "clk_l": clock}
    return time, waves


def test_decision_slack_takes_the_latest_decision():
    delays = [5e-9] * 20
    delays[6] = 9e-9
    time, waves = decision_record(delays)
    slack, path = kickback_bench.decision_slack(time, waves, 3.0, 1.2)
    assert path == pytest.approx(1e-9, abs=0.02e-9)
    assert slack == pytest.approx(13e-9 - 9e-9 - 1e-9, abs=0.03e-9)
    # the same record in the other order
    time, waves = decision_record(delays[::-1])
    assert kickback_bench.decision_slack(time, waves, 3.0, 1.2)[0] == pytest.approx(3e-9, abs=0.03e-9)


def test_a_strobe_with_no_decision_reads_far_below_zero():
    delays = [5e-9] * 20
    delays[3] = None
    time, waves = decision_record(delays)
    assert kickback_bench.decision_slack(time, waves, 3.0, 1.2)[0] < -10e-9


def test_decision_slack_needs_every_strobe():
    time, waves = decision_record([5e-9] * 19 + [5e-9])
    waves["v(xcmp.strobe)"][time > 15 * 31.25e-9] = 0
    with pytest.raises(SimulationError, match="strobes"):
        kickback_bench.decision_slack(time, waves, 3.0, 1.2)
