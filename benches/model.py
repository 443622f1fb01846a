#!/usr/bin/env python3
# ==============================================================================
# model.py   model parameters, model run and transistor gain
# ==============================================================================
# Each parameter of the real-number model comes from a block simulation at
# this corner. The model then runs in Icarus on the receive stimulus, and its
# conversion gain is compared with a receive transient of the transistors.
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from applmv_meas import model  # noqa: E402
from applmv_meas.bench import (F_BAND, F_IF, FEEDS, KICK_SAMPLE, KICK_SEED, LO_CYCLES,  # noqa: E402
                               P_TONE_DBM, SEARCH_DECK, SUPPLIES, T_TONE,
                               BenchError, environment, includes, kick, kick_sources,
                               printed_value, probed_netlist, read_sweep, run_folder,
                               run_ngspice, search, tone_set)
from applmv_meas.measure import (MeasureError, dbm_to_peak_volts, lo_frequency,  # noqa: E402
                                 mean_over, measured_report, read_wrdata, trapezoidal_lo)

CORE           = "xdut.xcore"

# ------------------------------------------------------------------------------
# Start-up run
# ------------------------------------------------------------------------------
T_RELEASE      = 20e-9        # bias_en and pre rise
T_BIAS         = 250e-9       # eight clock cycles of BIAS
T_STOP         = 420e-9
STEP           = 25e-12
FINAL_SPAN     = 50e-9        # final LO amplitude and receive current

# ------------------------------------------------------------------------------
# Detector threshold run
# ------------------------------------------------------------------------------
RAMP_RATE      = 0.25e6       # LO amplitude rise, V/s
T_RAMP         = 20e-9
T_THRESHOLD    = 1.2e-6       # ends a run whose detector never decides
THRESHOLD_STEP = 25e-12

# ------------------------------------------------------------------------------
# IF sweep
# ------------------------------------------------------------------------------
IF_START       = 10e3
IF_STOP        = 300e6

# ------------------------------------------------------------------------------
# Transistor gain run
# ------------------------------------------------------------------------------
# The gain and Gm runs hold one IF cycle from the time the stage has settled,
# and the IF load run one from when the LO has. Against two IF cycles from
# 400 ns, the transistor gain from 200 ns read 21.897 dB against 21.911 dB at
# tt and 20.344 dB against 20.350 dB at ss_cold, and Gm 62.15 mS against
# 62.07 mS and 56.80 mS against 56.71 mS (gain_error_db 0.087 and 0.020 dB
# against 0.063 and 0.040 dB). At 30 ps gain_error_db read 0.08 dB higher at
# tt in the runs of 0fb3af7 and took as long, and at 40 ps the transistor
# gain fell by 0.54 dB. 25 ps, for these runs and the start-up run, read
# gain_error_db 0.085 and 0.025 dB against 0.105 and 0.046 dB at 20 ps (tt,
# ss_cold, runs of c531d10), Gm and the load within 1.1 % and tau_start within
# 3.6 %, in about five sixths of the time.
RECEIVE_STEP   = 25e-12
T_WINDOW       = 200e-9       # the stage has settled, IF window start
GAIN_CYCLES    = 1            # IF cycles in the window
IF_LOW         = 0.9          # lowest IF the runs hold a window for, of F_IF

# ------------------------------------------------------------------------------
# Gm run
# ------------------------------------------------------------------------------
L_SHORT        = 1e-6         # IF short between the drains, series with C_SHORT
T_GM           = 200e-9       # the stage has settled, IF window start
GM_CYCLES      = 1            # IF cycles in the window
GM_LO_CYCLES   = 1000         # LO cycles counted in the window

# ------------------------------------------------------------------------------
# IF load run
# ------------------------------------------------------------------------------
I_IF           = 20e-6        # differential IF drive, A peak
# From 60 ns the load read 372.52 ohm against 372.29 ohm from 150 ns, in the
# record of the tt run of 0fb3af7.
T_LOAD         = 60e-9        # the LO has settled, IF window start
LOAD_CYCLES    = 1            # IF cycles in the window

