"""Late-event bench: events just after a clock edge, inside the stop path's excess."""

import os
import sys

from . import channel
from .trim import LOWEST
from .waves import SimulationError, report

# An event that the same edge still closes reads below the zero code, and one
# that comes too late for it is closed a period later. Trim code 0 gives the
# least charge per ns, which puts the short windows' codes lowest. One period
# after the last expected done lets a window closed a period late finish inside
# the run.
DELAYS = (0.6e-9, 0.8e-9, 0.9e-9)
LATE = 1


def figures(vdda, vddd):
    requests = [channel.Request("zero")] + [channel.Request("measure", -delay) for delay in DELAYS]
    zero, *late = channel.run(requests, LOWEST, vdda, vddd, "late_event", tail=LATE)
    out = {"zero_code": zero.code}
    for delay, result in zip(DELAYS, late):
        if result.saturated or result.no_event:
            raise SimulationError(f"the event {delay * 1e9:.1f} ns after the edge gave code {result.code} "
                                  f"(saturated {result.saturated}, no_event {result.no_event})")
        out[f"code_after_{delay * 1e12:.0f}ps"] = result.code
    out["lowest_code"] = min(result.code for result in late)
    return out


def main():
    return report("late_event", lambda: figures(float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDDD"])))


if __name__ == "__main__":
    sys.exit(main())
