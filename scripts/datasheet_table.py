#!/usr/bin/env python3
# ==============================================================================
# datasheet_table.py   datasheet characteristics from a sign-off run
# ==============================================================================
"""Rewrites the electrical characteristics table of doc/datasheet.rst.

usage: datasheet_table.py SPEC_DIR CORE_SPEC_DIR DATASHEET RUN_NAME

SPEC_DIR and CORE_SPEC_DIR are build/signoff/applmv/spec and
build/signoff/lmv_core/spec of one whole run. Each figure is read from the
logs that its bench wrote at each corner. A figure missing from a log stops
the script, so the table never shows a stale or empty cell.
"""
import sys
from pathlib import Path

BEGIN = ".. characteristics table: written by scripts/datasheet_table.py"
END = ".. end of characteristics table"
CORNERS = ["tt", "ss_cold", "ff_hot"]
LOGS = ["post.log", "command.log", "run.log"]
EXTRACTED = "extracted core, schematic others"

# parameter, bench, figure, unit, source, corners
FIGURES = [
    ("Supply current, receiving", "rx", "idd_ma", "mA", EXTRACTED, CORNERS),
    ("Stage current, receiving", "op", "stage_ma", "mA", EXTRACTED, CORNERS),
    ("ibias pin below vdd, receiving", "op", "ibias_headroom_v", "V", EXTRACTED, CORNERS),
    ("Supply and reference current, power-down", "pd", "idd_ua", "uA", EXTRACTED + ", sequencer as kit cells", CORNERS),
    ("LO at vtune = 0.1 V", "tune", "f_low_ghz", "GHz", EXTRACTED, CORNERS),
    ("LO at vtune = vdd - 0.1 V", "tune", "f_high_ghz", "GHz", EXTRACTED, CORNERS),
    ("LO in the receive runs", "rx", "lo_ghz", "GHz", EXTRACTED, CORNERS),
    ("vtune for that LO", "rx", "vtune_v", "V", EXTRACTED, CORNERS),
    ("Oscillator start-up from power-down", "tune", "t_start_us", "us", EXTRACTED, CORNERS),
    ("Conversion gain, 2 MHz IF", "rx", "gain_db", "dB", EXTRACTED, CORNERS),
    ("IF of a tone at LO + 2 MHz", "rx", "if_mhz", "MHz", EXTRACTED, CORNERS),
    ("DSB noise figure (estimate)", "nf", "nf_dsb_db", "dB", EXTRACTED, CORNERS),
    ("S11, worse frozen state, 2.400 to 2.4835 GHz", "s11", "s11_db", "dB", EXTRACTED, CORNERS),
    ("LO leakage at rf_in", "rx", "lo_leak_dbm", "dBm", EXTRACTED, CORNERS),
    ("S11 at the tone, LO running", "rx", "s11_rx_db", "dB", EXTRACTED, CORNERS),
    ("LO second harmonic at rf_in, LO at 2.401 GHz", "h2", "lo2_low_dbm", "dBm", EXTRACTED, CORNERS),
    ("LO second harmonic at rf_in, LO at 2.483 GHz", "h2", "lo2_high_dbm", "dBm", EXTRACTED, CORNERS),
    ("Phase noise at 1 MHz (Leeson estimate)", "pn", "pn_1mhz_dbchz", "dBc/Hz", EXTRACTED, CORNERS),
    ("Loaded tank Q", "pn", "q_loaded", "", EXTRACTED, CORNERS),
    ("Wake-up, enable to ready", "wake", "t_ready_us", "us", "extracted core, schematic others, RTL in d_cosim", CORNERS),
    ("LO amplitude at ready over final", "wake", "ready_amplitude", "", "extracted core, schematic others, RTL in d_cosim", CORNERS),
    ("Largest tank-device voltage, start-up", "tune", "vmax_v", "V", EXTRACTED, CORNERS),
    ("Largest tank-device voltage, receiving", "rx", "vmax_v", "V", EXTRACTED, CORNERS),
    ("Model conversion gain", "model", "model_gain_db", "dB", "model", CORNERS),
    ("Model gain error against transistors", "model", "gain_error_db", "dB", "model and extracted core", CORNERS),
    ("Model Gm (running stage, drains at IF ground)", "model", "gm_ms", "mS", EXTRACTED, CORNERS),
    ("Model IF load per side, LO running", "model", "rl_ohm", "ohm", EXTRACTED, CORNERS),
    ("Model IF pole", "model", "f_pole_mhz", "MHz", EXTRACTED, CORNERS),
    ("Model LO amplitude, t1 - t2 peak", "model", "a_lo_v", "V", EXTRACTED, CORNERS),
    ("Model start-up time constant", "model", "tau_start_ns", "ns", EXTRACTED, CORNERS),
    ("Model detector threshold, t1 - t2 peak", "model", "a_threshold_v", "V", "schematic", CORNERS),
]
CORE_FIGURES = [
    ("Core alone, band covered beyond 2.400 to 2.4835 GHz", "core", "band_cover_mhz", "MHz", "extracted core", CORNERS),
]


class TableError(Exception):
    pass


def value(folder, name):
    for log in LOGS:
        path = folder / log
        if not path.is_file():
            continue
        for line in path.read_text(errors="replace").splitlines():
            key, sign, text = line.partition("=")
            if sign and key.strip() == name:
                try:
                    return float(text.split()[0])
                except (ValueError, IndexError):
                    raise TableError(f"{path}: {name} is not a number") from None
    raise TableError(f"{folder}: no {name} in {', '.join(LOGS)}")


def number(x):
    return f"{x:.4g}"


def rows(spec, figures):
    lines = []
    for label, bench, name, unit, source, corners in figures:
        values = {corner: value(spec / bench / corner, name) for corner in corners}
        lines.append(f"   * - {label}\n"
                     f"     - {number(min(values.values()))}\n"
                     f"     - {number(values['tt'])}\n"
                     f"     - {number(max(values.values()))}\n"
                     f"     - {unit}\n"
                     f"     - {source}")
    return lines


def main(argv):
    if len(argv) != 5:
        print(__doc__, file=sys.stderr)
        return 2
    spec, core_spec, path, run = Path(argv[1]), Path(argv[2]), Path(argv[3]), argv[4]
    try:
        body = rows(spec, FIGURES) + rows(core_spec, CORE_FIGURES)
    except TableError as error:
        print(f"datasheet_table: {error}", file=sys.stderr)
        return 1
    text = path.read_text()
    if text.count(BEGIN) != 1 or text.count(END) != 1:
        print(f"datasheet_table: {path} has no single pair of table markers", file=sys.stderr)
        return 1
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    table = [BEGIN, "",
             f"Minimum and maximum are over tt, ss_cold and ff_hot, from {run}.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Parameter\n     - Min\n     - tt\n     - Max\n     - Unit\n     - Netlist"]
    path.write_text(head + "\n".join(table + body) + "\n\n" + END + tail)
    print(f"datasheet_table: {len(body)} rows written to {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