# ------------------------------------------------------------------------------
# Model run
# ------------------------------------------------------------------------------
AGREEMENT      = 0.1          # closed form against the model run, dB


# ==============================================================================
# Decks
# ==============================================================================
AC_DECK        = """\
applmv model: stage current, filter and buffer
* ==============================================================================
* model_ac.sp   stage current, filter and buffer, IF load shape
* ==============================================================================
* The stage current is the pair's drain current at the receive operating
* point, and the filter and buffer gain is taken in that state. The IF pole
* takes the load's shape with the pair held off: the gates at 0 V and the
* tank taps at vdd through the feeds. A differential current between the
* drains is drawn through the global node ifdrive by the front end's copy.

.global ifdrive
{includes}

.param vtune_set={vtune:.6f}

{supplies}
* ------------------------------------------------------------------------------
* RF input terminated, IF drive
* ------------------------------------------------------------------------------
Vrf        rf_src   0        dc 0
Rrf        rf_src   rf_in    50
Vifdrive   ifdrive  0        dc 0 ac 1

{feeds}
.control
set wr_singlescale
set wr_vecnames

* ------------------------------------------------------------------------------
* receive state: stage current, filter and buffer
* ------------------------------------------------------------------------------
op
set result = $curplot
setplot const
let if_cm = ({{$result}}.v(if_p) + {{$result}}.v(if_n))/2
let i_stage = {{$result}}.i(v.{core}.vnf_probe1) + {{$result}}.i(v.{core}.vnf_probe2)
print if_cm i_stage > model_op.txt
ac dec 20 {if_start:.6e} {if_stop:.6e}
let drains = mag(v(xdut.d1) - v(xdut.d2))
let output = mag(v(if_p) - v(if_n))
wrdata model_if.dat drains output

* ------------------------------------------------------------------------------
* pair held off: IF load shape
* ------------------------------------------------------------------------------
setplot const
alter rtap1 = 1e-3
alter rtap2 = 1e-3
alter rgate1 = 1e-3
alter rgate2 = 1e-3
alter @vgate1[dc] = 0
alter @vgate2[dc] = 0
op
ac dec 20 {if_start:.6e} {if_stop:.6e}
let load = mag(v(xdut.d1) - v(xdut.d2))
wrdata model_held_off.dat load
.endc

.end
"""

TONE_RUN       = """\
* ------------------------------------------------------------------------------
* RF source, 50 ohm, silent until the tone is set
* ------------------------------------------------------------------------------
Vrf        rf_src   0        dc 0 sin(0 0 2.4e9 0)
Rrf        rf_src   rf_in    50

* ------------------------------------------------------------------------------
* start-up kick
* ------------------------------------------------------------------------------
{kick_sources}

* ------------------------------------------------------------------------------
* tone-free part, then the tone
* ------------------------------------------------------------------------------
* The count starts at the second crossing after td, because meas placed the
* first one 12 ps early in a trial at a 40 ps step, moving the IF by 0.7 MHz.
save {saved}
stop when time > {t_tone:.6e}
tran {step:.6e} {t_stop:.6e} 0 {step:.6e}
let vtank = v(t1) - v(t2)
meas tran t_lo trig vtank val=0 rise=2 td={t_lo_start:.6e} targ vtank val=0 rise={rises} td={t_lo_start:.6e}
{tone_set}wrdata {name}.dat {saved}
.endc

.end
"""

GAIN_DECK      = """\
applmv model: conversion gain of the transistors
* ==============================================================================
* model_gain.sp   receive run, -50 dBm at LO + 2 MHz
* ==============================================================================
* The run starts with the bias on, so the kick starts the oscillator at once.
* It stops at {t_tone_ns:g} ns, sets the tone {f_if_mhz:g} MHz above the LO of the {cycles}
* cycles before, and resumes. The step and options are those of the Gm and
* IF load runs.

{includes}

.param vtune_set={vtune:.6f} ksigma={ksigma:.6e}

{supplies}
""" + TONE_RUN

