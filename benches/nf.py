#!/usr/bin/env python3
# ==============================================================================
# nf.py   DSB noise figure bench, frozen-state noise and transient gain
# ==============================================================================
# The figure is an estimate. ngspice has no periodic noise analysis and its
# devices are silent in transient, so the noise comes from .noise with the
# pair frozen at each LO peak, and the gain from a short receive transient.
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from applmv_meas import nf as noise  # noqa: E402
from applmv_meas.measure import (MeasureError, dbm_to_peak_volts, lo_frequency,  # noqa: E402
                                 read_wrdata, report, tone)

CELLS = ["lmv_core", "inductor", "if_filter", "if_buffer", "bias", "rectifier", "comparator"]

# ------------------------------------------------------------------------------
# Stimulus and windows
# ------------------------------------------------------------------------------
F_IF          = 2e6
P_TONE_DBM    = -50.0
T_TONE        = 300e-9      # tone switched on, end of the tone-free part
LO_CYCLES     = 100
T_LO          = 250e-9      # start of the LO count in the deck
T_WINDOW      = 350e-9      # IF window start
SPAN          = 1e-6        # IF window length
STEP          = 5e-12
HOLD          = 0.25        # tank taps above and below vdd in a frozen state
HARMONICS     = (1, 3, 5)
IF_MIN        = 0.5e6
IF_MAX        = 10e6
RF_HALF_WIDTH = 0.5e6

# ------------------------------------------------------------------------------
# IF noise left out
# ------------------------------------------------------------------------------
# The transconductor, its input network and its bias move their low-frequency
# noise away from the IF when the pair switches, and their RF noise is in the
# RF part. The reference is shared by the Mcs mirror and the buffer bias, and
# its IF noise is common mode at the output of the running mixer; a frozen
# state shows it differentially only because the state is asymmetric.
IF_EXCLUDED = [
    "xdut.xlg", "xdut.xls", "xdut.xcblk",
    "xdut.xbias.xmir", "xdut.xbias.xmcas", "xdut.xbias.xpdio", "xdut.xbias.xpout",
    "xdut.xbias.xpoff", "xdut.xbias.xrep", "xdut.xbias.xcrep", "xdut.xbias.xfeed",
    "xdut.xbias.xdnrep", "xdut.xbias.xdnvg",
    "xdut.xbias.xref", "xdut.xbias.xcas", "xdut.xbias.xpin", "xdut.xbias.xcref",
    "xdut.xbias.xdnref",
]
CORE = "xdut.xcore"
TRANSCONDUCTOR_NETS = {"g", "s"}


class BenchError(Exception):
    pass


# ==============================================================================
# Netlist of the core
# ==============================================================================
def logical_lines(text):
    """Lines with continuations joined and inline comments dropped."""
    lines = []
    for line in text.splitlines():
        line = re.split(r"\s[$;]", line, maxsplit=1)[0].rstrip()
        stripped = line.strip()
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(line)
    return lines


def defined_cells(text):
    names = set()
    for line in logical_lines(text):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            names.add(fields[1].lower())
    return names


def instance_nets(fields):
    """Nets of an instance line, as the kit's subcircuits and primitives take them."""
    kind = fields[0][0].lower()
    if kind == "x":
        words = [index for index, field in enumerate(fields) if "=" not in field]
        return fields[1:words[-1]]
    if kind == "m":
        return fields[1:5]
    if kind in "rclvi":
        return fields[1:3]
    raise BenchError(f"lmv_core: unexpected instance {fields[0]}")


def core_block(text):
    lines = logical_lines(text)
    start = end = None
    for index, line in enumerate(lines):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1].lower() == "lmv_core":
            start = index
        elif start is not None and fields and fields[0].lower() == ".ends":
            end = index
            break
    if start is None or end is None:
        raise BenchError("no lmv_core subcircuit in the netlist")
    return lines, start, end


def core_instances(text):
    lines, start, end = core_block(text)
    instances = {}
    for line in lines[start + 1:end]:
        fields = line.split()
        if not fields or fields[0].startswith(("*", ".")):
            continue
        instances[fields[0].lower()] = [net.lower() for net in instance_nets(fields)]
    return instances


