"""Writes doc/results.md from the values of recorded runs.

Usage:
    python3 doc/results.py record RUN LABEL VALUES_CSV [BENCH ...]   keep a run's values as doc/results/RUN.csv
    python3 doc/results.py gates LABEL TESTBENCH_LOG ...             keep the counts of `make gates`
    python3 doc/results.py                               write doc/results.md from the kept runs

RUN is ci (a whole `signoff run` of signoff/rowtick.toml), crossings
(`make crossings`) or mismatch (`make mismatch-zero`).
"""

import csv
import io
import re
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

KEPT = Path("doc/results")
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
CONFIGS = ("signoff/rowtick.limits.toml", "signoff/rowtick.toml",
           "signoff/crossings/rowtick.toml", "signoff/mismatch/rowtick.toml")


def natural(text):
    """Sort key that puts sample 2 before sample 10."""
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", text)]


def limits():
    rows = {}
    for path in CONFIGS:
        for spec in tomllib.loads(Path(path).read_text()).get("spec", []):
            rows[spec["name"]] = spec
    return rows


def bound(spec):
    parts = []
    if "min" in spec:
        parts.append(f">= {spec['min']}")
    if "max" in spec:
        parts.append(f"<= {spec['max']}")
    return " and ".join(parts)


def met(spec, value):
    return spec.get("min", value) <= value <= spec.get("max", value)


def record(run, label, source, *benches):
    text = Path(source).read_text()
    header = next(csv.reader(io.StringIO(text)), None)
    if header != ["row", "where", "value", "unit", "netlist"]:
        raise SystemExit(f"{source}: not a values file of signoff")
    KEPT.mkdir(exist_ok=True)
    (KEPT / f"{run}.csv").write_text(f"# {label}\n# {' '.join(benches)}\n{text}")


GATE_COUNTS = ("conversions checked", "failures", "unknown_outputs")
NETLISTS = {"1_2_yosys": "synthesised, before placement", "6_final": "routed, with the clock tree and repair buffers"}
CELL_MODELS = "the kit's sg13g2_stdcell.v and sg13g2_udp.v, without their specify blocks (zero delay)"


def record_gates(label, *logs):
    """Keep the testbench's counts for each netlist. A log without all three
    counts is a run that broke, and nothing is kept."""
    rows = []
    for log in logs:
        text = Path(log).read_text()
        counts = {}
        for name in GATE_COUNTS:
            found = re.findall(rf"^{name} = (\d+)$", text, re.M)
            if len(found) != 1:
                raise SystemExit(f"{log}: no single '{name}' line, so the testbench did not finish")
            counts[name] = int(found[0])
        rows.append([Path(log).stem] + [counts[name] for name in GATE_COUNTS])
    out = io.StringIO()
    writer = csv.writer(out, lineterminator="\n")
    writer.writerow(["netlist", "conversions", "failures", "unknown_outputs"])
    writer.writerows(rows)
    KEPT.mkdir(exist_ok=True)
    (KEPT / "gates.csv").write_text(f"# {label}\n{out.getvalue()}")


def gate_lines():
    path = KEPT / "gates.csv"
    if not path.is_file():
        return []
    label, body = path.read_text().split("\n", 1)
    lines = ["## RTL testbench on the flow's netlists", "",
             f"The self-checking RTL testbench run in Icarus on the flow's netlists, from {label[2:]}, "
             f"with {CELL_MODELS}.", "",
             "| netlist | stage | conversions checked | failures | unknown outputs |",
             "|---|---|---|---|---|"]
    for entry in csv.DictReader(io.StringIO(body)):
        stage = NETLISTS.get(entry["netlist"], "")
        lines.append(f"| {entry['netlist']}.v | {stage} | {entry['conversions']} | "
                     f"{entry['failures']} | {entry['unknown_outputs']} |")
    return lines + [""]


def load(run):
    """The label, the benches run, and each row's values and netlists."""
    path = KEPT / f"{run}.csv"
    if not path.is_file():
        return None, [], {}, {}
    label, benches, body = path.read_text().split("\n", 2)
    values, netlists = defaultdict(dict), defaultdict(set)
    for entry in csv.DictReader(io.StringIO(body)):
        values[entry["row"]][entry["where"]] = float(entry["value"])
        netlists[entry["row"]].add(entry["netlist"])
    return label[2:], benches[2:].split(), values, netlists


def table(columns, names, specs, values, netlists):
    lines = ["| row | limit | unit | " + " | ".join(columns) + " | other runs | netlist |",
             "|---|---|---|" + "---|" * len(columns) + "---|---|"]
    for name in names:
        spec = specs[name]
        cells = []
        for column in columns:
            value = values[name].get(column)
            if value is None:
                cells.append("")
            else:
                cells.append(f"{value:.4g}" + ("" if met(spec, value) else " (unmet)"))
        others = {where: value for where, value in values[name].items() if where not in columns}
        if others:
            worst = max(others, key=lambda where: (not met(spec, others[where]), abs(others[where])))
            extra = (f"{min(others.values()):.4g} to {max(others.values()):.4g} over {len(others)} runs "
                     f"(mismatch samples or supplies), worst {worst}")
        else:
            extra = ""
        netlist = ", ".join(sorted(netlists[name])) or "not measured"
        stretch = " (stretch)" if spec.get("stretch") else ""
        lines.append(f"| {name}{stretch} | {bound(spec)} | {spec.get('unit', '')} | "
                     + " | ".join(cells) + f" | {extra} | {netlist} |")
    return lines


def write():
    specs = limits()
    lines = []

    label, _, values, netlists = load("ci")
    if label:
        main_rows = [name for name, spec in specs.items()
                     if not spec.get("samples") or name in values]
        lines += ["## Sign-off corners", "",
                  f"Figures from {label}.",
                  "A blank cell is a corner the row does not cover or a run that gave no value.", ""]
        lines += table(CORNERS, main_rows, specs, values, netlists) + [""]

    for run, title, note in (
            ("crossings", "Crossings of the ranges",
             "Each block's short bench at the crossings that the sign-off corners do not reach. "
             "A blank cell is a run that failed or gave no value, which counts as a failure."),
            ("mismatch", "Zero code with mismatch",
             "The zero conversion at trim code 0 with mismatch in every device, one column a sample. "
             "A blank cell is a sample whose run failed.")):
        label, benches, values, netlists = load(run)
        if not label:
            continue
        columns = sorted({where for row in values.values() for where in row}, key=natural) or ["no value"]
        names = [name for name, spec in specs.items() if spec["figure"].split(".")[0] in benches]
        lines += [f"## {title}", "", f"Figures from {label}. {note}", ""]
        lines += table(columns, names, specs, values, netlists) + [""]

    lines += gate_lines()

    head = ["# Results", "",
            "Written by doc/results.py from the values that each run left, kept in doc/results/.", ""]
    Path("doc/results.md").write_text("\n".join(head + lines))


def main(argv):
    if argv and argv[0] == "record":
        if len(argv) < 4:
            raise SystemExit(__doc__)
        record(*argv[1:])
    elif argv and argv[0] == "gates":
        if len(argv) < 3:
            raise SystemExit(__doc__)
        record_gates(*argv[1:])
    elif argv:
        raise SystemExit(__doc__)
    write()


if __name__ == "__main__":
    main(sys.argv[1:])
