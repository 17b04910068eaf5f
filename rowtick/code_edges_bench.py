"""Code-edge bench: the edges beside the major transitions, bisected on bench charges."""

import os
import sys
from pathlib import Path

import numpy as np

from .channel import CODE_BITS
from .measure import conversions
from .model import deciding_bit, edge_thresholds
from .waves import SimulationError, read_wrdata, report, run_with_models

ROOT = Path(os.environ.get("ROWTICK_ROOT", Path(__file__).resolve().parent.parent))
DECK = ROOT / "benches" / "code_edges.sp"
OUTPUT = "code_edges_out.txt"
# every conversion of the run: step, width (ps) and code
RECORD = "code_edges_conversions.txt"
SAVED = ["done", "saturated"] + CODE_BITS
SLOTS = 15
CURRENT = 150e-6
# the deck's solver, dropped for a step whose time step it loses (ff_cold)
SOLVER = " klu\n"

# lower code of each transition; its edges are those of codes c, c + 1 and c + 2
TRANSITIONS = (63, 255, 511, 767, 959)

# charge of one code as a width of the 150 uA pulse (5.208 fC), and the code
# of a zero charge at tt, for the first guess of where the transitions lie
NOMINAL_LSB = 34.72e-12
NOMINAL_ZERO = 30

# The first charges are 10 % short of that guess, so that the top transition
# does not saturate where the cap corner makes the units 10 % smaller.
FIRST_SCALE = 0.9

# bracket around the first guess of each transition's edges, in codes
MARGIN = 2.0
RESOLUTION = 1 / 16
# search steps after the first, each one transient of up to SLOTS conversions
STEPS = 10


def transition_edges(transition):
    return (transition, transition + 1, transition + 2)


def bracket(observations, edge):
    """Widest width below the edge and narrowest at or above it, from
    (width, code) pairs; None where no conversion has fallen on that side.
    Codes that fall as the width grows are an error."""
    ordered = sorted(observations)
    codes = [code for _, code in ordered]
    if any(later < earlier for earlier, later in zip(codes, codes[1:])):
        raise SimulationError(f"codes fall as the charge grows: {ordered}")
    below = [width for width, code in ordered if code < edge]
    above = [width for width, code in ordered if code >= edge]
    return (below[-1] if below else None), (above[0] if above else None)


def guess(observation, edge, lsb):
    """Width of an edge guessed from one conversion's width and code, taking
    the conversion at the middle of its code."""
    width, code = observation
    return width + (edge - code - 0.5) * lsb


def lsb_from(observations):
    """Width of one code from conversions spread over the range."""
    widths = np.array([width for width, _ in observations])
    codes = np.array([code for _, code in observations], dtype=float)
    if len(set(codes)) < 2:
        raise SimulationError("the first conversions all read one code")
    slope = np.polyfit(codes, widths, 1)[0]
    if not slope > 0:
        raise SimulationError("the codes do not rise with the charge")
    return float(slope)


def proposals(observations, transition, lsb):
    """Widths to convert next for one transition's edges, none when every
    bracket is within the resolution. An edge without a conversion on both
    sides is an error, because its bracket does not hold it."""
    wanted = []
    for edge in transition_edges(transition):
        low, high = bracket(observations, edge)
        if low is None or high is None:
            raise SimulationError(f"no conversion {'below' if low is None else 'at or above'} "
                                  f"the edge of code {edge}: the bracket does not hold it")
        if high - low > RESOLUTION * lsb:
            wanted.append(0.5 * (low + high))
    unique = []
    for width in sorted(wanted):
        if not unique or width - unique[-1] > 1e-3 * RESOLUTION * lsb:
            unique.append(width)
    return unique


def opening(first, transition, lsb):
    """Widths a margin below the guess of the transition's lowest edge and
    above the guess of its highest."""
    edges = transition_edges(transition)
    return [guess(first, edges[0], lsb) - MARGIN * lsb, guess(first, edges[-1], lsb) + MARGIN * lsb]


def edges_of(observations, transition):
    """Each edge as the middle of its bracket, and the bracket's width."""
    out = {}
    for edge in transition_edges(transition):
        low, high = bracket(observations, edge)
        if low is None or high is None:
            raise SimulationError(f"the edge of code {edge} has no bracket")
        out[edge] = (0.5 * (low + high), high - low)
    return out