GM_DECK        = """\
applmv model: RF-to-IF transconductance of the running stage
* ==============================================================================
* model_gm.sp   receive run with the drains held at IF ground
* ==============================================================================
* The receive run, as the gain run sets it up, with a series {l_short_uh:g} uH and
* {c_short_nf:.3f} nF between the drains in the front end's copy. The branch is a
* short at {f_if_mhz:g} MHz and open at the LO, so the pair switches as in receive
* while its IF current flows in the branch, through the 0 V Vif_short. The
* tone is set {f_if_mhz:g} MHz above the LO of the {cycles} cycles before {t_tone_ns:g} ns.

{includes}

.param vtune_set={vtune:.6f} ksigma={ksigma:.6e}

{supplies}
""" + TONE_RUN

LOAD_DECK      = """\
applmv model: IF load with the LO running
* ==============================================================================
* model_load.sp   drain response to a known IF current, LO running
* ==============================================================================
* The run starts with the bias on and the receive run's kick, and with no RF
* tone. The front end's copy draws {i_if_ua:g} uA at {f_if_mhz:g} MHz between the
* drains through the global node ifdrive, which moves the drains by about as
* much as the -50 dBm tone does. With the LO running, the pair's channels
* load the drains as they do while receiving, which the held-off AC load
* cannot show. The step and options are those of the receive run.

.global ifdrive
{includes}

.param vtune_set={vtune:.6f} ksigma={ksigma:.6e}

{supplies}
* ------------------------------------------------------------------------------
* RF input terminated, IF drive of 1 A per volt
* ------------------------------------------------------------------------------
Vrf        rf_src   0        dc 0
Rrf        rf_src   rf_in    50
Vifdrive   ifdrive  0        dc 0 sin(0 {i_if:.6e} {f_if:.6e} 0)

* ------------------------------------------------------------------------------
* start-up kick
* ------------------------------------------------------------------------------
{kick_sources}
save v(t1) v(t2) v(xdut.d1) v(xdut.d2) v(ifdrive)
tran {step:.6e} {t_stop:.6e} 0 {step:.6e}
wrdata model_drive.dat v(t1) v(t2) v(xdut.d1) v(xdut.d2) v(ifdrive)
.endc

.end
"""

START_DECK = """\
applmv model: LO start-up from power-down
* ==============================================================================
* model_start.sp   bias release, LO envelope and detector
* ==============================================================================
* The run starts in power-down and releases the stage at {t_release_ns:g} ns as the
* sequencer does: pre high for the eight cycles of BIAS, then det_en. The
* comparator clock stays low.

.include {tank_noise}
{includes}

.param noise_density={density:.6e}

* ------------------------------------------------------------------------------
* supplies and reference
* ------------------------------------------------------------------------------
Vdd_src    vdd_in   0        {{vdd}}
Rdd        vdd_in   vdd      0.5
Vbench     vbench   0        {{vdd}}
Vtune_src  vtune_in 0        {vtune:.6f}
Rtune      vtune_in vtune    1k
* 10 uA with compliance up to vdd
Bref       vbench   ibias    i = 10u*tanh(max(v(vbench)-v(ibias),0)/0.05)

* ------------------------------------------------------------------------------
* RF input terminated, ADC load
* ------------------------------------------------------------------------------
Vrf        rf_src   0        dc 0
Rrf        rf_src   rf_in    50
Cif_p      if_p     0        1p
Cif_n      if_n     0        1p

* ------------------------------------------------------------------------------
* controls, 100 ps edges from 100 ohm
* ------------------------------------------------------------------------------
Ven        en_src   0        pwl(0 0 {t_release:.4e} 0 {t_release_edge:.4e} {{vdd}})
Ren        en_src   bias_en  100
Vpre       pre_src  0        pwl(0 0 {t_release:.4e} 0 {t_release_edge:.4e} {{vdd}} {t_wait:.4e} {{vdd}} {t_wait_edge:.4e} 0)
Rpre       pre_src  pre      100
Vdet       det_src  0        pwl(0 0 {t_wait:.4e} 0 {t_wait_edge:.4e} {{vdd}})
Rdet       det_src  det_en   100
Vclk       clk_src  0        0
Rclk       clk_src  clk_det  100
Cosc_ok    osc_ok   0        3f

* ------------------------------------------------------------------------------
* start-up kick
* ------------------------------------------------------------------------------
* Three sigma of the pair offset as a current step with the bias, and the
* tank noise density from .noise as a multisine.
Ioffset    t1       t2       pwl(0 0 {t_release:.4e} 0 {t_kick:.4e} 80u)
Xnoise     t1       t2       tank_noise density={{noise_density}}

Xdut vdd 0 rf_in if_p if_n vtune ibias bias_en det_en pre clk_det osc_ok t1 t2 p1 p2 cs
+ applmv_front

.options method=trap reltol=1e-3 trtol=1000

.control
set wr_singlescale
set wr_vecnames
save v(t1) v(t2) i(vdd_src) i(vbench)
tran {step:.4e} {t_stop:.4e} 0 {step:.4e}
wrdata model_start.dat v(t1) v(t2) i(vdd_src) i(vbench)
.endc

.end
"""