def probed_netlist(text):
    """The netlist with a 0 V probe in the drain of each pair device.

    A pair device is a MOS with its gate on one tank tap and a diffusion on
    the drain port of the other side. Each probe current is copied to a net
    by a unit CCVS, so .noise can take it as an output voltage.
    """
    lines, start, end = core_block(text)
    ports = [port.lower() for port in lines[start].split()[2:]]
    for port in ("d1", "d2", "t1", "t2", "vss"):
        if port not in ports:
            raise BenchError(f"lmv_core has no port {port}")

    pairs = {"t2": "d1", "t1": "d2"}
    found = {"d1": 0, "d2": 0}
    body = []
    for line in lines[start + 1:end]:
        fields = line.split()
        if fields and fields[0][0].lower() in "xm" and not fields[0].startswith("*"):
            nets = [net.lower() for net in instance_nets(fields)]
            if len(nets) == 4 and nets[1] in pairs and pairs[nets[1]] in (nets[0], nets[2]):
                drain = pairs[nets[1]]
                position = 1 + (0 if nets[0] == drain else 2)
                fields[position] = f"{drain}_probe"
                found[drain] += 1
                line = " ".join(fields)
        body.append(line)
    for drain, count in found.items():
        if count == 0:
            raise BenchError(f"lmv_core: no pair device drains into {drain}")

    probes = [
        "Vnf_probe1 d1 d1_probe 0",
        "Vnf_probe2 d2 d2_probe 0",
        "Hnf_probe1 nf_i1 vss Vnf_probe1 1",
        "Hnf_probe2 nf_i2 vss Vnf_probe2 1",
    ]
    return "\n".join(lines[:start + 1] + body + probes + lines[end:]) + "\n"


# ==============================================================================
# Decks
# ==============================================================================
def includes(header, netlist, text):
    lines = [f".include {header}", f".include {netlist}"]
    present = defined_cells(text)
    if "lmv_core" not in present:
        raise BenchError(f"{netlist}: no lmv_core")
    for cell in CELLS:
        if cell not in present:
            lines.append(f".include {ROOT / 'spice' / (cell + '.spice')}")
    lines.append(f".include {ROOT / 'spice' / 'applmv_front.spice'}")
    return "\n".join(lines)


SUPPLIES = """\
* ------------------------------------------------------------------------------
* supplies and reference
* ------------------------------------------------------------------------------
Vdd_src    vdd_in   0        {vdd}
Rdd        vdd_in   vdd      0.5
Vbench     vbench   0        {vdd}
Vtune_src  vtune_in 0        {vdd/2}
Rtune      vtune_in vtune    1k
* 10 uA with compliance up to vdd
Bref       vbench   ibias    i = 10u*tanh(max(v(vbench)-v(ibias),0)/0.05)

* ------------------------------------------------------------------------------
* enables from 100 ohm, ADC load
* ------------------------------------------------------------------------------
Ven        en_src   0        {vdd}
Ren        en_src   bias_en  100
Rdet       en_src   det_en   100
Cosc_ok    osc_ok   0        3f
Cif_p      if_p     0        1p
Cif_n      if_n     0        1p

Xdut vdd 0 rf_in if_p if_n vtune ibias bias_en det_en clk_det osc_ok t1 t2 applmv_front
"""

