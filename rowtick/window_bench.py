"""Window bench: runs benches/window.sp with the corner's models and cells."""

import os
import sys
from pathlib import Path

from .waves import SimulationError, parse_figures, report, require, require_clean, run_deck
from .window_post import figures as widths

DECK = "window"
GATE = ["gate_on_clock_zero", "gate_on_clock_measure", "gate_on_clock_full", "gate_on_clock_held",
        "gate_off_clock_zero", "gate_off_clock_measure", "gate_off_clock_full", "gate_off_clock_held",
        "gate_clock_max"]

# A mismatch sample is judged on the legs alone, so its run stops after the
# measure slot and leaves out the clock gate's measures and signals.
FULL_STOP = ".tran 0.5n {t0+(a3+4)*tper}"
LEGS_STOP = ".tran 0.5n {t0+(a1+4)*tper}"
FULL_SAVE = "save v(charge) v(chargeb) v(opened) v(closed) v(clk) v(xwin.clock_on)"
LEGS_SAVE = "save v(charge) v(chargeb) v(opened) v(closed)"


def sampled(header):
    """True when the header reads the kit's mismatch libraries."""
    libs = [line.split() for line in header.lower().splitlines() if line.lower().startswith(".lib")]
    if not libs:
        raise SimulationError("the header reads no model library")
    return any(len(words) > 2 and words[2].endswith("_mismatch") for words in libs)


def deck(text, header, netlist, legs_only):
    title, body = text.split("\n", 1)
    if body.count(FULL_STOP) != 1 or body.count(FULL_SAVE) != 1:
        raise SimulationError("the window deck's stop time or saves are not the ones this bench shortens")
    if legs_only:
        body = body.replace(FULL_STOP, LEGS_STOP).replace(FULL_SAVE, LEGS_SAVE)
        body = "\n".join(line for line in body.splitlines() if not line.startswith(".meas"))
    return f"{title}\n.include {header}\n.include {netlist}\n{body}\n"


def figures(run_dir, root, header, netlist):
    run_dir = Path(run_dir)
    legs_only = sampled(Path(header).read_text())
    text = deck(Path(root, "benches", f"{DECK}.sp").read_text(), header, netlist, legs_only)
    (run_dir / f"{DECK}.sp").write_text(text)
    log, code = run_deck(run_dir, DECK)
    require_clean(log, code, DECK)
    out = {}
    if not legs_only:
        printed = parse_figures(log)
        out = {name: require(printed, name) for name in GATE}
    return out | widths(run_dir, legs_only)


def main():
    root = Path(os.environ.get("ROWTICK_ROOT", Path(__file__).resolve().parent.parent))
    return report("window", lambda: figures(os.environ["SIGNOFF_DIR"], root,
                                            os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]))


if __name__ == "__main__":
    sys.exit(main())
