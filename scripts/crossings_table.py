#!/usr/bin/env python3
# ==============================================================================
# crossings_table.py   table of a crossings run for doc/crossings.rst
# ==============================================================================
"""Prints an RST list-table of every row at every crossing of a sign-off run.

usage: crossings_table.py VALUES_CSV CONFIG CORNER [CORNER ...]
"""
import csv
import sys
from collections import defaultdict

from results_table import rows_of


def limit_met(value, limit):
    for part, bound in zip(limit.split()[::2], limit.split()[1::2]):
        if part == "min" and value < float(bound):
            return False
        if part == "max" and value > float(bound):
            return False
    return True


def main(argv):
    if len(argv) < 4:
        raise SystemExit(__doc__.strip().splitlines()[-1])
    values_path, config, corners = argv[1], argv[2], argv[3:]
    with open(values_path, newline="") as stream:
        records = list(csv.DictReader(stream))
    if not records:
        raise SystemExit(f"crossings_table: no values in {values_path}")
    found = defaultdict(dict)
    for record in records:
        found[record["row"]][record["where"]] = float(record["value"])

    lines = [".. list-table::", "   :header-rows: 1", "", "   * - row", "     - limit"]
    lines += [f"     - {corner}" for corner in corners]
    for name, (figure, limit, stretch) in rows_of(config).items():
        where = found.get(name)
        if not where or not any(corner in where for corner in corners):
            continue
        lines += [f"   * - {name}{' (stretch)' * stretch}", f"     - {limit}"]
        for corner in corners:
            if corner not in where:
                lines.append("     - ")
                continue
            mark = "" if stretch or limit_met(where[corner], limit) else " (missed)"
            lines.append(f"     - {where[corner]:.4g}{mark}")
    print("\n".join(lines))


if __name__ == "__main__":
    main(sys.argv)