GAIN_DECK = """\
applmv noise figure: conversion gain over 1 us
* ==============================================================================
* nf_gain.sp   short receive run, -50 dBm at LO + 2 MHz
* ==============================================================================
* The run starts with the bias on, so the kick starts the oscillator at once.
* The LO still drifts by about 0.4 MHz over the first 200 ns at ss_cold. The
* run stops at {t_tone_ns:g} ns, sets the tone 2 MHz above the LO of the 100
* cycles before, and resumes.
* Trapezoidal integration with a 5 ps maximum step follows the receive
* bench, because gear shifts the LO once the tone is on.

{includes}

{supplies}
* ------------------------------------------------------------------------------
* RF source, 50 ohm, silent until the tone is set
* ------------------------------------------------------------------------------
Vrf        rf_src   0        dc 0 ac 1 sin(0 0 2.4e9 0)
Rrf        rf_src   rf_in    50

* ------------------------------------------------------------------------------
* detector clock, 32 MHz with 100 ps edges from 100 ohm
* ------------------------------------------------------------------------------
Vclk       clk_src  0        pulse(0 {{vdd}} 5n 100p 100p 15.525n 31.25n)
Rclk       clk_src  clk_det  100

* ------------------------------------------------------------------------------
* start-up kick
* ------------------------------------------------------------------------------
* Three sigma of the pair offset as a current step, and seeded noise sized
* from .noise, as in the receive bench
.param ksigma=0
Ioffset    t1       t2       pwl(0 0 20n 80u)
Inoise     t1       t2       dc 0 ac 0 trrandom(2 100p 0 {{ksigma}} 0)

.options method=trap reltol=1e-4

.control
set wr_singlescale
set wr_vecnames

* kick sized from .noise at the receive operating point
op
noise v(t1,t2) vrf lin 1 2.4e9 2.4e9
setplot const
let vn_tank = noise1.onoise_spectrum
alter @vrf[acmag] = 0
alter @inoise[acmag] = 1
ac lin 1 2.4e9 2.4e9
setplot const
let z_tank = mag(ac1.v(t1)-ac1.v(t2))
let kick = vn_tank/z_tank*sqrt(5e9)
alterparam ksigma = $&kick
reset

* tone-free part, then the tone
save v(t1) v(t2) v(rf_in) v(if_p) v(if_n)
stop when time > {t_tone:.6e}
tran {step:.6e} {t_stop:.6e} 0 {step:.6e}
let vtank = v(t1) - v(t2)
meas tran t_lo trig vtank val=0 rise=1 td={t_lo_start:.6e} targ vtank val=0 rise={rises} td={t_lo_start:.6e}
let f_rf = {cycles}/t_lo + {f_if:.6e}
print f_rf > nf_tone.txt
alter @vrf[sin] = [ 0 {a_emf:.6e} $&f_rf {t_tone:.6e} ]
delete all
resume
wrdata nf_gain.dat v(t1) v(t2) v(rf_in) v(if_p) v(if_n)
.endc

.end
"""

NOISE_DECK = """\
applmv noise figure: frozen switching states
* ==============================================================================
* nf_noise.sp   RF and IF .noise with the pair held at each LO peak
* ==============================================================================
* The tank taps are held at vdd + {hold:g} V and vdd - {hold:g} V (and swapped)
* through 1 uH, which is open at RF. The probe output of the on device is the
* RF noise output. The source resistor's noise is taken at 290 K.

{includes}

.param hold={hold:g}

{supplies}
* ------------------------------------------------------------------------------
* RF source, 50 ohm, and held detector clock
* ------------------------------------------------------------------------------
Vrf        rf_src   0        dc 0 ac 1
Rrf        rf_src   rf_in    50 dtemp={dtemp:.6f}
Vclk       clk_src  0        0
Rclk       clk_src  clk_det  100

* ------------------------------------------------------------------------------
* tank feeds
* ------------------------------------------------------------------------------
Lhold1     t1       hold1    1u
Lhold2     t2       hold2    1u
Vhold1     hold1    0        {{vdd + hold}}
Vhold2     hold2    0        {{vdd - hold}}

* KLU gives wrong .noise results, so the sparse solver is set here.
.options sparse

.control
{analyses}
.endc

.end
"""


def noise_analyses(f_lo):
    lines = []
    points = {}
    for state, sign, probe in (("a", 1, "nf_i2"), ("b", -1, "nf_i1")):
        lines += [f"alterparam hold = {sign * HOLD:g}", "reset", "op",
                  f"print i(v.{CORE}.vnf_probe1) i(v.{CORE}.vnf_probe2) > nf_op_{state}.txt"]
        for harmonic in HARMONICS:
            for side, offset in (("lower", -F_IF), ("upper", F_IF)):
                frequency = harmonic * f_lo + offset
                name = f"nf_rf_{state}_{harmonic}_{side}.txt"
                lines += [f"noise v({CORE}.{probe}) vrf lin 1 {frequency:.9e} {frequency:.9e} 1",
                          f"print all > {name}"]
                points[(state, harmonic, side)] = name
        points[(state, "op")] = f"nf_op_{state}.txt"
        name = f"nf_if_{state}.txt"
        lines += [f"noise v(if_p,if_n) vrf lin 1 {F_IF:.6e} {F_IF:.6e} 1", f"print all > {name}"]
        points[(state, "if")] = name
    return "\n".join(lines), points


# ==============================================================================
# Runs
# ==============================================================================
FAILURES = re.compile(r"^\s*error|aborted|timestep too small|singular matrix|no such vector",
                      re.IGNORECASE | re.MULTILINE)


