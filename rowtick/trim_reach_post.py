"""Span at the trim's end codes, from the cell current and the array's charge per code."""

import os
import sys
from pathlib import Path

from . import trim
from .waves import SimulationError, check_log, parse_figures, report, require

PERIOD = 31.25e-9
FULL_SCALE_CODES = 1023


def span(current, charge_per_code, period=PERIOD):
    """Codes between a zero interval and a full period for a steady cell current."""
    if current <= 0 or charge_per_code <= 0:
        raise SimulationError(f"current {current:g} A and charge per code {charge_per_code:g} C must be positive")
    return current * period / charge_per_code


def step(span_at_code, code):
    """Span change of one trim step from code, by the trim law."""
    return span_at_code * trim.STEP / trim.ratio(code)


def margins(span_low, span_high, target=trim.TARGET):
    """Trim steps by which code 0 stays below the target and code 31 above it."""
    if span_high <= span_low:
        raise SimulationError(f"span {span_high:.1f} at code {trim.HIGHEST} is not above {span_low:.1f} at code {trim.LOWEST}")
    low = (target - span_low) / step(span_low, trim.LOWEST)
    high = (span_high - target) / step(span_high, trim.HIGHEST)
    return low, high


def figures(run_dir):
    log = (Path(run_dir) / "run.log").read_text()
    check_log(log, "trim_reach")
    found = parse_figures(log)
    charge = require(found, "full_scale_fc") * 1e-15 / FULL_SCALE_CODES
    spans = {name: span(require(found, f"current_{name}_ua") * 1e-6, charge) for name in ("low", "mid", "high")}
    low, high = margins(spans["low"], spans["high"])
    return {
        "margin_steps": min(low, high),
        "margin_low_steps": low,
        "margin_high_steps": high,
        "span_low_codes": spans["low"],
        "span_mid_codes": spans["mid"],
        "span_high_codes": spans["high"],
        "charge_per_code_fc": charge * 1e15,
    }


def main():
    return report("trim_reach", lambda: figures(os.environ["SIGNOFF_DIR"]))


if __name__ == "__main__":
    sys.exit(main())
