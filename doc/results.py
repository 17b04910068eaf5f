"""Writes doc/results.md, the datasheet's rows and the README's results from the kept runs.

Usage:
    python3 doc/results.py record RUN LABEL VALUES_CSV [BENCH ...]   keep a run's values as doc/results/RUN.csv
    python3 doc/results.py gates LABEL TESTBENCH_LOG ...             keep the counts of `make gates`
    python3 doc/results.py                               write the tables from the kept runs

RUN is ci (a whole `signoff run` of signoff/rowtick.toml), crossings
(`make crossings`), mismatch (`make mismatch-zero`), or bench_NAME for a run
of some benches outside CI (`signoff sim`, or the make target that runs a
bench's own script), whose rows fill those that the ci run lacks.
"""

import csv
import io
import math
import re
import sys
import tomllib
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

KEPT = Path("doc/results")
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
SPECIFICATION = "signoff/rowtick.limits.toml"
CHANNEL = "signoff/rowtick.toml"
CONFIGS = (SPECIFICATION, CHANNEL, "signoff/crossings/rowtick.toml", "signoff/mismatch/rowtick.toml")

DATASHEET_ROWS = Path("doc/datasheet_rows.rst")
README = Path("README.md")
README_START = "<!-- rows written by doc/results.py -->"
README_END = "<!-- end of the rows written by doc/results.py -->"

# benches whose figure does not come from a transistor netlist alone
NOT_TRANSISTORS = {"linearity": "model", "model": "model against transistors",
                   "logic": "RTL", "flow": "routed logic"}


def natural(text):
    """Sort key that puts sample 2 before sample 10."""
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", text)]


def limits(configs=CONFIGS):
    rows = {}
    for path in configs:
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


def margin(spec, value):
    """Distance to the nearer limit, negative outside."""
    return min(value - spec.get("min", -math.inf), spec.get("max", math.inf) - value)


def worst(spec, values):
    """The key of the value nearest its limit, or furthest past it."""
    return min(values, key=lambda where: margin(spec, values[where]))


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
    return read_kept(KEPT / f"{run}.csv")


def read_kept(path):
    path = Path(path)
    if not path.is_file():
        return None, [], {}, {}
    label, benches, body = path.read_text().split("\n", 2)
    if not label.startswith("# ") or not benches.startswith("#"):
        raise SystemExit(f"{path}: no label and bench lines, so not a kept run")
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
            extra = (f"{min(others.values()):.4g} to {max(others.values()):.4g} over {len(others)} runs "
                     f"(mismatch samples or supplies), worst {worst(spec, others)}")
        else:
            extra = ""
        netlist = ", ".join(sorted(netlists[name])) or "not measured"
        stretch = " (stretch)" if spec.get("stretch") else ""
        lines.append(f"| {name}{stretch} | {bound(spec)} | {spec.get('unit', '')} | "
                     + " | ".join(cells) + f" | {extra} | {netlist} |")
    return lines


def drawn_blocks(config=CHANNEL):
    """Drawn blocks that each bench of the configuration simulates extracted."""
    setup = tomllib.loads(Path(config).read_text())
    drawn = [cell["name"] for cell in setup.get("cell", []) if "layout" in cell]
    used = {}
    for bench in setup.get("bench", []):
        if "cell" in bench:
            cells = bench["cell"] if isinstance(bench["cell"], list) else [bench["cell"]]
            used[bench["name"]] = [name for name in drawn if name in cells]
        elif "deck" in bench:
            deck = Path(bench["deck"]).read_text()
            whole = "analog/rowtick.spice" in deck
            used[bench["name"]] = [name for name in drawn if whole or re.search(rf"\b{name}\b", deck)]
        else:
            used[bench["name"]] = []
    return used


def cornerless(config=CHANNEL):
    """Benches that no analog corner bears on, whose rows signoff keeps at tt."""
    setup = tomllib.loads(Path(config).read_text())
    return {bench["name"] for bench in setup.get("bench", []) if "no_corners" in bench}


def describe_netlist(bench, recorded, drawn):
    if not recorded:
        return ""
    if bench in NOT_TRANSISTORS:
        return NOT_TRANSISTORS[bench]
    blocks = drawn.get(bench, [])
    if recorded == {"schematic"} and blocks:
        return f"schematic, {' and '.join(blocks)} extracted"
    return ", ".join(sorted(recorded))


def run_name(run, label, benches):
    """Short name of a kept run for a table cell: CI or its benches, and its commit."""
    commit = re.search(r"commit ([0-9a-f]{7,40})", label)
    kind = "CI" if run == "ci" else " and ".join(benches) or run
    return f"{kind} {commit.group(1)}" if commit else kind


def limit_text(spec):
    unit = f" {spec['unit']}" if spec.get("unit") not in (None, "", "count", "flag") else ""
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g}{unit}"
    if "max" in spec:
        return f"at most {spec['max']:g}{unit}"
    return f"at least {spec['min']:g}{unit}"


def figure(spec, value):
    return f"{value:.4g}" + ("" if met(spec, value) else " (unmet)")


@dataclass
class Row:
    name: str
    stretch: bool
    cornerless: bool
    limit: str
    corners: dict
    others: str
    netlist: str
    run: str
    status: str


