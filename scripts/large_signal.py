#!/usr/bin/env python3
# ==============================================================================
# large_signal.py   receive record against input level
# ==============================================================================
"""Gain, IF and LO shift of each rx run of a sweep over the tone power.

usage: large_signal.py RUN_ROOT OUT_CSV LEVELS

Each run folder under RUN_ROOT/spec/rx is measured again from its waveforms
by applmv_meas.rx, and its LO shift is read from the deck's log. LEVELS are
the tone powers of the sweep in dBm, with commas between them, and every one
must have a run that measures.
"""
import csv
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from applmv_meas.measure import MeasureError  # noqa: E402
from applmv_meas.rx import measure, parse, printed_value  # noqa: E402

# FFT window start of the rx bench's post command in signoff/applmv.toml
START = 500e-9
COLUMNS = ["p_tone_dbm", "gain_db", "if_mhz", "lo_shift_ppm", "lo_ghz", "folder"]


def tone_power(a_emf):
    """Power at a matched pin of a source of EMF amplitude a_emf behind 50 ohm."""
    return 10.0 * math.log10((a_emf / 2.0) ** 2 / (2.0 * 50.0) / 1e-3)


def record(folder):
    args = parse([str(folder), "--start", repr(START)])
    figures = measure(args)
    return {
        "p_tone_dbm": round(tone_power(args.a_emf), 2),
        "gain_db": figures["gain_db"],
        "if_mhz": figures["if_mhz"],
        "lo_shift_ppm": printed_value(folder / "run.log", "lo_shift_ppm"),
        "lo_ghz": figures["lo_ghz"],
        "folder": folder.name,
    }


def main(argv):
    if len(argv) != 4:
        raise SystemExit(__doc__.strip().splitlines()[2])
    root, output = Path(argv[1]), Path(argv[2])
    levels = sorted(float(level) for level in argv[3].split(","))
    folders = sorted(path.parent for path in (root / "spec" / "rx").glob("*/rx_tone.txt"))
    rows = sorted((record(folder) for folder in folders), key=lambda row: row["p_tone_dbm"])
    found = [row["p_tone_dbm"] for row in rows]
    if len(found) != len(levels) or any(abs(a - b) > 0.01 for a, b in zip(found, levels)):
        raise SystemExit(f"large_signal: runs at {found} dBm under {root}, {levels} dBm wanted")

    output.parent.mkdir(parents=True, exist_ok=True)
    with open(output, "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=COLUMNS)
        writer.writeheader()
        writer.writerows(rows)
    print(f"{'tone dBm':>9s} {'gain dB':>8s} {'IF MHz':>7s} {'LO ppm':>8s}  folder")
    for row in rows:
        print(f"{row['p_tone_dbm']:9.1f} {row['gain_db']:8.2f} {row['if_mhz']:7.3f} "
              f"{row['lo_shift_ppm']:8.0f}  {row['folder']}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (MeasureError, OSError, ValueError) as error:
        raise SystemExit(f"large_signal: {error}")