THRESHOLD_DECK = """\
applmv model: osc_ok detector threshold
* ==============================================================================
* model_threshold.sp   rectifier on an LO of rising amplitude
* ==============================================================================
* The bias and rectifier blocks alone, settled at the operating point, with
* a differential LO about vdd whose amplitude rises by {rate_v_us:g} V per us
* from {t_ramp_ns:g} ns. At that rate each 50 ns of detector lag reads the
* threshold 12.5 mV high.

{includes}

* ------------------------------------------------------------------------------
* supplies, reference and bias
* ------------------------------------------------------------------------------
Vdd_src    vdd      0        {{vdd}}
Vbench     vbench   0        {{vdd}}
Bref       vbench   ibias    i = 10u*tanh(max(v(vbench)-v(ibias),0)/0.05)
Ven        en       0        {{vdd}}
Ven_b      en_b     0        0
Xbias      ibias en en_b vg vgp nb_buf nb_det vdd 0 bias
* Mcs gate through its feed
Cvg        vg       0        1p

* ------------------------------------------------------------------------------
* LO at the tank nodes from 10 ohm
* ------------------------------------------------------------------------------
Blo1       lo1      0        v = {{vdd}} + 0.5*{rate:.6e}*max(time - {t_ramp:.6e}, 0)*sin({omega:.9e}*time)
Blo2       lo2      0        v = {{vdd}} - 0.5*{rate:.6e}*max(time - {t_ramp:.6e}, 0)*sin({omega:.9e}*time)
Rlo1       lo1      t1       10
Rlo2       lo2      t2       10

Xrect      t1 t2 vgp nb_det en vrect vref vdd 0 rectifier
Bdetector  detector 0        v = v(vrect) - v(vref)

.options method=trap reltol=1e-3

.control
* The run ends at the decision, which read 0.12933 V at tt as the 1.2 us
* run did.
save v(detector)
stop when v(detector) > 0
tran {step:.4e} {t_stop:.4e} 0 {step:.4e}
meas tran t_decide when v(detector)=0 rise=1
let a_threshold = {rate:.6e}*(t_decide - {t_ramp:.6e})
print a_threshold > model_threshold.txt
.endc

.end
"""


def front_with(lines):
    """The front end with the given lines added before its .ends."""
    text = (ROOT / "spice/applmv_front.spice").read_text()
    end = ".ends applmv_front"
    if text.count(end) != 1:
        raise BenchError("applmv_front.spice: no single .ends applmv_front")
    return text.replace(end, lines + end)


def driven_front():
    """The front end with a differential current between its drains, set by v(ifdrive)."""
    return front_with("Gmodel_if d2 d1 ifdrive 0 1\n")


def shorted_front():
    """The front end with a series LC between its drains, a short at the IF only."""
    return front_with(f"Lif_short d1 if_short1 {L_SHORT:.6e}\n"
                      f"Cif_short if_short1 if_short2 {c_short():.6e}\n"
                      f"Vif_short if_short2 d2 0\n")


