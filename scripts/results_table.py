#!/usr/bin/env python3
# ==============================================================================
# results_table.py   README results table from a sign-off run
# ==============================================================================
"""Rewrites the results table of README.md from spec/values.csv of a run.

usage: results_table.py VALUES_CSV README CONFIG [NETLIST]

NETLIST names the netlists of the run in the last column, in place of the
tool's own word, where it cannot tell them apart (every bench of applmv
simulates the extracted core beside the other blocks' schematics). The
model, seq and flow rows name their own source.
"""
import csv
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

BEGIN = "<!-- results table: written by scripts/results_table.py -->"
END = "<!-- end of results table -->"
CORNERS = ["tt", "ss_cold", "ff_hot"]

# Benches whose figures come from no analog netlist alone
BENCH_SOURCES = {
    "model": "model, against the extracted core",
    "seq": "RTL and model in Icarus",
    "flow": "routed sequencer, OpenROAD",
}


def rows_of(config):
    """Row name to (figure, limit text, stretch) from the configuration and its includes."""
    rows = {}
    text = tomllib.loads(Path(config).read_text())
    for included in [text.get("include")] if isinstance(text.get("include"), str) else text.get("include", []):
        rows |= rows_of(included)
    for row in text.get("spec", []):
        limit = " ".join(part for part in [f"min {row['min']}" if "min" in row else "",
                                           f"max {row['max']}" if "max" in row else ""] if part)
        rows[row["name"]] = (row["figure"], limit, row.get("stretch", False))
    return rows


def table(values, rows, netlist_name=None):
    found = defaultdict(dict)
    units, netlists = {}, defaultdict(set)
    for record in values:
        found[record["row"]][record["where"]] = float(record["value"])
        units[record["row"]] = record["unit"]
        netlists[record["row"]].add(record["netlist"])
    if not found:
        raise SystemExit("results_table: no values")
    lines = ["| row | figure (bench.name) | limit | unit | tt | ss_cold | ff_hot | samples | netlist |",
             "|---|---|---|---|---|---|---|---|---|"]
    for name, (figure, limit, stretch) in rows.items():
        where = found.get(name, {})
        cells = [f"{where[corner]:.4g}" if corner in where else "" for corner in CORNERS]
        samples = [value for key, value in where.items() if key not in CORNERS]
        spread = f"{min(samples):.4g} to {max(samples):.4g}" if samples else ""
        netlist = ", ".join(sorted(netlists.get(name, []))) or "not run"
        if netlist_name and name in netlists:
            netlist = netlist_name
        if name in netlists and figure.split(".")[0] in BENCH_SOURCES:
            netlist = BENCH_SOURCES[figure.split(".")[0]]
        lines.append(f"| {name}{' (stretch)' * stretch} | {figure} | {limit} | {units.get(name, '')} | "
                     + " | ".join(cells) + f" | {spread} | {netlist} |")
    return lines


def main(argv):
    if len(argv) not in (4, 5):
        raise SystemExit(__doc__.strip().splitlines()[2])
    values_path, readme_path, config = (Path(one) for one in argv[1:4])
    netlist_name = argv[4] if len(argv) == 5 else None
    with open(values_path, newline="") as stream:
        values = list(csv.DictReader(stream))
    text = readme_path.read_text()
    if BEGIN not in text or END not in text:
        raise SystemExit(f"results_table: {readme_path} has no results markers")
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    body = "\n".join([BEGIN, *table(values, rows_of(config), netlist_name), END])
    readme_path.write_text(head + body + tail)


if __name__ == "__main__":
    main(sys.argv)
