# ==============================================================================
# h2.py   LO second harmonic at the pin, both band edges
# ==============================================================================
import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from .measure import MeasureError, lo_frequency, measured_report, peak_volts_to_dbm, phasor, read_wrdata, trapezoidal_lo

EDGES = {"low": 2.401e9, "high": 2.483e9}
SPAN = 50e-9
CHECK = 25e-9               # window before the last SPAN
LO_CYCLES = 100
SETTLED_DB = 0.5              # harmonic, last window against the one before
SETTLED_LO = 0.02             # LO amplitude, likewise
PLACED = 2.5e-3               # harmonic as the network sees it, against twice the edge
NAMES = ["v(t1)", "v(t2)", "v(rf_in)"]


def parse(argv):
    parser = argparse.ArgumentParser(prog="python3 -m applmv_meas.h2",
                                     description="LO second harmonic at the pin with the LO at both band edges.")
    parser.add_argument("directory", type=Path, nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder, default $SIGNOFF_DIR")
    return parser.parse_args(argv)


def seen_frequency(frequency, step):
    """The frequency at which the real network answers as the trapezoidal
    rule at this step answers at frequency."""
    return math.tan(math.pi * frequency * step) / (math.pi * step)


def lo_amplitude(time, tank, t_start, t_stop):
    inside = (time >= t_start) & (time <= t_stop)
    if np.count_nonzero(inside) < 16:
        raise MeasureError("LO window holds fewer than 16 points")
    return 0.5 * float(np.max(tank[inside]) - np.min(tank[inside]))


def edge_run(time, tank, rf, f_edge):
    """Harmonic at the pin over the last SPAN, once it has settled."""
    stop = float(time[-1])
    if stop - time[0] < SPAN + CHECK:
        raise MeasureError(f"record of {stop - time[0]:g} s is shorter than its two windows")
    last = (stop - SPAN, stop)
    before = (stop - SPAN - CHECK, stop - SPAN)

    f_lo = lo_frequency(time, tank, cycles=LO_CYCLES)
    steps = np.count_nonzero((time > last[0]) & (time <= last[1]))
    step = SPAN / steps
    harmonic = 2.0 * f_lo
    seen = seen_frequency(harmonic, step)
    if abs(seen / (2.0 * f_edge) - 1.0) > PLACED:
        raise MeasureError(f"harmonic seen at {seen / 1e9:.4f} GHz, not at twice the edge {f_edge / 1e9:.4f} GHz")

    amplitude = abs(phasor(time, rf, *last, harmonic))
    earlier = abs(phasor(time, rf, *before, harmonic))
    drift_db = 20.0 * math.log10(amplitude / earlier)
    if abs(drift_db) > SETTLED_DB:
        raise MeasureError(f"harmonic moved by {drift_db:.2f} dB between the last two windows, not settled")
    swing = lo_amplitude(time, tank, *last)
    swing_before = lo_amplitude(time, tank, *before)
    if abs(swing / swing_before - 1.0) > SETTLED_LO:
        raise MeasureError(f"LO amplitude moved by {100 * (swing / swing_before - 1):.1f} % "
                           "between the last two windows, not settled")

    lo = trapezoidal_lo(time, f_lo, stop - LO_CYCLES / f_lo, stop)
    return {"dbm": peak_volts_to_dbm(amplitude), "lo_ghz": lo / 1e9, "seen_ghz": seen / 1e9,
            "drift_db": drift_db}


def measure(directory):
    figures = {}
    runs = {}
    for edge, f_edge in EDGES.items():
        time, (tank_p, tank_n, rf) = read_wrdata(directory / f"h2_{edge}.dat", NAMES)
        try:
            runs[edge] = edge_run(time, tank_p - tank_n, rf, f_edge)
        except MeasureError as error:
            raise MeasureError(f"h2_{edge}.dat: {error}") from None
    figures["lo2_leak_dbm"] = max(run["dbm"] for run in runs.values())
    for edge, run in runs.items():
        figures[f"lo2_{edge}_dbm"] = run["dbm"]
    for edge, run in runs.items():
        figures[f"lo_{edge}_ghz"] = run["lo_ghz"]
        figures[f"h2_{edge}_ghz"] = run["seen_ghz"]
        figures[f"drift_{edge}_db"] = run["drift_db"]
    return figures


def main(argv=None):
    args = parse(argv)
    if args.directory is None:
        print("h2: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    return measured_report("h2", lambda: measure(args.directory),
                           (MeasureError, OSError, ValueError, ZeroDivisionError))


if __name__ == "__main__":
    sys.exit(main())
