#!/usr/bin/env python3
# ==============================================================================
# bench_times.py   minutes and Y of each bench run of a sign-off run
# ==============================================================================
"""Prints the wall time of every bench run under sign-off output folders, in
minutes and in Y, the minutes of the yardstick run (rx at tt of commit
0fb3af7 on the same machine).

A run starts when the tool writes its command line (run.log.cmd for a deck,
command.log.cmd for a command) and ends with the last write of that log.
Runs below a folder's faults/ or mutants/ are the planted-fault copies.
"""
import argparse
from pathlib import Path

LONGEST = 1.2     # Y, longest run


def runs(folder):
    folder = Path(folder)
    for command in sorted(folder.rglob("spec/*/*/*.log.cmd")):
        log = command.with_name(command.name.removesuffix(".cmd"))
        if not log.exists():
            raise SystemExit(f"bench_times: {log} is missing")
        corner = command.parent
        step = log.name.removesuffix(".log")
        run = corner.name if step in ("run", "command") else f"{corner.name} {step}"
        copy = corner.parent.parent.parent.relative_to(folder)
        where = folder.name if copy == Path(".") else f"{folder.name}/{copy}"
        yield where, corner.parent.name, run, (log.stat().st_mtime - command.stat().st_mtime) / 60


def main(argv=None):
    parser = argparse.ArgumentParser(description="Minutes and Y of each bench run.")
    parser.add_argument("folders", nargs="+", help="sign-off output folders")
    parser.add_argument("--yardstick", type=float, required=True,
                        help="minutes of rx at tt of commit 0fb3af7 on this machine")
    args = parser.parse_args(argv)
    if not args.yardstick > 0:
        raise SystemExit("bench_times: the yardstick must be positive")

    rows = [row for folder in args.folders for row in runs(folder)]
    if not rows:
        raise SystemExit(f"bench_times: no bench runs under {' '.join(args.folders)}")
    width = max(len(row[0]) for row in rows)
    print(f"{'configuration':<{width}} {'bench':<8} {'run':<16} {'minutes':>8} {'Y':>6}")
    for where, bench, run, minutes in rows:
        print(f"{where:<{width}} {bench:<8} {run:<16} {minutes:8.1f} {minutes / args.yardstick:6.2f}")
    total = sum(row[3] for row in rows)
    longest = max(rows, key=lambda row: row[3])
    print(f"{'total':<{width + 26}} {total:8.1f} {total / args.yardstick:6.2f}")
    print(f"longest run {longest[0]} {longest[1]} {longest[2]}: {longest[3] / args.yardstick:.2f} Y "
          f"(budget {LONGEST} Y); yardstick {args.yardstick:g} minutes")
    for where, bench, run, minutes in rows:
        if minutes / args.yardstick > LONGEST:
            print(f"over budget: {where} {bench} {run} takes {minutes / args.yardstick:.2f} Y")


if __name__ == "__main__":
    main()
