#!/usr/bin/env python3
# ==============================================================================
# merge.py   merged core netlist against Magic's netlist of every finger
# ==============================================================================
# The benches simulate the core with its parallel fingers merged, so the
# merged netlist must be the same circuit as the extraction that LVS matched.
# Both run the same frozen-state AC: S11 across the band in each state, with
# the pair gates held at vgp plus and minus a fixed LO amplitude, and the
# small-signal tank resonance in the receive state.
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from applmv_meas.bench import (FEEDS, SUPPLIES, TANK_PROBE, BenchError, check_log,  # noqa: E402
                               includes, read_sweep, run_folder, run_ngspice)
from applmv_meas.measure import MeasureError, measured_report  # noqa: E402
from applmv_meas.pn import tank_resonance  # noqa: E402

FINGERS        = ROOT / "build" / "layout" / "extracted" / "lmv_core.spice"
GATE_AMPLITUDE = 0.27        # the s11 bench reads 0.27 V at tt
BAND           = (2.400e9, 2.4835e9)
BAND_POINTS    = 18
TANK_SWEEP     = (1.9e9, 3.0e9)
TANK_POINTS    = 1101

DECK = """\
applmv merge check: frozen-state S11 and tank resonance
* ==============================================================================
* merge_{name}.sp   AC of the front end on one core netlist
* ==============================================================================

{includes}

.param vtune_set={{vdd/2}}

{supplies}
""" + TANK_PROBE + """
{feeds}
.control
set wr_singlescale
set wr_vecnames

* receive state
op
set result = $curplot
setplot const
let vgp = {{$result}}.v(xdut.vgp)
ac lin {tank_points} {tank_low:.6e} {tank_high:.6e}
let tank_z = mag(v(t1) - v(t2))
wrdata merge_{name}_tank.txt tank_z

* frozen states, M1 on and then M2 on
setplot const
alter @itank[acmag] = 0
alter @vrf[acmag] = 1
alter rtap1 = 1e-3
alter rtap2 = 1e-3
alter rgate1 = 1e-3
alter rgate2 = 1e-3
let hold_high = vgp + {amplitude}
let hold_low = vgp - {amplitude}
{states}.endc

.end
"""

STATE = """\
setplot const
alter @vgate1[dc] = hold_{first}
alter @vgate2[dc] = hold_{second}
op
ac lin {band_points} {band_low:.6e} {band_high:.6e}
let s11_db = db((v(rf_in)/(-i(vrf)) - 50)/(v(rf_in)/(-i(vrf)) + 50))
wrdata merge_{name}_state{state}.txt s11_db
"""
STATES = ((1, "high", "low"), (2, "low", "high"))


def run(name, header, netlist, directory, temperature):
    text = netlist.read_text()
    states = "".join(STATE.format(name=name, state=state, first=first, second=second,
                                  band_points=BAND_POINTS, band_low=BAND[0], band_high=BAND[1])
                     for state, first, second in STATES)
    deck = DECK.format(name=name, includes=includes(header, netlist, text), supplies=SUPPLIES,
                       feeds=FEEDS, amplitude=GATE_AMPLITUDE, tank_points=TANK_POINTS,
                       tank_low=TANK_SWEEP[0], tank_high=TANK_SWEEP[1], states=states)
    log = run_ngspice(directory, deck, f"merge_{name}")
    check_log(log, f"merge_{name}", temperature, sparse=False)
    frequency, tank = read_sweep(directory / f"merge_{name}_tank.txt", ["tank_z"])
    sweeps = []
    for state, _, _ in STATES:
        band, s11 = read_sweep(directory / f"merge_{name}_state{state}.txt", ["s11_db"])
        if len(band) != BAND_POINTS:
            raise BenchError(f"merge_{name}: {len(band)} band points, {BAND_POINTS} expected")
        sweeps.append(s11)
    f0, _, _ = tank_resonance(frequency, tank)
    return f0, sweeps


def bench():
    header, netlist, directory, temperature = run_folder("merge")
    if not FINGERS.is_file():
        raise BenchError(f"{FINGERS}: no such file, run make layout")
    merged_tank, merged = run("merged", header, netlist, directory, temperature)
    fingers_tank, fingers = run("fingers", header, FINGERS, directory, temperature)
    error = max(abs(a - b) for one, other in zip(merged, fingers) for a, b in zip(one, other))
    return {
        "s11_error_db": error,
        "tank_error_mhz": abs(merged_tank - fingers_tank) / 1e6,
        "s11_merged_db": max(max(state) for state in merged),
        "s11_fingers_db": max(max(state) for state in fingers),
        "tank_merged_ghz": merged_tank / 1e9,
        "tank_fingers_ghz": fingers_tank / 1e9,
    }


def main():
    return measured_report("merge", bench, (BenchError, MeasureError, OSError, ValueError))


if __name__ == "__main__":
    sys.exit(main())