def c_short():
    """The capacitance that tunes L_SHORT to F_IF."""
    return 1.0 / ((2.0 * math.pi * F_IF) ** 2 * L_SHORT)


# ==============================================================================
# Runs
# ==============================================================================
def if_response(directory):
    """Filter and buffer gain, IF pole, and the held-off load's fall to the IF."""
    frequency, drains, output = read_sweep(directory / "model_if.dat", ["drains", "output"])
    load_frequency, load = read_sweep(directory / "model_held_off.dat", ["load"])
    if load_frequency != frequency:
        raise BenchError("IF load and receive sweeps differ in frequency")
    response = [z * out / d for z, out, d in zip(load, output, drains)]
    _, f_pole = model.if_pole(frequency, response)
    return {"a_buffer": output[0] / drains[0], "f_pole": f_pole,
            "load_fall": model.fall_to(frequency, load, F_IF)}


def tuning(directory, header, netlist, text):
    """vtune for the receive runs, and the kick size from .noise."""
    deck = SEARCH_DECK.format(title="applmv model", prefix="model",
                              includes=includes(header, netlist, text), supplies=SUPPLIES,
                              search=search(F_BAND, "model"),
                              kick=kick("model", F_BAND, 0.5 / KICK_SAMPLE))
    run_ngspice(directory, deck, "model_search")
    return {"vtune": printed_value(directory / "model_vtune.txt", "vtune_v"),
            "ksigma": printed_value(directory / "model_kick.txt", "ksigma")}


def tone_run(directory, template, name, saved, includes_text, receive, t_stop):
    """A receive run with the tone set LO + F_IF at T_TONE; its tone and record."""
    deck = template.format(
        includes=includes_text, supplies=SUPPLIES, vtune=receive["vtune"],
        ksigma=receive["ksigma"], kick_sources=kick_sources(KICK_SEED), l_short_uh=L_SHORT * 1e6,
        c_short_nf=c_short() * 1e9, f_if_mhz=F_IF * 1e-6, t_tone=T_TONE,
        t_tone_ns=T_TONE * 1e9, t_lo_start=T_TONE - 1.15 * LO_CYCLES / F_BAND,
        rises=LO_CYCLES + 2, cycles=LO_CYCLES, step=RECEIVE_STEP, t_stop=t_stop, name=name,
        saved=" ".join(saved),
        tone_set=tone_set(2.0 * dbm_to_peak_volts(P_TONE_DBM), f"{name}_tone.txt"))
    run_ngspice(directory, deck, name)
    f_rf = printed_value(directory / f"{name}_tone.txt", "f_rf")
    time, columns = read_wrdata(directory / f"{name}.dat", saved)
    return f_rf, time, columns


def window_if(time, tank, f_rf, t_start):
    """LO counted in the window from t_start, and the IF of the tone below it."""
    window = (time >= t_start) & (time <= t_start + 1.0 / F_IF)
    f_lo = lo_frequency(time[window], tank[window], cycles=GM_LO_CYCLES)
    f_if = f_rf - f_lo
    if not IF_LOW * F_IF <= f_if <= (2.0 - IF_LOW) * F_IF:
        raise BenchError(f"tone at {f_rf:g} Hz lies {f_if:g} Hz from the LO, "
                         f"not near {F_IF:g} Hz")
    return f_lo, f_if


def transistor_gain(directory, includes_text, receive):
    """Conversion gain of the transistors, and the LO before the tone corrected for the step."""
    saved = ["v(t1)", "v(t2)", "v(rf_in)", "v(if_p)", "v(if_n)"]
    f_rf, time, (tank_p, tank_n, pin, if_p, if_n) = tone_run(
        directory, GAIN_DECK, "model_gain", saved, includes_text, receive,
        T_WINDOW + GAIN_CYCLES / (IF_LOW * F_IF))
    tank = tank_p - tank_n

    # LO over the cycles before the tone
    tone_free = time <= T_TONE
    f_lo = lo_frequency(time[tone_free], tank[tone_free], cycles=LO_CYCLES)
    lo_stop = time[tone_free][-1]
    lo = trapezoidal_lo(time, f_lo, lo_stop - LO_CYCLES / f_lo, lo_stop)

    f_lo, f_if = window_if(time, tank, f_rf, T_WINDOW)
    gain = model.receive_gain(time, if_p - if_n, pin, f_if, f_rf, f_lo, T_WINDOW, GAIN_CYCLES)
    return gain, lo


