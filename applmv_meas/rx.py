# ==============================================================================
# rx.py   receive bench figures from ngspice waveforms
# ==============================================================================
import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from .bench import BenchError
from .measure import (MeasureError, lo_frequency, mean_over, measured_report, peak_volts_to_dbm, phasor,
                      read_wrdata, tone, trapezoidal_lo)

SETTLE = 0.5e-6
SPAN = 2.0e-6
LO_SPAN = 100e-9
LO_CYCLES = 100
IF_MIN = 0.5e6
IF_MAX = 10e6
LO_HALF_WIDTH = 0.1


def parse(argv):
    parser = argparse.ArgumentParser(prog="python3 -m applmv_meas.rx",
                                     description="Conversion gain, IF, supply current, match at the tone and LO leakage.")
    parser.add_argument("directory", type=Path, nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder, default $SIGNOFF_DIR")
    parser.add_argument("--t-tone", type=float, help="tone start time in s, else read from rx_tone.txt")
    parser.add_argument("--start", type=float, help="FFT window start in s, default 0.5 us after the tone")
    parser.add_argument("--f-rf", type=float, help="tone frequency as applied in Hz, else read from rx_tone.txt")
    parser.add_argument("--a-emf", type=float, help="source EMF amplitude in V, else read from rx_tone.txt")
    parser.add_argument("--if-p", default="v(if_p)")
    parser.add_argument("--if-n", default="v(if_n)")
    parser.add_argument("--rf", default="v(rf_in)")
    parser.add_argument("--supply", default="i(vdd_src)")
    parser.add_argument("--tank-p", default="v(t1)")
    parser.add_argument("--tank-n", default="v(t2)")
    parser.add_argument("--lo-rf", default="v(rf_in)")
    return parser.parse_args(argv)


def printed_value(path, wanted):
    """A value that the deck printed as 'name = value'."""
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    for line in path.read_text().splitlines():
        name, _, value = line.partition("=")
        if name.strip() == wanted:
            try:
                return float(value)
            except ValueError:
                raise MeasureError(f"{path}: {wanted} is not a number: {value.strip()!r}") from None
    raise MeasureError(f"{path}: no {wanted} line")


def tone_frequency(path):
    return printed_value(path, "f_rf")


def pin_amplitude(time, rf, start, stop, f_rf):
    """Tone amplitude at the pin, projected on the record's own points.

    A tone read off a resampled grid loses about 0.05 dB at 2.4 GHz from a
    20 ps record, which the gain would carry.
    """
    amplitude = abs(phasor(time, rf, start, stop, f_rf))
    if not amplitude > 0:
        raise MeasureError("no tone at the pin")
    return amplitude


def match_at_tone(time, rf, start, stop, f_rf, a_emf, t_tone):
    """S11 at the tone in dB, from the pin's complex amplitude against the source's.

    The source is a_emf sin(w (t - t_tone)) behind 50 ohm, so the reflection is
    2 V_pin / V_emf - 1.
    """
    if not a_emf > 0:
        raise MeasureError(f"source EMF {a_emf!r} is not positive")
    pin = phasor(time, rf, start, stop, f_rf)
    emf = a_emf * np.exp(-1j * (2.0 * math.pi * f_rf * t_tone + math.pi / 2.0))
    reflection = abs(2.0 * pin / emf - 1.0)
    if not reflection > 0:
        raise MeasureError("no reflection at the tone")
    return 20.0 * math.log10(reflection)


def measure(args):
    tone_file = args.directory / "rx_tone.txt"
    if args.f_rf is None:
        args.f_rf = tone_frequency(tone_file)
    if args.t_tone is None:
        args.t_tone = printed_value(tone_file, "t_tone")
    if args.a_emf is None:
        args.a_emf = printed_value(tone_file, "a_emf")

    # LO from the tone-free record
    time, (tank_p, tank_n, rf) = read_wrdata(args.directory / "rx_lo.dat",
                                             [args.tank_p, args.tank_n, args.lo_rf])
    f_lo = lo_frequency(time, tank_p - tank_n, cycles=LO_CYCLES)
    lo = trapezoidal_lo(time, f_lo, time[-1] - LO_CYCLES / f_lo, time[-1])
    _, leak = tone(time, rf, time[-1] - LO_SPAN, time[-1],
                   f_lo * (1 - LO_HALF_WIDTH), f_lo * (1 + LO_HALF_WIDTH))

    # IF and RF over the same window
    time, (if_p, if_n, rf, supply) = read_wrdata(args.directory / "rx.dat",
                                                 [args.if_p, args.if_n, args.rf, args.supply])
    start = args.t_tone + SETTLE if args.start is None else args.start
    stop = start + SPAN
    f_if, a_if = tone(time, if_p - if_n, start, stop, IF_MIN, IF_MAX)
    a_rf = pin_amplitude(time, rf, start, stop, args.f_rf)
    idd = mean_over(time, -supply, start, stop)
    s11_rx = match_at_tone(time, rf, start, stop, args.f_rf, args.a_emf, args.t_tone)

    figures = {
        "if_mhz": f_if / 1e6,
        "gain_db": 20.0 * math.log10(a_if / a_rf),
        "idd_ma": idd * 1e3,
        "lo_leak_dbm": peak_volts_to_dbm(leak),
        "lo_ghz": lo / 1e9,
        "s11_rx_db": s11_rx,
    }
    return figures


def main(argv=None):
    args = parse(argv)
    if args.directory is None:
        print("rx: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    return measured_report("rx", lambda: measure(args),
                           (BenchError, MeasureError, OSError, ValueError, ZeroDivisionError))


if __name__ == "__main__":
    sys.exit(main())
