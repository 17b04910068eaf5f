"""Zero bench: one zero-interval conversion at trim code 0, as the trim takes it."""

import os
import sys

from . import channel
from .trim import LOWEST
from .waves import SimulationError, report


def figures(vdda, vddd):
    (zero,) = channel.run([channel.Request("zero")], LOWEST, vdda, vddd, "zero")
    if zero.saturated or zero.no_event:
        raise SimulationError(f"the zero conversion failed (saturated {zero.saturated}, "
                              f"no_event {zero.no_event})")
    return {"zero_code": zero.code}


def main():
    return report("zero", lambda: figures(float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDDD"])))


if __name__ == "__main__":
    sys.exit(main())
