"""Production trim of the cell current.

The trim sets the mirror ratio to 0.88 + code x 0.24/31, so the span goes as
that ratio. We convert a zero interval and a full period at code 0, where no
corner can saturate, and set the code whose span the mirror's ratio puts
nearest 900. Only where that span may be more than half a step off do we
convert at the code, and at its neighbour when the span there is off by more.
"""

from dataclasses import dataclass

TARGET = 900
LOWEST, HIGHEST = 0, 31
BASE, STEP = 0.88, 0.24 / 31

# cell current at each code over code 0, trim law bench at tt
# The mirror as drawn runs below the linear law by up to 1.2 codes of a span
# near 900 (0.8 at code 15), and with the law the procedure would have to
# leave that much more room before it skips the conversion at the set code.
MIRROR = (
    1.00000, 1.00881, 1.01732, 1.02613, 1.03487, 1.04369, 1.05219, 1.06101,
    1.06997, 1.07878, 1.08729, 1.09610, 1.10484, 1.11365, 1.12216, 1.13097,
    1.14009, 1.14891, 1.15741, 1.16623, 1.17497, 1.18378, 1.19229, 1.20110,
    1.21006, 1.21887, 1.22738, 1.23619, 1.24493, 1.25374, 1.26225, 1.27106,
)

# The span at code 0 is the difference of two rounded codes, so it can be one
# code off, and the span set from it by that times the ratio.
ROUNDING = 1.0


def ratio(code):
    return BASE + code * STEP


def predicted_span(span_at_lowest, code):
    return span_at_lowest * MIRROR[code]


def estimate(span_at_lowest, target=TARGET):
    """Trim code whose span, from the one measured at code 0, comes nearest the target."""
    if span_at_lowest <= 0:
        raise ValueError(f"span {span_at_lowest} at code 0 is not positive")
    return min(range(LOWEST, HIGHEST + 1), key=lambda code: abs(predicted_span(span_at_lowest, code) - target))


def half_step(code, target=TARGET):
    """Half the mean step either side of a code, in codes of a span near the target."""
    below, above = MIRROR[max(code - 1, LOWEST)], MIRROR[min(code + 1, HIGHEST)]
    sides = (code > LOWEST) + (code < HIGHEST)
    return target * (above - below) / MIRROR[code] / sides / 2


def lands(span_at_lowest, code, target=TARGET):
    """True when the span at a code is within half a step of the target,
    however the two codes at code 0 were rounded."""
    miss = abs(predicted_span(span_at_lowest, code) - target)
    return miss + ROUNDING * MIRROR[code] <= half_step(code, target)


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
    code: int
    runs: int


def trim(measure, target=TARGET):
    """Run the procedure. measure(code) converts zero and full at that code
    and returns a Point; it must raise on a saturated or failed conversion."""
    first = measure(LOWEST)
    code = estimate(first.span, target)
    if lands(first.span, code, target):
        return Result(first.zero, first.span, code, 1)

    best = measure(code)
    runs = 2
    if abs(best.span - target) > half_step(code, target):
        neighbour = code + (1 if best.span < target else -1)
        if LOWEST <= neighbour <= HIGHEST:
            other = measure(neighbour)
            runs += 1
            if abs(other.span - target) < abs(best.span - target):
                best = other
    return Result(first.zero, first.span, best.code, runs)


def scaled_interval(code, zero, span, target=TARGET):
    """An interval's code referred to the zero code and scaled by target / span."""
    return (code - zero) * target / span
