#!/usr/bin/env python3
# ==============================================================================
# pn.py   phase-noise bench, Leeson estimate from the loaded tank
# ==============================================================================
# The figure is an estimate. ngspice has no periodic noise analysis, so the
# tank's Q and noise come from AC and .noise at the receive operating point,
# and the amplitude from a short receive run.
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from applmv_meas import pn as phase  # noqa: E402
from applmv_meas.bench import (F_BAND, KICK_SAMPLE, KICK_SEED, KICK_SPAN, LO_CYCLES,  # noqa: E402
                               PAIR_GATES, SUPPLIES, TANK_PROBE, BenchError, check_log, core_block,
                               includes, instance_model, instance_nets, kick, kick_sources,
                               printed_value, read_sweep, run_folder, run_ngspice, search)
from applmv_meas.measure import (MeasureError, lo_frequency, measured_report, read_wrdata,  # noqa: E402
                                 trapezoidal_lo)
from applmv_meas.nf import fundamental_amplitude  # noqa: E402

# ------------------------------------------------------------------------------
# Loaded tank
# ------------------------------------------------------------------------------
OFFSET        = 1e6
SWEEP_LOW     = 0.8         # sweep limits over the searched resonance
SWEEP_HIGH    = 1.2
SWEEP_POINTS  = 801

# ------------------------------------------------------------------------------
# LO amplitude
# ------------------------------------------------------------------------------
T_STOP        = 200e-9
T_SAVE        = 90e-9
STEP          = 20e-12
WINDOW        = 50e-9
SETTLED       = 0.01        # largest amplitude change over the last window


# ==============================================================================
# Decks
# ==============================================================================
TANK_DECK = """\
applmv phase noise: loaded tank
* ==============================================================================
* pn_tank.sp   vtune search, loaded tank impedance and noise
* ==============================================================================

{includes}

.param vtune_set={{vdd/2}}

{supplies}
""" + TANK_PROBE + """
* KLU gives wrong .noise results, so the sparse solver is set here.
.options sparse

.control
set wr_singlescale
set wr_vecnames

* ------------------------------------------------------------------------------
* vtune search
* ------------------------------------------------------------------------------
{search}
{kick}

* ------------------------------------------------------------------------------
* loaded tank, pair transconductance cancelled
* ------------------------------------------------------------------------------
op
{cancel}
setplot const
let f_low = {sweep_low}*f_tank
let f_high = {sweep_high}*f_tank
ac lin {points} $&f_low $&f_high
let tank_z = mag(v(t1) - v(t2))
wrdata pn_impedance.txt tank_z
alter @vrf[acmag] = 1
alter @itank[acmag] = 0
noise v(t1,t2) vrf lin {points} $&f_low $&f_high
setplot previous
wrdata pn_noise.txt onoise_spectrum
.endc

.end
"""

SWING_DECK = """\
applmv phase noise: LO amplitude
* ==============================================================================
* pn_swing.sp   receive run for the tank amplitude
* ==============================================================================
* With trtol = 1000 the {step_ps:g} ps maximum step sets the step while the LO
* runs, and trapezoidal integration leaves the amplitude undamped.

{includes}

.param vtune_set={vtune:.6f} ksigma={ksigma:.6e}

{supplies}
* ------------------------------------------------------------------------------
* RF source, 50 ohm, silent
* ------------------------------------------------------------------------------
Vrf        rf_src   0        dc 0
Rrf        rf_src   rf_in    50

* ------------------------------------------------------------------------------
* start-up kick
* ------------------------------------------------------------------------------
* Three sigma of the pair offset as a current step, and seeded noise sized
* from .noise over the first {kick_ns:g} ns.
{kick_sources}
save v(t1) v(t2)
tran {step:.6e} {t_stop:.6e} {t_save:.6e} {step:.6e}
wrdata pn_swing.dat v(t1) v(t2)
.endc

.end
"""


# ==============================================================================
# Netlist with the pair's transconductance cancelled
# ==============================================================================
# The loaded tank keeps every load of the running stage but not the pair's
# negative conductance. Holding the pair gates at AC ground would hang Cg
# across each tank node and pull the resonance from 2.41 to 1.34 GHz at tt,
# so the pair's gm is cancelled instead and its devices stay as they are.
def cancelled_netlist(text):
    """The netlist with a cancelling transconductor beside each pair device.

    Each one takes the device's gate-source voltage through a 1 s high-pass,
    so the operating point is untouched, and drives the drain with the
    opposite of gm times that voltage once its gain is set from the
    operating point. The gm of a device with m counts every copy. Returns
    the netlist and the pair devices.
    """
    lines, start, end = core_block(text)
    added = ["* pair transconductance cancelled at AC"]
    devices = []
    found = set()
    for line in lines[start + 1:end]:
        fields = line.split()
        if not fields or fields[0][0].lower() not in "xm":
            continue
        nets = [net.lower() for net in instance_nets(fields)]
        if len(nets) != 4 or nets[1] not in PAIR_GATES or PAIR_GATES[nets[1]] not in nets[::2]:
            continue
        if instance_model(fields) != "sg13_lv_nmos":
            raise BenchError(f"lmv_core: pair device {fields[0]} is not sg13_lv_nmos")
        gate = nets[1]
        drain = PAIR_GATES[gate]
        source = nets[2] if nets[0] == drain else nets[0]
        index = len(devices) + 1
        devices.append(fields[0].lower())
        found.add(drain)
        added += [
            f"Epn_sense{index} pn_vgs{index} vss {gate} {source} 1",
            f"Cpn_block{index} pn_vgs{index} pn_ac{index} 1",
            f"Rpn_ac{index} pn_ac{index} vss 1 noisy=0",
            f"Gpn_cancel{index} {source} {drain} pn_ac{index} vss 0",
        ]
    for drain in PAIR_GATES.values():
        if drain not in found:
            raise BenchError(f"lmv_core: no pair device drains into {drain}")
    return "\n".join(lines[:end] + added + lines[end:]) + "\n", devices


