import pytest

from rowtick.trim import MIRROR, Point, estimate, half_step, lands, predicted_span, ratio, scaled_interval, trim


def test_ratio_law():
    assert ratio(0) == pytest.approx(0.88)
    assert ratio(31) == pytest.approx(1.12)
    assert ratio(16) == pytest.approx(1.00387, abs=1e-5)


def test_estimate_takes_the_nearest_span():
    # 800 codes at code 0 read 897.7 at code 14 and 904.8 at code 15
    assert estimate(800) == 14
    assert estimate(880) == 3
    assert estimate(500) == 31
    assert estimate(1000) == 0
    with pytest.raises(ValueError):
        estimate(-5)


def test_mirror_table_is_near_the_law():
    assert MIRROR[0] == 1.0
    for code in range(1, 32):
        assert MIRROR[code] > MIRROR[code - 1]
        assert MIRROR[code] == pytest.approx(ratio(code) / ratio(0), rel=0.002)


def fake_channel(span_at_lowest, zero=20, gain=1.0):
    """A channel whose span follows the mirror, times gain away from code 0."""
    calls = []

    def measure(code):
        calls.append(code)
        factor = 1.0 if code == 0 else gain
        return Point(code, zero, zero + round(span_at_lowest * MIRROR[code] * factor))
    return measure, calls


def test_law_lands_with_room_for_rounding():
    # 802 at code 0 puts code 14 at 900.0
    assert lands(802, 14)
    # 818 puts code 11 at 896.6, 3.4 codes off, too near the half step of 3.6
    assert not lands(818, 11)
    assert predicted_span(818, 11) == pytest.approx(896.61, abs=0.01)
    assert half_step(11) == pytest.approx(3.602, abs=0.001)
    assert half_step(0) == pytest.approx(900 * (MIRROR[1] - 1) / 2, rel=1e-9)
    assert half_step(31) == pytest.approx(900 * (1 - MIRROR[30] / MIRROR[31]) / 2, rel=1e-9)


@pytest.mark.parametrize("span_at_lowest", [720.0, 790.0, 822.0, 873.0, 899.0])
def test_trim_lands_within_half_a_step(span_at_lowest):
    measure, calls = fake_channel(span_at_lowest)
    result = trim(measure)
    assert calls[0] == 0
    assert result.zero_before == 20
    assert abs(span_at_lowest * MIRROR[result.code] - 900) <= half_step(result.code)
    assert result.runs == len(calls)


def test_code_set_from_code_0_alone_where_the_law_lands():
    measure, calls = fake_channel(802)
    result = trim(measure)
    assert calls == [0]
    assert result.code == 14


def test_code_checked_where_the_law_may_miss():
    measure, calls = fake_channel(818)
    result = trim(measure)
    assert calls == [0, 11]
    assert result.code == 11


def test_trim_steps_towards_the_target_from_either_side():
    # a channel 2 % off its mirror makes the set code miss by a step
    for gain, direction in ((1.02, -1), (0.98, +1)):
        measure, calls = fake_channel(818, gain=gain)
        result = trim(measure)
        assert calls == [0, 11, 11 + direction]
        assert result.code == 11 + direction


def test_scaled_interval():
    assert scaled_interval(452, 20, 900) == pytest.approx(432)
    assert scaled_interval(452, 20, 1800) == pytest.approx(216)
    assert scaled_interval(20, 452, 900) == pytest.approx(-432)
