import re

import pytest

from rowtick import channel
from rowtick.channel import DONE, FIRST_ARM, GAP, WARM, Request, falling, rising


def source_points(text, name):
    """(time, value) pairs of a pwl source in the deck text."""
    body = re.search(rf"^{name} \S+ 0 pwl\(([^)]*)\)", text, re.M).group(1)
    fields = body.split()
    return [(float(fields[k].rstrip("n")) * 1e-9, float(fields[k + 1])) for k in range(0, len(fields), 2)]


def test_conversions_follow_each_other_by_their_own_length():
    requests = [Request("zero"), Request("measure", 15e-9), Request("full")]
    text, stop = channel.stimulus(requests, 16, 3.3, 1.2)
    measure_arm = FIRST_ARM + DONE["zero"] + GAP
    full_arm = measure_arm + DONE["measure"] + GAP
    assert stop == pytest.approx(rising(full_arm + DONE["full"] + 1))

    # the event rises 15 ns before the stop edge, after the warm-up
    event = source_points(text, "vev")
    t_event = next(t for t, v in event if v > 0) - channel.EDGE
    assert t_event == pytest.approx(rising(measure_arm + WARM + 3) - 15e-9, abs=1e-12)

    # each start request is high at its own falling edge and low at the others
    start = source_points(text, "vstart")
    times = [t for t, _ in start]
    values = [v for _, v in start]

    def level(t):
        for k in range(len(times) - 1):
            if times[k] <= t < times[k + 1]:
                return values[k]
        return values[-1]

    for arm in (FIRST_ARM, measure_arm, full_arm):
        assert level(falling(arm)) == pytest.approx(1.2)
        assert level(falling(arm - 1)) == 0
    assert level(falling(full_arm + 1)) == 0


def test_unknown_mode_fails():
    with pytest.raises(KeyError):
        channel.stimulus([Request("half")], 16, 3.3, 1.2)