class Bench:
    """One transient of up to SLOTS conversions a step, in the run's folder."""

    def __init__(self, workdir, logic_delay):
        self.workdir = Path(workdir)
        self.logic_delay = logic_delay
        self.steps = 0
        self.conversions = 0
        # ngspice finds the included logic through $ROOT in the environment,
        # but lowers the case of the co-simulation's path and leaves $ROOT in
        # it unexpanded, so the run's folder gets a link of that name.
        os.environ.setdefault("ROOT", str(ROOT))
        link = self.workdir / "$root"
        if not link.exists():
            link.symlink_to(ROOT)

    def convert(self, widths):
        if not 0 < len(widths) <= SLOTS:
            raise SimulationError(f"{len(widths)} conversions asked of a step of {SLOTS} slots")
        if min(widths) <= 0:
            raise SimulationError("a charge width is not positive")
        padded = list(widths) + [widths[-1]] * (SLOTS - len(widths))
        variables = {"slots": len(widths), "logic_delay": self.logic_delay}
        variables.update({f"width{k}": f"{width:.6e}" for k, width in enumerate(padded)})
        name = f"code_edges_{self.steps}"
        output = self.workdir / OUTPUT
        output.unlink(missing_ok=True)
        run_with_models(self.workdir, DECK, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                        name, variables, SOLVER)
        self.steps += 1
        self.conversions += len(widths)
        vddd = float(os.environ["SIGNOFF_VDDD"])
        time, waves = read_wrdata(output, SAVED)
        found = conversions(time, waves["done"], np.zeros_like(time), waves["saturated"],
                            [waves[bit] for bit in CODE_BITS], vddd / 2)
        if len(found) != len(widths):
            raise SimulationError(f"{name}: {len(found)} conversions finished, {len(widths)} asked for")
        with open(self.workdir / RECORD, "a") as record:
            for width, result in zip(widths, found):
                record.write(f"{self.steps - 1} {width * 1e12:.4f} {result.code}\n")
        for width, result in zip(widths, found):
            if result.saturated:
                raise SimulationError(f"{name}: the charge of {width * 1e9:.4f} ns ended at a rail")
        return [result.code for result in found]


def search(convert, transitions=TRANSITIONS, steps=STEPS):
    """Bisect every edge of the transitions to the resolution. convert takes
    a list of widths and returns their codes. The first step converts one
    charge near each transition, which gives the width of a code and a guess
    of every edge; the second brackets each transition's edges, and every
    later step converts the middle of each bracket still too wide. Returns
    each transition's conversions and the width of one code from the first
    step."""
    widths = [FIRST_SCALE * (transition + 1 - NOMINAL_ZERO) * NOMINAL_LSB for transition in transitions]
    first = list(zip(widths, convert(widths)))
    lsb = lsb_from(first)
    seen = {transition: [observation] for transition, observation in zip(transitions, first)}
    wanted = {transition: opening(observation, transition, lsb) for transition, observation in zip(transitions, first)}

    for _ in range(steps):
        batch = [(transition, width) for transition, widths in wanted.items() for width in widths]
        if not batch:
            return seen, lsb
        for start in range(0, len(batch), SLOTS):
            part = batch[start:start + SLOTS]
            codes = convert([width for _, width in part])
            for (transition, width), code in zip(part, codes):
                seen[transition].append((width, code))
        wanted = {transition: proposals(seen[transition], transition, lsb) for transition in transitions}
    raise SimulationError(f"the edges are not within {RESOLUTION:g} LSB after {steps} steps")


def figures(workdir, logic_delay):
    bench = Bench(workdir, logic_delay)
    seen, _ = search(bench.convert)
    edges = {}
    for transition, observations in seen.items():
        edges.update(edges_of(observations, transition))

    positions = {edge: position for edge, (position, _) in edges.items()}
    lsb, thresholds = edge_thresholds(positions)
    out = {}
    dnl = {}
    for transition in TRANSITIONS:
        for code in (transition, transition + 1):
            width = (positions[code + 1] - positions[code]) / lsb
            out[f"width_{code}_lsb"] = width
            dnl[code] = width - 1
    worst = max(dnl, key=lambda code: abs(dnl[code]))
    out["dnl_lsb"] = abs(dnl[worst])
    out["dnl_signed_lsb"] = dnl[worst]
    out["worst_code"] = worst
    for edge, threshold in sorted(thresholds.items()):
        out[f"bit{deciding_bit(edge)}_threshold_{edge}_lsb"] = threshold
    for bit in sorted({deciding_bit(edge) for edge in thresholds}, reverse=True):
        values = [value for edge, value in thresholds.items() if deciding_bit(edge) == bit]
        out[f"bit{bit}_threshold_lsb"] = float(np.mean(values))
    out["lsb_fc"] = lsb * CURRENT * 1e15
    out["resolution_lsb"] = max(span for _, span in edges.values()) / lsb
    out["steps"] = bench.steps
    out["conversions"] = bench.conversions

    lines = ["# code, edge as a 150 uA width (ps), bracket (ps)"]
    lines += [f"{edge} {position * 1e12:.4f} {span * 1e12:.4f}" for edge, (position, span) in sorted(edges.items())]
    Path(workdir, "code_edges.txt").write_text("\n".join(lines) + "\n")
    return out


def main():
    return report("code_edges", lambda: figures(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_LOGIC_DELAY"]))


if __name__ == "__main__":
    sys.exit(main())
