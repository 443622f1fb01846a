#!/usr/bin/env python3
# ==============================================================================
# band_edges.py   receive record with the LO at both band edges
# ==============================================================================
"""Gain, IF, LO and match at the tone of each rx run with the LO at a band edge.

usage: band_edges.py RUN_ROOT OUT_CSV CORNERS

Each run folder under RUN_ROOT/spec/rx is measured again from its waveforms
by applmv_meas.rx. CORNERS, with commas between them, must each have one
run whose LO lies at or below 2.400 GHz and one at or above 2.4835 GHz.
"""
import csv
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from applmv_meas.measure import MeasureError  # noqa: E402
from applmv_meas.rx import measure, parse  # noqa: E402

# FFT window start of the rx bench's post command in signoff/applmv.toml
START = 500e-9
BAND = (2.400, 2.4835)
COLUMNS = ["corner", "edge", "lo_ghz", "gain_db", "if_mhz", "s11_rx_db", "folder"]


def corner_of(folder):
    """Corner of a run folder that signoff sim named CORNER_f_resonance_VALUE."""
    corner, separator, _ = folder.name.partition("_f_resonance_")
    if not separator or not corner:
        raise MeasureError(f"{folder}: not a run folder of a resonance sweep")
    return corner


def record(folder):
    args = parse([str(folder), "--start", repr(START)])
    figures = measure(args)
    lo = figures["lo_ghz"]
    if lo <= BAND[0]:
        edge = "low"
    elif lo >= BAND[1]:
        edge = "high"
    else:
        raise MeasureError(f"{folder}: LO at {lo:.4f} GHz lies inside the band, not at an edge")
    return {"corner": corner_of(folder), "edge": edge, "lo_ghz": lo, "gain_db": figures["gain_db"],
            "if_mhz": figures["if_mhz"], "s11_rx_db": figures["s11_rx_db"], "folder": folder.name}


def main(argv):
    if len(argv) != 4:
        raise SystemExit(__doc__.strip().splitlines()[2])
    root, output = Path(argv[1]), Path(argv[2])
    corners = argv[3].split(",")
    folders = sorted(path.parent for path in (root / "spec" / "rx").glob("*/rx_tone.txt"))
    rows = sorted((record(folder) for folder in folders),
                  key=lambda row: (corners.index(row["corner"]) if row["corner"] in corners else -1,
                                   row["lo_ghz"]))
    found = sorted((row["corner"], row["edge"]) for row in rows)
    wanted = sorted((corner, edge) for corner in corners for edge in ("low", "high"))
    if found != wanted:
        raise SystemExit(f"band_edges: runs {found} under {root}, {wanted} wanted")

    output.parent.mkdir(parents=True, exist_ok=True)
    with open(output, "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=COLUMNS)
        writer.writeheader()
        writer.writerows(rows)
    print(f"{'corner':14s} {'edge':5s} {'LO GHz':>7s} {'gain dB':>8s} {'IF MHz':>7s} {'S11 dB':>7s}")
    for row in rows:
        print(f"{row['corner']:14s} {row['edge']:5s} {row['lo_ghz']:7.4f} {row['gain_db']:8.2f} "
              f"{row['if_mhz']:7.3f} {row['s11_rx_db']:7.2f}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (MeasureError, OSError, ValueError) as error:
        raise SystemExit(f"band_edges: {error}")
