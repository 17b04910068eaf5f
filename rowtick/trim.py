"""Production trim of the cell current.

The trim sets the mirror ratio to 0.88 + code x 0.24/31, so the span goes as
that ratio. We convert a zero interval and a full period at code 0, where no
corner can saturate, compute the code that brings the span to 900, convert
again there, and try one step to the other side when the span is off by more
than half a step.
"""

from dataclasses import dataclass

TARGET = 900
LOWEST, HIGHEST = 0, 31
BASE, STEP = 0.88, 0.24 / 31


def ratio(code):
    return BASE + code * STEP


def estimate(span_at_lowest, target=TARGET):
    """Trim code whose ratio brings a span measured at code 0 to the target."""
    if span_at_lowest <= 0:
        raise ValueError(f"span {span_at_lowest} at code 0 is not positive")
    exact = (target * ratio(LOWEST) / span_at_lowest - BASE) / STEP
    return min(HIGHEST, max(LOWEST, round(exact)))


@dataclass
class Point:
    code: int
    zero: int
    full: int

    @property
    def span(self):
        return self.full - self.zero


@dataclass
class Result:
    zero_before: int
    span_before: int
    final: Point
    runs: int


def trim(measure, target=TARGET):
    """Run the procedure. measure(code) converts zero and full at that code
    and returns a Point; it must raise on a saturated or failed conversion."""
    first = measure(LOWEST)
    code = estimate(first.span, target)
    best = measure(code)
    runs = 2
    if abs(best.span - target) > target * STEP / ratio(code) / 2:
        neighbour = code + (1 if best.span < target else -1)
        if LOWEST <= neighbour <= HIGHEST:
            other = measure(neighbour)
            runs += 1
            if abs(other.span - target) < abs(best.span - target):
                best = other
    return Result(first.zero, first.span, best, runs)


def scaled_interval(code, zero, span, target=TARGET):
    """An interval's code referred to the zero code and scaled by target / span."""
    return (code - zero) * target / span