def run_ngspice(directory, deck, name):
    path = directory / f"{name}.sp"
    path.write_text(deck)
    log = directory / f"{name}.log"
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=directory, stdout=output,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode}, see {log}")
    match = FAILURES.search(text)
    if match:
        raise BenchError(f"{name}: {match.group(0).strip()!r} in {log}")
    return text


def printed_value(path, name):
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    for line in path.read_text().splitlines():
        key, _, value = line.partition("=")
        if key.strip() == name:
            return float(value)
    raise BenchError(f"{path}: no {name} line")


def measure_gain(directory, f_rf, a_emf):
    time, (tank_p, tank_n, rf, if_p, if_n) = read_wrdata(
        directory / "nf_gain.dat", ["v(t1)", "v(t2)", "v(rf_in)", "v(if_p)", "v(if_n)"])

    tone_free = time <= T_TONE
    f_lo = lo_frequency(time[tone_free], (tank_p - tank_n)[tone_free], cycles=LO_CYCLES)
    if abs(f_rf - F_IF - f_lo) > 0.25 * F_IF:
        raise BenchError(f"tone at {f_rf:g} Hz is not 2 MHz above the LO at {f_lo:g} Hz")

    stop = T_WINDOW + SPAN
    f_if, a_if = tone(time, if_p - if_n, T_WINDOW, stop, IF_MIN, IF_MAX)
    if abs(f_if - F_IF) > 0.25 * F_IF:
        raise BenchError(f"IF found at {f_if:g} Hz, not near 2 MHz")
    _, a_rf = tone(time, rf, T_WINDOW, stop, f_rf - RF_HALF_WIDTH, f_rf + RF_HALF_WIDTH)
    return {"f_lo": f_lo, "f_if": f_if, "gain": a_if / a_rf, "pin_share": a_rf / a_emf}


# ==============================================================================
# Noise bookkeeping
# ==============================================================================
def in_dut(name):
    return ".xdut." in f".{name}."


def scoped(name):
    """Instance path of a noise contribution, for example xdut.xbias.xref."""
    return ".".join(name.split(".")[1:-1])


def rf_noise(listing):
    """Total and source density of a probe listing, bench elements left out."""
    _, _, devices = noise.read_noise(listing)
    if "rrf" not in devices:
        raise BenchError(f"{listing}: no contribution of the source resistor")
    kept = {name: value for name, value in devices.items() if name == "rrf" or in_dut(name)}
    return sum(kept.values()), devices["rrf"], kept


def if_noise(listing, transconductor):
    _, _, devices = noise.read_noise(listing)
    excluded = [f"{CORE}.{name}" for name in transconductor] + IF_EXCLUDED
    kept = {}
    for name, value in devices.items():
        if not in_dut(name):
            continue
        path = scoped(name) + "."
        if any(path.startswith(prefix + ".") for prefix in excluded):
            continue
        kept[name] = value
    if not any(scoped(name).startswith(CORE + ".") for name in kept):
        raise BenchError(f"{listing}: no contribution of the core is left")

    # The filter resistors are rppd, an OSDI model, and must make noise.
    if not sum(value for name, value in kept.items() if scoped(name).startswith("xdut.xfilter.")) > 0:
        raise BenchError(f"{listing}: the IF filter makes no noise")
    return sum(kept.values()), kept


def check_temperature(log, expected):
    # stderr notes can run into the number on the same line
    found = re.findall(r"Doing analysis at TEMP = ([-+]?[0-9]+\.?[0-9]*)", log)
    if not found:
        raise BenchError("nf_noise: no analysis temperature in the log")
    for value in found:
        if abs(float(value) - expected) > 1e-6:
            raise BenchError(f"nf_noise: analysis at {value} C, corner is at {expected:g} C")
    if "Using SPARSE" not in log or "Using KLU" in log:
        raise BenchError("nf_noise: .noise did not run on the sparse solver")


# ==============================================================================
# Main
# ==============================================================================
def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def breakdown(path, title, contributions, reference):
    rows = sorted(contributions.items(), key=lambda item: -item[1])
    lines = [title]
    for name, value in rows[:25]:
        lines.append(f"  {name:<50s} {math.sqrt(value):.3e}  {100 * value / reference:6.2f} %")
    with open(path, "a") as output:
        output.write("\n".join(lines) + "\n\n")


