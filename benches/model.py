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
from applmv_meas.bench import (F_IF, FEEDS, KICK_SAMPLE, P_TONE_DBM, SUPPLIES, BenchError,  # noqa: E402
                               core_block, environment, includes, instance_nets, printed_value,
                               read_sweep, receive_run, run_folder, run_ngspice)
from applmv_meas.measure import (MeasureError, dbm_to_peak_volts, mean_over,  # noqa: E402
                                 read_wrdata, report)

CORE           = "xdut.xcore"

# ------------------------------------------------------------------------------
# Start-up run
# ------------------------------------------------------------------------------
T_RELEASE      = 20e-9        # bias_en and pre rise
T_BIAS         = 250e-9       # eight clock cycles of BIAS
T_STOP         = 420e-9
STEP           = 20e-12
FINAL_SPAN     = 50e-9        # final LO amplitude and receive current

# ------------------------------------------------------------------------------
# Detector threshold run
# ------------------------------------------------------------------------------
RAMP_RATE      = 0.25e6       # LO amplitude rise, V/s
T_RAMP         = 20e-9
T_THRESHOLD    = 1.2e-6
THRESHOLD_STEP = 25e-12

# ------------------------------------------------------------------------------
# IF sweep
# ------------------------------------------------------------------------------
IF_START       = 10e3
IF_STOP        = 300e6

# ------------------------------------------------------------------------------
# Model run
# ------------------------------------------------------------------------------
AGREEMENT      = 0.1          # closed form against the model run, dB


# ==============================================================================
# Decks
# ==============================================================================
AC_DECK        = """\
applmv model: transconductance and IF load
* ==============================================================================
* model_ac.sp   frozen-state Gm at the LO, IF load, filter and buffer
* ==============================================================================
* The model takes the pair as an ideal current switch. Its Gm is the RF
* current out of Mcs per volt at the pin, with the pair frozen at each LO
* peak: the gates held at vgp plus and minus the gate's LO amplitude,
* {amplitude:.4f} V, and the tank taps at vdd, through 1 uH feeds that are
* open at RF. Its IF load is the impedance at the drains with the pair held
* off, and the filter and buffer gain is taken in the receive state. A
* differential current between the drains is drawn through the global node
* ifdrive by the front end's copy.

.global ifdrive
{includes}

.param vtune_set={vtune:.6f}

{supplies}
* ------------------------------------------------------------------------------
* RF source and IF drive
* ------------------------------------------------------------------------------
Vrf        rf_src   0        dc 0 ac 0
Rrf        rf_src   rf_in    50
Vifdrive   ifdrive  0        dc 0 ac 1

{feeds}
.control
set wr_singlescale
set wr_vecnames

* ------------------------------------------------------------------------------
* receive state: filter and buffer
* ------------------------------------------------------------------------------
op
set result = $curplot
setplot const
let if_cm = ({{$result}}.v(if_p) + {{$result}}.v(if_n))/2
let i_stage = abs({{$result}}.i(v.{core}.vmodel_probe))
let vgp = {{$result}}.v(xdut.vgp)
print if_cm i_stage > model_op.txt
ac dec 20 {if_start:.6e} {if_stop:.6e}
let drains = mag(v(xdut.d1) - v(xdut.d2))
let output = mag(v(if_p) - v(if_n))
wrdata model_if.dat drains output

* ------------------------------------------------------------------------------
* frozen states: RF current out of Mcs
* ------------------------------------------------------------------------------
setplot const
alter @vifdrive[acmag] = 0
alter @vrf[acmag] = 1
alter rtap1 = 1e-3
alter rtap2 = 1e-3
alter rgate1 = 1e-3
alter rgate2 = 1e-3
let gm_state = vector(2)
let run = 0
foreach sign 1 -1
  let first = vgp + {amplitude:.6f}*$sign
  let second = vgp - {amplitude:.6f}*$sign
  alter @vgate1[dc] = first
  alter @vgate2[dc] = second
  op
  ac lin 1 {f_lo:.9e} {f_lo:.9e}
  let gm = mag(i(v.{core}.vmodel_probe))/mag(v(rf_in))
  set result = $curplot
  setplot const
  let gm_state[run] = {{$result}}.gm
  let run = run + 1
end
let gm_a = gm_state[0]
let gm_b = gm_state[1]
print gm_a gm_b > model_gm.txt

* ------------------------------------------------------------------------------
* pair held off: IF load
* ------------------------------------------------------------------------------
alter @vrf[acmag] = 0
alter @vifdrive[acmag] = 1
alter @vgate1[dc] = 0
alter @vgate2[dc] = 0
op
ac dec 20 {if_start:.6e} {if_stop:.6e}
let load = mag(v(xdut.d1) - v(xdut.d2))
wrdata model_load.dat load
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

Xdut vdd 0 rf_in if_p if_n vtune ibias bias_en det_en pre clk_det osc_ok t1 t2 p1 p2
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

.options method=trap reltol=1e-3

.control
tran {step:.4e} {t_stop:.4e} 0 {step:.4e}
let detector = v(vrect) - v(vref)
meas tran t_decide when detector=0 rise=1
let a_threshold = {rate:.6e}*(t_decide - {t_ramp:.6e})
print a_threshold > model_threshold.txt
.endc

.end
"""


