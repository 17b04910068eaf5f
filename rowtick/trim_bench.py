"""Trim bench: the production procedure on the whole channel, then a 15 ns conversion."""

import os
import sys

from pathlib import Path

from . import channel, model_bench
from .trim import Point, scaled_interval, trim
from .waves import SimulationError, report

INTERVAL = 15e-9


class Channel:
    """Conversions on transistors at one supply; each call is one simulation."""

    def __init__(self, vdda, vddd, label):
        self.vdda, self.vddd, self.label = vdda, vddd, label
        self.interval = {}
        self.simulations = 0

    def measure(self, code):
        """Zero and full at a trim code. The first run at a code other than 0
        adds the 15 ns conversion, because that code is usually the final one.
        A neighbour step leaves it out, and interval_code converts it alone if
        the neighbour wins."""
        requests = [channel.Request("zero"), channel.Request("full")]
        if code and not self.interval:
            requests.append(channel.Request("measure", INTERVAL))
        results = channel.run(requests, code, self.vdda, self.vddd, f"{self.label}_code{code}")
        self.simulations += 1
        zero, full = results[:2]
        for name, result in zip(("zero", "full", "15 ns"), results):
            if result.saturated or result.no_event:
                raise SimulationError(f"the {name} conversion at code {code} failed "
                                      f"(saturated {result.saturated}, no_event {result.no_event})")
        if len(results) == 3:
            self.interval[code] = results[2].code
        return Point(code, zero.code, full.code)

    def interval_code(self, code):
        """The 15 ns code at a trim code, converted now if no run has made it."""
        if code not in self.interval:
            results = channel.run([channel.Request("measure", INTERVAL)], code,
                                  self.vdda, self.vddd, f"{self.label}_interval{code}")
            self.simulations += 1
            if results[0].saturated or results[0].no_event:
                raise SimulationError(f"the 15 ns conversion at code {code} failed")
            self.interval[code] = results[0].code
        return self.interval[code]


def figures(vdda, vddd):
    # The model's own trim goes first, from block runs alone, so that a
    # disagreement with the procedure on transistors shows in the same table.
    model = model_bench.fit(Path(os.environ["SIGNOFF_DIR"]), with_offset=False, with_noise=False)
    bench = Channel(vdda, vddd, "trim")
    result = trim(bench.measure)
    final = result.final
    return {
        "model_trim_code": model.trim().final.code,
        "zero_code": result.zero_before,
        "span_before_codes": result.span_before,
        "trim_code": final.code,
        "span_codes": final.span,
        "interval_15ns_codes": round(scaled_interval(bench.interval_code(final.code), final.zero, final.span), 2),
        "simulations": bench.simulations,
    }


def main():
    return report("trim", lambda: figures(float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDDD"])))


if __name__ == "__main__":
    sys.exit(main())
