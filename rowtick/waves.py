"""Reading what ngspice writes: wrdata tables and printed figures."""

import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np


class SimulationError(RuntimeError):
    """A simulator output is missing, garbled or reports a failure."""


def read_wrdata(path, names):
    """Return (time, {name: values}) from an ngspice wrdata file.

    wrdata writes a time column before every vector, so a file of n vectors
    has 2n columns. Every row must be complete and numeric.
    """
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: no such simulator output")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2 * len(names):
            raise SimulationError(
                f"{path}:{number}: {len(fields)} columns, expected {2 * len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise SimulationError(f"{path}:{number}: {error}") from None
    if len(rows) < 2:
        raise SimulationError(f"{path}: fewer than two rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise SimulationError(f"{path}: values that are not finite")
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise SimulationError(f"{path}: time runs backwards")
    return time, {name: table[:, 2 * k + 1] for k, name in enumerate(names)}


FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+|nan|inf)\b", re.M)

FATAL = ("error", "mismatched xspice/co-simulator", "timestep too small",
         "unable to open input file", "simulation interrupted")


def parse_figures(text):
    """Every 'name = number' line of a log, the last value of each name."""
    figures = {}
    for name, value in FIGURE.findall(text):
        figures[name] = float(value)
    return figures


def check_log(text, source="ngspice"):
    """Raise on any line that reports a failed or dead simulation."""
    for line in text.splitlines():
        lower = line.lower()
        if lower.startswith("warning: can't find init file"):
            continue
        for mark in FATAL:
            if mark in lower and "no error" not in lower:
                raise SimulationError(f"{source}: {line.strip()}")


def run_deck(workdir, name, variables=None):
    """Run NAME.sp in workdir with ngspice, keep NAME.log there, and return the
    log and exit code. variables go to the deck's control block (-D), and
    the command that set them is kept as NAME.cmd."""
    command = ["ngspice", "-b", *(f"-D{key}={value}" for key, value in (variables or {}).items()), f"{name}.sp"]
    if variables:
        Path(workdir, f"{name}.cmd").write_text(" ".join(command) + "\n")
    result = subprocess.run(command, cwd=workdir, capture_output=True, text=True)
    log = result.stdout + result.stderr
    Path(workdir, f"{name}.log").write_text(log)
    return log, result.returncode


# ngspice's words when a deck's operating point or its time step is lost
OPERATING_POINT_LOST = "transient op failed"
TIME_STEP_LOST = "timestep too small"


def run_attempts(workdir, name, texts, variables=None, lost=(OPERATING_POINT_LOST,)):
    """Write and run each deck text as NAME.sp in turn, until one loses none
    of what lost names or none is left; return the last log and exit code."""
    for text in texts:
        Path(workdir, f"{name}.sp").write_text(text)
        log, code = run_deck(workdir, name, variables) if variables else run_deck(workdir, name)
        if not any(mark in log.lower() for mark in lost):
            break
    return log, code


def require_clean(log, code, name):
    """Raise unless ngspice exited cleanly and its log reports no failure."""
    if code != 0:
        raise SimulationError(f"ngspice exited with {code} on {name}")
    check_log(log, name)


# shunts on every node, a deck's own first
SHUNTS = ("1e12", "1e11", "3e12")


def run_with_models(workdir, deck, header, netlist, name=None, variables=None, solver=None):
    """Run a bench deck (title line first) in workdir with the corner's models
    and cells, and return its log. The window's operating point is as fragile
    in a block deck as in the whole channel, so a deck with a shunt that loses
    it is run again with the next shunt. A deck that names its solver (such as
    " klu" at the end of its options line) is run again without it where it
    loses its time step. name sets the run's own file names."""
    deck = Path(deck)
    title, body = deck.read_text().split("\n", 1)
    text = f"{title}\n.include {header}\n.include {netlist}\n{body}"
    shunt = f"rshunt={SHUNTS[0]}"
    texts = [text.replace(shunt, f"rshunt={other}") for other in SHUNTS] if shunt in text else [text]
    lost = (OPERATING_POINT_LOST,)
    if solver:
        if solver not in text:
            raise SimulationError(f"{deck.name} does not name the solver {solver.strip()!r}")
        texts += [variant.replace(solver, "\n") for variant in texts]
        lost += (TIME_STEP_LOST,)
    name = name or deck.stem
    log, code = run_attempts(workdir, name, texts, variables, lost)
    require_clean(log, code, name)
    return log


def require(figures, name):
    value = figures.get(name)
    if value is None or not math.isfinite(value):
        raise SimulationError(f"the simulation printed no value for {name}")
    return value


def report(label, produce):
    """Print a bench's figures as 'name = value' lines; on a failed or
    unreadable simulation print why and return 1, as a bench must exit."""
    try:
        figures = produce()
    except (SimulationError, KeyError, OSError, ValueError) as error:
        print(f"{label}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0