def row_of(name, spec, runs, drawn, without_corners=()):
    """One row from the first kept run that has it. runs holds (run, label,
    benches, values, netlists) for each kept run, the ci run first."""
    stretch = bool(spec.get("stretch"))
    bench = spec["figure"].split(".")[0]
    flat = bench in without_corners
    for run, label, benches, values, netlists in runs:
        if values.get(name):
            break
    else:
        return Row(name, stretch, flat, limit_text(spec), {}, "", "", "", "not measured")

    read = values[name]
    corners = {where: figure(spec, value) for where, value in read.items() if where in CORNERS}
    others = {where: value for where, value in read.items() if where not in CORNERS}
    extra = ""
    if others:
        extra = (f"{min(others.values()):.4g} to {max(others.values()):.4g} over {len(others)} runs, "
                 f"worst {worst(spec, others)}")
    unmet = [where for where, value in read.items() if not met(spec, value)]
    if not unmet:
        status = "met"
    elif len(unmet) <= 2:
        status = "unmet at " + " and ".join(unmet)
    else:
        status = f"unmet in {len(unmet)} of {len(read)} runs"
    return Row(name, stretch, flat, limit_text(spec), corners, extra, describe_netlist(bench, netlists[name], drawn),
               run_name(run, label, benches), status)


def kept_runs():
    """The ci run, then every kept run of some benches, as row_of takes them."""
    names = ["ci"] + sorted(path.stem for path in KEPT.glob("bench_*.csv"))
    runs = []
    for run in names:
        label, benches, values, netlists = load(run)
        if label:
            runs.append((run, label, benches, values, netlists))
    return runs


def rst_cell(text):
    text = re.sub(r"([\\*`|])", r"\\\1", text)
    return re.sub(r"(\w)_(?=\W|$)", r"\1\\_", text)


def rst_rows(title, rows):
    columns = ["row", "limit", *CORNERS, "samples or supplies", "netlist", "run", "status"]
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    lines.append("   * - " + "\n     - ".join(columns))
    for row in rows:
        name = f"``{row.name}``" + (" (stretch)" if row.stretch else "")
        cells = [name, row.limit, *(row.corners.get(corner, "") for corner in CORNERS),
                 row.others, row.netlist, row.run, row.status]
        lines.append("   * - " + "\n     - ".join(rst_cell(cell) if index else cell
                                                 for index, cell in enumerate(cells)))
    return [line.rstrip() for line in "\n".join(lines).split("\n")] + [""]


def rst_runs(runs, rows):
    used = {row.run for rows_of_table in rows for row in rows_of_table}
    lines = [".. list-table:: Runs", "   :header-rows: 1", "", "   * - run", "     - what ran"]
    for run, label, benches, _, _ in runs:
        name = run_name(run, label, benches)
        if name in used:
            lines += [f"   * - {rst_cell(name)}", f"     - {rst_cell(label)}"]
    return lines + [""]


def readme_rows(rows):
    """The README's table, one figures cell a row."""
    lines = ["| row (limit) | figures at tt, ss_hot, ss_cold, ff_cold | netlist | run | status |",
             "|---|---|---|---|---|"]
    for row in rows:
        if len(row.corners) == len(CORNERS) or row.cornerless:
            figures = ", ".join(row.corners[corner] for corner in CORNERS if corner in row.corners)
        else:
            figures = ", ".join(f"{row.corners[corner]} at {corner}" for corner in CORNERS if corner in row.corners)
        figures = "; ".join(part for part in (figures, row.others) if part) or "not measured"
        limit = f"stretch, {row.limit}" if row.stretch else row.limit
        cells = [f"{row.name} ({limit})", figures, row.netlist, row.run, row.status]
        lines.append("| " + " | ".join(cell.replace("|", "\\|") for cell in cells) + " |")
    return lines


def fill_readme(text, lines):
    """The README with the lines between its two markers replaced."""
    if text.count(README_START) != 1 or text.count(README_END) != 1:
        raise SystemExit(f"{README}: needs one '{README_START}' and one '{README_END}' line")
    head, rest = text.split(README_START, 1)
    _, tail = rest.split(README_END, 1)
    return head + README_START + "\n" + "\n".join(lines) + "\n" + README_END + tail


def write_rows():
    specification = list(limits((SPECIFICATION,)))
    channel = [name for name in limits((SPECIFICATION, CHANNEL)) if name not in specification]
    specs = limits((SPECIFICATION, CHANNEL))
    runs, drawn, flat = kept_runs(), drawn_blocks(), cornerless()
    tables = [[row_of(name, specs[name], runs, drawn, flat) for name in names]
              for names in (specification, channel)]

    lines = [".. Written by doc/results.py from the values kept in doc/results/.", ""]
    lines += rst_rows("Rows of the specification", tables[0])
    lines += rst_rows("Rows of the project", tables[1])
    lines += rst_runs(runs, tables)
    DATASHEET_ROWS.write_text("\n".join(lines))

    README.write_text(fill_readme(README.read_text(), readme_rows(tables[0] + tables[1])))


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
    write_rows()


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
