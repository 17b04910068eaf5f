"""Figures of the whole-channel deck: zero, full period, 15 ns, early event."""

import os
import sys
from pathlib import Path

from .channel import CODE_BITS, OUTPUTS
from .measure import conversions
from .waves import SimulationError, check_log, parse_figures, read_wrdata, report, require

CASES = ("zero", "full", "measure_15ns", "early_event")


def figures(run_dir, vddd):
    run_dir = Path(run_dir)
    log_path = run_dir / "run.log"
    if not log_path.is_file():
        raise SimulationError(f"{log_path}: no simulator log")
    log = log_path.read_text()
    check_log(log)
    printed = parse_figures(log)
    if require(printed, "win_rst_in_reset") < 0.6 * vddd or require(printed, "win_rst_lowest") > 0.4 * vddd:
        raise SimulationError("win_rst does not follow the reset and the conversions, "
                              "so the logic co-simulation is not running")

    time, waves = read_wrdata(run_dir / "channel_out.txt", OUTPUTS)
    results = conversions(time, waves["done"], waves["no_event"], waves["saturated"],
                          [waves[bit] for bit in CODE_BITS], vddd / 2)
    if len(results) != len(CASES):
        raise SimulationError(f"{len(results)} conversions finished, {len(CASES)} expected")
    zero, full, measure, early = results

    for name, result in (("zero", zero), ("full", full), ("measure_15ns", measure)):
        if result.no_event:
            raise SimulationError(f"the {name} conversion ended with no_event")

    # At trim code 16 a full period can pass code 1023 on the low capacitor
    # corner, so only the span is lost there. The trim never converts at 16.
    for name, result in (("zero", zero), ("measure_15ns", measure)):
        if result.saturated:
            raise SimulationError(f"the {name} conversion saturated at code {result.code}")
    out = {
        "zero_code": zero.code,
        "measure_15ns_code": measure.code,
        "interval_15ns_raw_codes": measure.code - zero.code,
        "early_event_no_event": int(early.no_event),
    }
    if full.saturated:
        out["full_saturated"] = 1
    else:
        out["full_saturated"] = 0
        out["full_code"] = full.code
        out["span_codes"] = full.code - zero.code
    return out


def main():
    return report("channel", lambda: figures(os.environ["SIGNOFF_DIR"], float(os.environ.get("SIGNOFF_VDDD", "1.2"))))


if __name__ == "__main__":
    sys.exit(main())
