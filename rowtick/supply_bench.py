"""Supply bench: trim at 3.3 V, then zero and 15 ns at 3.0, 3.3 and 3.6 V."""

import os
import sys

from . import channel
from .trim import trim
from .trim_bench import INTERVAL, Channel
from .waves import SimulationError, report

TRIM_SUPPLY = 3.3
SUPPLIES = (3.0, 3.6)


def interval_at(vdda, vddd, code):
    zero, interval = channel.run([channel.Request("zero"), channel.Request("measure", INTERVAL)],
                                 code, vdda, vddd, f"supply_{vdda:.1f}".replace(".", "v"))
    for result in (zero, interval):
        if result.saturated or result.no_event:
            raise SimulationError(f"a conversion at {vdda} V failed")
    return interval.code - zero.code


def figures(vddd):
    bench = Channel(TRIM_SUPPLY, vddd, "supply_trim")
    final = trim(bench.measure).final
    raw = {TRIM_SUPPLY: bench.interval_code(final.code) - final.zero}
    for vdda in SUPPLIES:
        raw[vdda] = interval_at(vdda, vddd, final.code)
    out = {"drift_lsb": max(raw.values()) - min(raw.values()), "trim_code": final.code}
    for vdda, value in sorted(raw.items()):
        out[f"interval_15ns_raw_{vdda:.1f}".replace(".", "v")] = value
    return out


def main():
    return report("supply", lambda: figures(float(os.environ["SIGNOFF_VDDD"])))


if __name__ == "__main__":
    sys.exit(main())
