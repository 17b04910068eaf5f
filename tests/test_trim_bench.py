import pytest

from rowtick import channel, late_event_bench, model_bench, supply_bench, trim_bench
from rowtick.measure import Conversion
from rowtick.trim import ratio
from rowtick.waves import SimulationError


@pytest.fixture(autouse=True)
def no_model_runs(monkeypatch, tmp_path):
    """The trim and supply benches fit no model, so a fit fails the test."""
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    def fit(*args, **kwargs):
        raise AssertionError("a model fit in a whole-channel bench")
    monkeypatch.setattr(model_bench, "fit", fit)


def fake_run(spans, log, interval=450):
    """channel.run stand-in: zero reads 20, full 20 plus spans[trim], 15 ns
    interval, each plus the supply's offset of 3 codes a volt from 3.3 V."""
    def run(requests, trim, vdda, vddd, name, workdir=None, tail=0):
        log.append(([request.mode for request in requests], trim, vdda, name))
        shift = round(3 * (vdda - 3.3))
        read = {"zero": 20, "full": 20 + spans.get(trim, 0), "measure": interval + shift}
        return [Conversion(0.0, read[request.mode], False, False) for request in requests]
    return run


# 802 codes at code 0 put code 14 at 900.0, where the law lands; 818 put
# code 11 at 896.6, near enough the half step that the code is converted
LANDS = 802
NEAR_EDGE = 818


def test_law_that_lands_converts_five_times(monkeypatch):
    log = []
    monkeypatch.setattr(channel, "run", fake_run({0: LANDS, 14: 897}, log))
    result = trim_bench.figures(3.3, 1.2)
    assert [entry[:2] for entry in log] == [(["zero", "full"], 0), (["zero", "full", "measure"], 14)]
    assert result["trim_code"] == 14
    assert result["span_codes"] == 897
    assert result["simulations"] == 2
    assert result["conversions"] == 5
    assert result["interval_15ns_codes"] == pytest.approx(430 * 900 / 897, abs=0.01)


def test_checked_code_kept_needs_no_further_run(monkeypatch):
    log = []
    monkeypatch.setattr(channel, "run", fake_run({0: NEAR_EDGE, 11: 898}, log))
    result = trim_bench.figures(3.3, 1.2)
    assert [entry[:2] for entry in log] == [(["zero", "full"], 0), (["zero", "full", "measure"], 11)]
    assert result["conversions"] == 5
    assert result["trim_code"] == 11


def test_neighbour_that_wins_converts_its_15ns_alone(monkeypatch):
    log = []
    monkeypatch.setattr(channel, "run", fake_run({0: NEAR_EDGE, 11: 893, 12: 901}, log))
    result = trim_bench.figures(3.3, 1.2)
    assert [entry[:2] for entry in log] == [
        (["zero", "full"], 0),
        (["zero", "full", "measure"], 11),
        (["zero", "full"], 12),
        (["measure"], 12),
    ]
    assert result["trim_code"] == 12
    assert result["span_codes"] == 901
    assert result["simulations"] == 4
    assert result["conversions"] == 8
    assert result["interval_15ns_codes"] == pytest.approx(430 * 900 / 901, abs=0.01)


def test_supply_bench_converts_eight_times_where_the_law_lands(monkeypatch):
    log = []
    monkeypatch.setattr(channel, "run", fake_run({0: LANDS}, log))
    result = supply_bench.figures(1.2)
    assert [entry[:3] for entry in log] == [
        (["zero", "full"], 0, 3.3),
        (["zero", "measure"], 14, 3.0),
        (["zero", "measure"], 14, 3.3),
        (["zero", "measure"], 14, 3.6),
    ]
    assert result["conversions"] == 8
    assert result["simulations"] == 4
    assert result["interval_15ns_raw_3v0"] == 429
    assert result["interval_15ns_raw_3v6"] == 431
    assert result["drift_lsb"] == 2


def test_supply_bench_takes_3v3_from_the_procedure(monkeypatch):
    log = []
    monkeypatch.setattr(channel, "run", fake_run({0: NEAR_EDGE, 11: 893, 12: 901}, log))
    result = supply_bench.figures(1.2)
    converted = [(mode, trim, vdda) for modes, trim, vdda, _ in log for mode in modes]
    assert len(converted) == len(set(converted))
    assert ("measure", 12, 3.3) in converted
    assert all(trim == 12 for _, trim, vdda in converted if vdda != 3.3)
    assert result["trim_code"] == 12
    assert result["conversions"] == 12
    assert len({name for *_, name in log}) == len(log)


def test_failed_neighbour_run_fails(monkeypatch):
    def run(requests, trim, vdda, vddd, name, workdir=None, tail=0):
        span = {0: NEAR_EDGE, 11: 893}.get(trim)
        if span is None:
            raise SimulationError("ngspice exited with 1")
        read = {"zero": 20, "full": 20 + span, "measure": 450}
        return [Conversion(0.0, read[request.mode], False, False) for request in requests]
    monkeypatch.setattr(channel, "run", run)
    with pytest.raises(SimulationError):
        trim_bench.figures(3.3, 1.2)


def test_late_events_end_a_period_later_without_a_closing_conversion(monkeypatch):
    log = []

    def run(requests, trim, vdda, vddd, name, workdir=None, tail=0):
        log.append(([request.mode for request in requests], trim, tail))
        return [Conversion(0.0, code, False, False) for code in (41, 30, 23, 27)][:len(requests)]
    monkeypatch.setattr(channel, "run", run)
    result = late_event_bench.figures(3.6, 1.32)
    assert log == [(["zero", "measure", "measure", "measure"], 0, 1)]
    assert result["zero_code"] == 41
    assert result["lowest_code"] == 23


def test_late_event_lowest_code_in_either_order(monkeypatch):
    for codes, lowest in (((41, 19, 25, 30), 19), ((41, 30, 25, 19), 19)):
        monkeypatch.setattr(channel, "run",
                            lambda requests, *args, codes=codes, **kwargs:
                            [Conversion(0.0, code, False, False) for code in codes])
        assert late_event_bench.figures(3.6, 1.32)["lowest_code"] == lowest


def test_late_event_with_no_event_fails(monkeypatch):
    monkeypatch.setattr(channel, "run", lambda requests, *args, **kwargs: [
        Conversion(0.0, 41, False, False), Conversion(0.0, 0, True, False),
        Conversion(0.0, 25, False, False), Conversion(0.0, 30, False, False)])
    with pytest.raises(SimulationError):
        late_event_bench.figures(3.6, 1.32)
