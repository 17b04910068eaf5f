"""Supply bench: trim at 3.3 V, then zero and 15 ns at 3.0, 3.3 and 3.6 V."""

import os
import sys

from .trim import trim
from .trim_bench import Channel
from .waves import report

TRIM_SUPPLY = 3.3
SUPPLIES = (3.0, 3.3, 3.6)


def label(vdda):
    return f"supply_{vdda:.1f}".replace(".", "v")


def figures(vddd):
    trimmed = Channel(TRIM_SUPPLY, vddd, "supply_trim")
    code = trim(trimmed.measure).code
    benches = [trimmed if vdda == TRIM_SUPPLY else Channel(vdda, vddd, label(vdda)) for vdda in SUPPLIES]

    raw = {}
    for vdda, bench in zip(SUPPLIES, benches):
        zero, interval = bench.read(("zero", "measure"), code)
        raw[vdda] = interval - zero

    out = {"drift_lsb": max(raw.values()) - min(raw.values()), "trim_code": code,
           "conversions": sum(bench.conversions for bench in benches),
           "simulations": sum(bench.simulations for bench in benches)}
    for vdda, value in sorted(raw.items()):
        out[f"interval_15ns_raw_{vdda:.1f}".replace(".", "v")] = value
    return out


def main():
    return report("supply", lambda: figures(float(os.environ["SIGNOFF_VDDD"])))


if __name__ == "__main__":
    sys.exit(main())