def bench():
    header = Path(environment("SIGNOFF_HEADER")).resolve()
    netlist = Path(environment("SIGNOFF_NETLIST")).resolve()
    directory = Path(environment("SIGNOFF_DIR")).resolve()
    temperature = float(environment("SIGNOFF_TEMP"))
    directory.mkdir(parents=True, exist_ok=True)
    for stale in directory.glob("nf_*"):
        stale.unlink()

    text = netlist.read_text()
    instances = core_instances(text)
    transconductor = sorted(name for name, nets in instances.items()
                            if TRANSCONDUCTOR_NETS & set(nets))
    if not transconductor:
        raise BenchError("lmv_core: no device on g or s")
    probed = directory / "lmv_core_probed.spice"
    probed.write_text(probed_netlist(text))

    # conversion gain
    a_emf = 2.0 * dbm_to_peak_volts(P_TONE_DBM)
    deck = GAIN_DECK.format(
        includes=includes(header, netlist, text), supplies=SUPPLIES,
        t_tone_ns=T_TONE * 1e9, t_tone=T_TONE, t_stop=T_WINDOW + SPAN, step=STEP,
        t_lo_start=T_LO, rises=LO_CYCLES + 1, cycles=LO_CYCLES, f_if=F_IF, a_emf=a_emf)
    run_ngspice(directory, deck, "nf_gain")
    f_rf = printed_value(directory / "nf_tone.txt", "f_rf")
    gain = measure_gain(directory, f_rf, a_emf)

    # frozen states
    analyses, points = noise_analyses(gain["f_lo"])
    deck = NOISE_DECK.format(
        includes=includes(header, probed, text), supplies=SUPPLIES, hold=HOLD,
        dtemp=noise.T0 - 273.15 - temperature, analyses=analyses)
    log = run_ngspice(directory, deck, "nf_noise")
    check_temperature(log, temperature)

    pin_density = noise.source_density() * gain["pin_share"] ** 2
    report = directory / "nf_breakdown.txt"
    report.write_text("")
    figures = {}
    for state, on, off in (("a", 2, 1), ("b", 1, 2)):
        listing = directory / points[(state, "op")]
        current_on = printed_value(listing, f"i(v.{CORE}.vnf_probe{on})")
        current_off = printed_value(listing, f"i(v.{CORE}.vnf_probe{off})")
        if not current_on > current_off:
            raise BenchError(f"state {state}: the probed device carries {current_on:g} A, "
                             f"the other {current_off:g} A")
        total = {}
        source = None
        for harmonic in HARMONICS:
            sides = []
            for side in ("lower", "upper"):
                listing = directory / points[(state, harmonic, side)]
                density, source_part, kept = rf_noise(listing)
                sides.append((density, source_part))
                if harmonic == 1:
                    breakdown(report, f"state {state}, RF probe at k = 1, {side}", kept, density)
            total[harmonic] = (sides[0][0], sides[1][0])
            if harmonic == 1:
                source = (sides[0][1], sides[1][1])
        if_density, kept = if_noise(directory / points[(state, "if")], transconductor)
        breakdown(report, f"state {state}, IF output, parts counted", kept, if_density)
        figures[state] = noise.dsb_noise_figure(total, source, if_density, gain["gain"],
                                                pin_density)

    worse, _ = noise.worst_state({state: figure["total"] for state, figure in figures.items()})
    chosen = figures[worse]
    return {
        "nf_dsb_db": noise.to_db(chosen["total"]),
        "nf_rf_db": noise.to_db(chosen["rf"]),
        "nf_if_db": noise.to_db(chosen["if"]),
        "nf_state_a_db": noise.to_db(figures["a"]["total"]),
        "nf_state_b_db": noise.to_db(figures["b"]["total"]),
        "gain_db": 20.0 * math.log10(gain["gain"]),
        "if_mhz": gain["f_if"] / 1e6,
        "lo_ghz": gain["f_lo"] / 1e9,
    }


def main():
    try:
        figures = bench()
    except (BenchError, MeasureError, OSError, ValueError, ZeroDivisionError) as error:
        print(f"nf: {error}", file=sys.stderr)
        return 1
    return report("nf", figures)


if __name__ == "__main__":
    sys.exit(main())
