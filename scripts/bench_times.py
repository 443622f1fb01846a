#!/usr/bin/env python3
# ==============================================================================
# bench_times.py   wall time of each bench run of a sign-off run
# ==============================================================================
"""Prints the wall time of every bench run under a sign-off output folder.

A run starts when the tool writes its command line (run.log.cmd for a deck,
command.log.cmd for a command) and ends with the last write of that log.
"""
import sys
from pathlib import Path


def runs(folder):
    for command in sorted(Path(folder).glob("spec/*/*/*.log.cmd")):
        log = command.with_name(command.name.removesuffix(".cmd"))
        if not log.exists():
            raise SystemExit(f"bench_times: {log} is missing")
        step = log.name.removesuffix(".log")
        run = command.parent.name if step in ("run", "command") else f"{command.parent.name} {step}"
        yield command.parent.parent.name, run, (log.stat().st_mtime - command.stat().st_mtime) / 60


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: bench_times.py FOLDER")
    rows = list(runs(argv[1]))
    if not rows:
        raise SystemExit(f"bench_times: no bench runs under {argv[1]}")
    print(f"{'bench':<8} {'run':<16} {'minutes':>8}")
    for bench, run, minutes in rows:
        print(f"{bench:<8} {run:<16} {minutes:8.1f}")
    print(f"{'total':<25} {sum(row[2] for row in rows):8.1f}")


if __name__ == "__main__":
    main(sys.argv)