def running_transconductance(directory, includes_text, receive):
    """Gm of the running stage, drains held at IF ground, from its own receive run."""
    saved = ["v(t1)", "v(t2)", "v(rf_in)", "i(v.xdut.vif_short)"]
    f_rf, time, (tank_p, tank_n, pin, branch) = tone_run(
        directory, GM_DECK, "model_gm", saved, includes_text, receive,
        T_GM + GM_CYCLES / (IF_LOW * F_IF))
    f_lo, f_if = window_if(time, tank_p - tank_n, f_rf, T_GM)
    return model.running_gm(time, branch, pin, f_if, f_rf, f_lo, T_GM, GM_CYCLES)


def running_load(directory, includes_text, receive):
    """IF load per side at the IF with the LO running, from its own short transient."""
    t_stop = T_LOAD + LOAD_CYCLES / F_IF
    deck = LOAD_DECK.format(
        includes=includes_text, supplies=SUPPLIES, vtune=receive["vtune"],
        ksigma=receive["ksigma"], kick_sources=kick_sources(KICK_SEED), i_if=I_IF,
        i_if_ua=I_IF * 1e6, f_if=F_IF, f_if_mhz=F_IF * 1e-6, step=RECEIVE_STEP,
        t_stop=t_stop + 1e-9)
    run_ngspice(directory, deck, "model_load")
    time, (tank_p, tank_n, drain_p, drain_n, drive) = read_wrdata(
        directory / "model_drive.dat",
        ["v(t1)", "v(t2)", "v(xdut.d1)", "v(xdut.d2)", "v(ifdrive)"])
    window = time >= T_LOAD
    f_lo = lo_frequency(time[window], (tank_p - tank_n)[window])
    return model.if_load(time, drain_p - drain_n, drive, F_IF, T_LOAD, LOAD_CYCLES, f_lo)


def model_run(directory, parameters):
    vvp = model.compile_testbench(directory)
    return model.run_testbench(vvp, parameters, F_IF, dbm_to_peak_volts(P_TONE_DBM),
                               directory / "model_tb.log")