def cancel_lines(devices):
    lines = []
    for index, name in enumerate(devices, start=1):
        lines += [f"let gm_{index} = @n.xdut.xcore.{name}.nsg13_lv_nmos[gm]",
                  f"alter @g.xdut.xcore.gpn_cancel{index}[gain] = gm_{index}"]
    names = " ".join(f"gm_{index}" for index in range(1, len(devices) + 1))
    lines.append(f"print {names} > pn_gm.txt")
    return "\n".join(lines)


# ==============================================================================
# Runs
# ==============================================================================
def bench():
    header, netlist, directory, temperature = run_folder("pn")

    text = netlist.read_text()
    cancelled, devices = cancelled_netlist(text)
    copy = directory / "pn_cancelled.spice"
    copy.write_text(cancelled)

    # vtune search, kick size, loaded tank
    deck = TANK_DECK.format(
        includes=includes(header, copy, text), supplies=SUPPLIES, search=search(F_BAND, "pn"),
        kick=kick("pn", F_BAND, 0.5 / KICK_SAMPLE), cancel=cancel_lines(devices),
        sweep_low=SWEEP_LOW, sweep_high=SWEEP_HIGH, points=SWEEP_POINTS)
    log = run_ngspice(directory, deck, "pn_tank")
    check_log(log, "pn_tank", temperature, sparse=True)
    vtune = printed_value(directory / "pn_vtune.txt", "vtune_v")
    ksigma = printed_value(directory / "pn_kick.txt", "ksigma")
    for index in range(1, len(devices) + 1):
        if not printed_value(directory / "pn_gm.txt", f"gm_{index}") > 0.0:
            raise BenchError(f"pair device {devices[index - 1]}: no transconductance")

    frequency, impedance = read_sweep(directory / "pn_impedance.txt", ["tank_z"])
    f0, q_loaded, r_p = phase.tank_resonance(frequency, impedance)
    frequency, density = read_sweep(directory / "pn_noise.txt", ["onoise_spectrum"])
    v_noise = phase.density_at(frequency, density, f0)

    # LO amplitude
    deck = SWING_DECK.format(
        includes=includes(header, netlist, text), supplies=SUPPLIES, vtune=vtune, ksigma=ksigma,
        kick_ns=KICK_SPAN * 1e9, kick_sources=kick_sources(KICK_SEED), step=STEP,
        step_ps=STEP * 1e12, t_stop=T_STOP, t_save=T_SAVE)
    log = run_ngspice(directory, deck, "pn_swing")
    check_log(log, "pn_swing", temperature, sparse=False)
    time, (tank_p, tank_n) = read_wrdata(directory / "pn_swing.dat", ["v(t1)", "v(t2)"])
    tank = tank_p - tank_n
    f_lo = lo_frequency(time, tank, cycles=LO_CYCLES)
    stop = time[-1]
    lo = trapezoidal_lo(time, f_lo, stop - LO_CYCLES / f_lo, stop)
    amplitude = fundamental_amplitude(time, tank, f_lo, stop - WINDOW, stop)
    earlier = fundamental_amplitude(time, tank, f_lo, stop - 2 * WINDOW, stop - WINDOW)
    if abs(amplitude - earlier) > SETTLED * amplitude:
        raise BenchError(f"LO amplitude still moves, {earlier:.4f} V then {amplitude:.4f} V")

    return {
        "pn_1mhz_dbchz": phase.leeson_dbchz(v_noise, amplitude, f0, q_loaded, OFFSET),
        "q_loaded": q_loaded,
        "f0_ghz": f0 / 1e9,
        "rp_ohm": r_p,
        "vn_tank_nv": v_noise * 1e9,
        "amplitude_v": amplitude,
        "lo_ghz": lo / 1e9,
        "vtune_v": vtune,
    }


def main():
    return measured_report("pn", bench, (BenchError, MeasureError, OSError, ValueError))


if __name__ == "__main__":
    sys.exit(main())
