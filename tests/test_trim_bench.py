import pytest

from rowtick import channel, late_event_bench, model_bench, trim_bench
from rowtick.measure import Conversion
from rowtick.waves import SimulationError
from test_model import channel as model_channel


@pytest.fixture(autouse=True)
def model_without_runs(monkeypatch, tmp_path):
    """The model's block runs replaced by a model of known parameters."""
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(model_bench, "fit", lambda *args, **kwargs: model_channel(current=142e-6))


def fake_run(codes, log):
    """channel.run stand-in: zero reads 20, full 20 plus codes[trim], 15 ns 450."""
    def run(requests, trim, vdda, vddd, name, workdir=None, tail=0):
        log.append(([request.mode for request in requests], trim, tail))
        read = {"zero": 20, "full": 20 + codes[trim], "measure": 450}
        return [Conversion(0.0, read[request.mode], False, False) for request in requests]
    return run


def test_neighbour_step_leaves_out_the_15ns_conversion(monkeypatch):
    # code 0 gives 800, so the estimate is 14, which reads 4.5 codes short
    log = []
    monkeypatch.setattr(channel, "run", fake_run({0: 800, 14: 895, 15: 902}, log))
    result = trim_bench.figures(3.3, 1.2)
    assert [entry[:2] for entry in log] == [
        (["zero", "full"], 0),
        (["zero", "full", "measure"], 14),
        (["zero", "full"], 15),
        (["measure"], 15),
    ]
    assert result["trim_code"] == 15
    assert result["span_codes"] == 902
    assert result["simulations"] == 4
    assert result["interval_15ns_codes"] == pytest.approx(430 * 900 / 902, abs=0.01)


def test_estimate_kept_needs_no_further_run(monkeypatch):
    log = []
    monkeypatch.setattr(channel, "run", fake_run({0: 800, 14: 898, 13: 891}, log))
    result = trim_bench.figures(3.3, 1.2)
    assert len(log) == 2
    assert result["simulations"] == 2
    assert result["trim_code"] == 14


def test_failed_neighbour_run_fails(monkeypatch):
    def run(requests, trim, vdda, vddd, name, workdir=None, tail=0):
        span = {0: 800, 14: 893}.get(trim)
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


def test_model_trim_code_is_printed_beside_the_procedure(monkeypatch):
    monkeypatch.setattr(channel, "run", fake_run({0: 800, 14: 895, 15: 902}, []))
    result = trim_bench.figures(3.3, 1.2)
    assert result["model_trim_code"] == model_channel(current=142e-6).trim().final.code
    assert result["trim_code"] == 15


def test_failed_model_run_fails_the_trim(monkeypatch):
    def broken(*args, **kwargs):
        raise SimulationError("no cell record")
    monkeypatch.setattr(model_bench, "fit", broken)
    monkeypatch.setattr(channel, "run", fake_run({0: 800, 14: 895, 15: 902}, []))
    with pytest.raises(SimulationError):
        trim_bench.figures(3.3, 1.2)