def bench():
    header, netlist, directory, _ = run_folder("model")
    text = netlist.read_text()

    # transistor gain
    receive = tuning(directory, header, netlist, text)
    gain, receive["lo"] = transistor_gain(directory, includes(header, netlist, text), receive)
    transistor_gain_db = 20.0 * math.log10(gain)

    # stage current, filter and buffer
    probed = directory / "model_core_probed.spice"
    probed.write_text(probed_netlist(text))
    front = directory / "model_front.spice"
    front.write_text(driven_front())
    deck = AC_DECK.format(
        includes=includes(header, probed, text, front), supplies=SUPPLIES, feeds=FEEDS,
        vtune=receive["vtune"], core=CORE, if_start=IF_START, if_stop=IF_STOP)
    run_ngspice(directory, deck, "model_ac")
    if_cm = printed_value(directory / "model_op.txt", "if_cm")
    i_stage = printed_value(directory / "model_op.txt", "i_stage")
    response = if_response(directory)
    a_buffer, f_pole = response["a_buffer"], response["f_pole"]

    # IF load with the LO running
    # The IF pole holds the load's own fall to the IF, so the running load is
    # referred to the sweep's start by the held-off load's fall, a few
    # hundredths of a dB.
    rl_if = running_load(directory, includes(header, netlist, text, front), receive)
    rl = rl_if / response["load_fall"]

    # Gm of the running stage
    shorted = directory / "model_front_shorted.spice"
    shorted.write_text(shorted_front())
    gm = running_transconductance(directory, includes(header, netlist, text, shorted), receive)

    # start-up and currents
    deck = START_DECK.format(
        tank_noise=ROOT / "benches/tank_noise.spice", includes=includes(header, netlist, text),
        density=receive["ksigma"] / math.sqrt(0.5 / KICK_SAMPLE), vtune=receive["vtune"],
        t_release=T_RELEASE, t_release_edge=T_RELEASE + 100e-12, t_release_ns=T_RELEASE * 1e9,
        t_wait=T_RELEASE + T_BIAS, t_wait_edge=T_RELEASE + T_BIAS + 100e-12,
        t_kick=T_RELEASE + 20e-9, step=STEP, t_stop=T_STOP)
    run_ngspice(directory, deck, "model_start")
    time, (tank_p, tank_n, supply, reference) = read_wrdata(
        directory / "model_start.dat", ["v(t1)", "v(t2)", "i(vdd_src)", "i(vbench)"])
    times, peaks = model.envelope(time, tank_p - tank_n)
    a_lo = model.final_amplitude(times, peaks, FINAL_SPAN)
    delay, tau = model.startup(times, peaks, T_RELEASE, a_lo)

    deck = THRESHOLD_DECK.format(
        includes=includes(header, netlist, text), rate=RAMP_RATE, rate_v_us=RAMP_RATE * 1e-6,
        t_ramp=T_RAMP, t_ramp_ns=T_RAMP * 1e9, omega=2.0 * math.pi * receive["lo"],
        step=THRESHOLD_STEP, t_stop=T_THRESHOLD)
    run_ngspice(directory, deck, "model_threshold")
    a_threshold = printed_value(directory / "model_threshold.txt", "a_threshold")
    if not 0.0 < a_threshold < RAMP_RATE * (T_THRESHOLD - T_RAMP):
        raise BenchError(f"detector threshold {a_threshold:g} V outside the ramp")
    idd_pd = mean_over(time, -(supply + reference), 0.25 * T_RELEASE, T_RELEASE)
    idd_rx = mean_over(time, -(supply + reference), T_STOP - FINAL_SPAN, T_STOP)

    # parameter file and model run
    values = {"gm_s": gm, "rl_ohm": rl, "a_buffer": a_buffer, "f_pole_hz": f_pole,
              "if_cm_v": if_cm, "i_stage_a": i_stage, "a_lo_v": a_lo,
              "t_delay_s": delay, "tau_start_s": tau, "a_threshold_v": a_threshold,
              "idd_rx_a": idd_rx, "idd_pd_a": idd_pd}
    parameters = directory / "model.params"
    model.write_parameters(parameters, values, f"benches/model.py at {environment('SIGNOFF_CORNER')}")
    run = model_run(directory, parameters)
    closed = model.conversion_gain_db(gm, rl, a_buffer, f_pole, F_IF)
    if abs(run["gain_db"] - closed) > AGREEMENT:
        raise BenchError(f"model run reads {run['gain_db']:.3f} dB, its equations "
                         f"{closed:.3f} dB")

    return {
        "gain_error_db": abs(run["gain_db"] - transistor_gain_db),
        "model_gain_db": run["gain_db"],
        "transistor_gain_db": transistor_gain_db,
        "model_t_ready_us": run["t_ready_us"],
        "gm_ms": gm * 1e3,
        "rl_ohm": rl,
        "a_buffer": a_buffer,
        "f_pole_mhz": f_pole / 1e6,
        "if_cm_v": if_cm,
        "i_stage_ma": i_stage * 1e3,
        "a_lo_v": a_lo,
        "t_delay_ns": delay * 1e9,
        "tau_start_ns": tau * 1e9,
        "a_threshold_v": a_threshold,
        "idd_rx_ma": idd_rx * 1e3,
        "idd_pd_ua": idd_pd * 1e6,
        "vtune_v": receive["vtune"],
        "lo_ghz": receive["lo"] / 1e9,
    }


def main():
    return measured_report("model", bench,
                           (BenchError, MeasureError, OSError, ValueError, ZeroDivisionError))


if __name__ == "__main__":
    sys.exit(main())
