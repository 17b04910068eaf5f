import pytest

from rowtick.trim import Point, estimate, ratio, scaled_interval, trim


def test_ratio_law():
    assert ratio(0) == pytest.approx(0.88)
    assert ratio(31) == pytest.approx(1.12)
    assert ratio(16) == pytest.approx(1.00387, abs=1e-5)


def test_estimate_inverts_the_law():
    # 800 codes at code 0 need a ratio of 0.99, which is code 14.2
    assert estimate(800) == 14
    assert estimate(880) == 3
    assert estimate(500) == 31
    assert estimate(1000) == 0
    with pytest.raises(ValueError):
        estimate(-5)


def fake_channel(span_at_unity, zero=20):
    calls = []

    def measure(code):
        calls.append(code)
        return Point(code, zero, zero + round(span_at_unity * ratio(code)))
    return measure, calls


@pytest.mark.parametrize("span_at_unity", [810.0, 870.0, 903.0, 960.0, 1020.0])
def test_trim_lands_within_half_a_step(span_at_unity):
    measure, calls = fake_channel(span_at_unity)
    result = trim(measure)
    assert calls[0] == 0
    assert result.zero_before == 20
    assert abs(result.final.span - 900) <= 4
    assert result.runs == len(calls)


def test_trim_steps_towards_the_target_from_either_side():
    # a channel whose law is 2 % off makes the estimate miss by a step
    for gain, direction in ((1.02, -1), (0.98, +1)):
        calls = []

        def measure(code):
            calls.append(code)
            factor = 1.0 if code == 0 else gain
            return Point(code, 15, 15 + round(820 * ratio(code) / ratio(0) * factor))
        result = trim(measure)
        assert calls[2] == calls[1] + direction
        assert result.final.code == calls[2]


def test_scaled_interval():
    assert scaled_interval(452, 20, 900) == pytest.approx(432)
    assert scaled_interval(452, 20, 1800) == pytest.approx(216)
    assert scaled_interval(20, 452, 900) == pytest.approx(-432)