def driven_front():
    """The front end with a differential current between its drains, set by v(ifdrive)."""
    text = (ROOT / "spice/applmv_front.spice").read_text()
    end = ".ends applmv_front"
    if text.count(end) != 1:
        raise BenchError("applmv_front.spice: no single .ends applmv_front")
    return text.replace(end, "Gmodel_if d2 d1 ifdrive 0 1\n" + end)


# ==============================================================================
# Runs
# ==============================================================================
def transconductor_probed(text):
    """The netlist with a 0 V probe in the drain of Mcs, the device whose gate is port g."""
    lines, start, end = core_block(text)
    body = []
    found = 0
    for line in lines[start + 1:end]:
        fields = line.split()
        if fields and fields[0][0].lower() in "xm":
            nets = [net.lower() for net in instance_nets(fields)]
            if len(nets) == 4 and nets[1] == "g" and "s" in (nets[0], nets[2]):
                drain = 0 if nets[2] == "s" else 2
                probe_net = fields[1 + drain]
                fields[1 + drain] = "model_probe"
                line = " ".join(fields)
                found += 1
        body.append(line)
    if found != 1:
        raise BenchError(f"lmv_core: {found} devices with their gate on g and a source on s")
    body.append(f"Vmodel_probe {probe_net} model_probe 0")
    return "\n".join(lines[:start + 1] + body + lines[end:]) + "\n"


def if_response(directory):
    frequency, drains, output = read_sweep(directory / "model_if.dat", ["drains", "output"])
    load_frequency, load = read_sweep(directory / "model_load.dat", ["load"])
    if load_frequency != frequency:
        raise BenchError("IF load and receive sweeps differ in frequency")
    response = [z * out / d for z, out, d in zip(load, output, drains)]
    _, f_pole = model.if_pole(frequency, response)
    return {"rl": load[0] / 2.0, "a_buffer": output[0] / drains[0], "f_pole": f_pole}


def model_run(directory, parameters):
    vvp = model.compile_testbench(directory)
    return model.run_testbench(vvp, parameters, F_IF, dbm_to_peak_volts(P_TONE_DBM),
                               directory / "model_tb.log")


def bench():
    header, netlist, directory, _ = run_folder("model")
    text = netlist.read_text()

    # transistor gain over 1 us
    receive = receive_run(directory, header, netlist, text, "model", "applmv model")
    transistor_gain_db = 20.0 * math.log10(receive["gain"])

    # Gm, IF load and pole
    probed = directory / "model_core_probed.spice"
    probed.write_text(transconductor_probed(text))
    front = directory / "model_front.spice"
    front.write_text(driven_front())
    deck = AC_DECK.format(
        includes=includes(header, probed, text, front), supplies=SUPPLIES, feeds=FEEDS,
        vtune=receive["vtune"], amplitude=receive["gate_amplitude"] / 2.0, f_lo=receive["lo"],
        core=CORE, if_start=IF_START, if_stop=IF_STOP)
    run_ngspice(directory, deck, "model_ac")
    listing = directory / "model_gm.txt"
    gm = 0.5 * (printed_value(listing, "gm_a") + printed_value(listing, "gm_b"))
    if_cm = printed_value(directory / "model_op.txt", "if_cm")
    i_stage = printed_value(directory / "model_op.txt", "i_stage")
    load = if_response(directory)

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
    values = {"gm_s": gm, "rl_ohm": load["rl"], "a_buffer": load["a_buffer"],
              "f_pole_hz": load["f_pole"], "if_cm_v": if_cm, "i_stage_a": i_stage, "a_lo_v": a_lo,
              "t_delay_s": delay, "tau_start_s": tau, "a_threshold_v": a_threshold,
              "idd_rx_a": idd_rx, "idd_pd_a": idd_pd}
    parameters = directory / "model.params"
    model.write_parameters(parameters, values, f"benches/model.py at {environment('SIGNOFF_CORNER')}")
    run = model_run(directory, parameters)
    closed = model.conversion_gain_db(gm, load["rl"], load["a_buffer"], load["f_pole"], F_IF)
    if abs(run["gain_db"] - closed) > AGREEMENT:
        raise BenchError(f"model run reads {run['gain_db']:.3f} dB, its equations "
                         f"{closed:.3f} dB")

    return {
        "gain_error_db": abs(run["gain_db"] - transistor_gain_db),
        "model_gain_db": run["gain_db"],
        "transistor_gain_db": transistor_gain_db,
        "model_t_ready_us": run["t_ready_us"],
        "gm_ms": gm * 1e3,
        "rl_ohm": load["rl"],
        "a_buffer": load["a_buffer"],
        "f_pole_mhz": load["f_pole"] / 1e6,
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
    try:
        figures = bench()
    except (BenchError, MeasureError, OSError, ValueError, ZeroDivisionError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return report("model", figures)


if __name__ == "__main__":
    sys.exit(main())
