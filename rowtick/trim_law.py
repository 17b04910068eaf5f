"""Trim mirror's ratio at every code against the linear trim law."""

import os
import sys
from pathlib import Path

from . import trim
from .waves import SimulationError, check_log, parse_figures, report, require

CODES = range(trim.LOWEST, trim.HIGHEST + 1)


def ratios(currents):
    """Current at each code over the current at code 0."""
    currents = [currents[code] for code in CODES]
    if any(current <= 0 for current in currents):
        raise SimulationError("a trim code gave no current into the plate")
    if any(later <= earlier for earlier, later in zip(currents, currents[1:])):
        raise SimulationError("the cell current does not rise with every trim code")
    return [current / currents[0] for current in currents]


def law_error(mirror, code, target=trim.TARGET):
    """Codes by which the linear law overstates a span near the target at a
    code, for a span measured at code 0."""
    law = trim.ratio(code) / trim.ratio(trim.LOWEST)
    return target * (law / mirror[code] - 1)


def figures(run_dir):
    log = (Path(run_dir) / "run.log").read_text()
    check_log(log, "trim_law")
    found = parse_figures(log)
    mirror = ratios({code: require(found, f"current_code{code}_ua") for code in CODES})
    errors = [law_error(mirror, code) for code in CODES]
    out = {"law_error_max_codes": max(errors, key=abs)}
    out.update({f"ratio_code{code}": round(mirror[code], 5) for code in CODES})
    return out


def main():
    return report("trim_law", lambda: figures(os.environ["SIGNOFF_DIR"]))


if __name__ == "__main__":
    sys.exit(main())
