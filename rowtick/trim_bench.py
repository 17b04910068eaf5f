"""Trim bench: the production procedure on the whole channel, then zero, full and 15 ns at the set code."""

import os
import sys

from . import channel
from .trim import LOWEST, Point, scaled_interval, trim
from .waves import SimulationError, report

INTERVAL = 15e-9
NAMES = {"zero": "zero", "full": "full", "measure": "15 ns"}


class Channel:
    """Conversions on transistors at one supply; each call to run is one
    simulation, and no conversion is made twice."""

    def __init__(self, vdda, vddd, label):
        self.vdda, self.vddd, self.label = vdda, vddd, label
        self.codes = {}
        self.simulations = 0
        self.conversions = 0

    def run(self, modes, code, name):
        requests = [channel.Request(mode, INTERVAL if mode == "measure" else 0.0) for mode in modes]
        results = channel.run(requests, code, self.vdda, self.vddd, f"{self.label}_{name}")
        self.simulations += 1
        self.conversions += len(requests)
        for mode, result in zip(modes, results):
            if result.saturated or result.no_event:
                raise SimulationError(f"the {NAMES[mode]} conversion at code {code} failed "
                                      f"(saturated {result.saturated}, no_event {result.no_event})")
            self.codes[mode, code] = result.code

    def measure(self, code):
        """Zero and full at a trim code, for the procedure. Its first run at a
        code other than 0 adds the 15 ns conversion, because that code is
        usually the final one."""
        modes = ["zero", "full"]
        if code != LOWEST and not any(mode == "measure" for mode, _ in self.codes):
            modes.append("measure")
        self.run(modes, code, f"code{code}")
        return Point(code, self.codes["zero", code], self.codes["full", code])

    def read(self, modes, code):
        """Codes of these modes at a trim code, with the ones no run has made
        converted together in one run."""
        missing = [mode for mode in modes if (mode, code) not in self.codes]
        if missing:
            self.run(missing, code, f"interval{code}" if missing == ["measure"] else f"code{code}")
        return [self.codes[mode, code] for mode in modes]


def figures(vdda, vddd):
    bench = Channel(vdda, vddd, "trim")
    result = trim(bench.measure)
    zero, full, interval = bench.read(("zero", "full", "measure"), result.code)
    span = full - zero
    return {
        "zero_code": result.zero_before,
        "span_before_codes": result.span_before,
        "trim_code": result.code,
        "span_codes": span,
        "interval_15ns_codes": round(scaled_interval(interval, zero, span), 2),
        "simulations": bench.simulations,
        "conversions": bench.conversions,
    }


def main():
    return report("trim", lambda: figures(float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDDD"])))


if __name__ == "__main__":
    sys.exit(main())
