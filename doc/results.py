"""Writes doc/results.md from the values of a whole `signoff run`.

Usage: python3 doc/results.py RUN_LABEL [build/signoff/rowtick/spec/values.csv]
"""

import csv
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")


def limits():
    rows = {}
    for path in ("signoff/rowtick.limits.toml", "signoff/rowtick.toml"):
        for spec in tomllib.loads(Path(path).read_text()).get("spec", []):
            bounds = []
            if "min" in spec:
                bounds.append(f">= {spec['min']}")
            if "max" in spec:
                bounds.append(f"<= {spec['max']}")
            rows[spec["name"]] = (" and ".join(bounds), spec.get("unit", ""), spec.get("stretch", False))
    return rows


def main(label, source="build/signoff/rowtick/spec/values.csv"):
    values = defaultdict(dict)
    netlists = defaultdict(set)
    with open(source) as handle:
        for record in csv.DictReader(handle):
            values[record["row"]][record["where"]] = float(record["value"])
            netlists[record["row"]].add(record["netlist"])
    lines = [
        f"Figures from {label}, written by doc/results.py from the run's values.",
        "A blank cell is a corner the row does not cover or a run that gave no value.",
        "",
        "| row | limit | unit | " + " | ".join(CORNERS) + " | netlist |",
        "|---|---|---|" + "---|" * len(CORNERS) + "---|",
    ]
    for name, (bound, unit, stretch) in limits().items():
        cells = [f"{values[name][corner]:.4g}" if corner in values[name] else "" for corner in CORNERS]
        netlist = ", ".join(sorted(netlists[name])) or "not measured"
        lines.append(f"| {name}{' (stretch)' if stretch else ''} | {bound} | {unit} | "
                     + " | ".join(cells) + f" | {netlist} |")
    Path("doc/results.md").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main(*sys.argv[1:])
