# ==============================================================================
# bench.py   shared pieces of the command benches
# ==============================================================================
import os
import random
import re
import subprocess
from pathlib import Path

from .measure import (MeasureError, dbm_to_peak_volts, lo_frequency, mean_over, read_wrdata,
                      trapezoidal_lo)
from .model import if_window, phasor, receive_gain
from .nf import fundamental_amplitude

ROOT = Path(__file__).resolve().parents[1]

CELLS = ["lmv_core", "inductor", "if_filter", "if_buffer", "bias", "rectifier", "comparator"]
PAIR_GATES = {"p1": "d1", "p2": "d2"}

# ------------------------------------------------------------------------------
# Receive transient
# ------------------------------------------------------------------------------
F_IF          = 2e6
# The running LO sits 1.2 % to 1.6 % above the small-signal tank resonance,
# so the search puts the resonance 1.2 % below the band centre, 2.442 GHz.
F_BAND        = 2.413e9
P_TONE_DBM    = -50.0
T_TONE        = 150e-9      # tone switched on, end of the tone-free part
LO_CYCLES     = 100
# The gain is fitted over one IF cycle from the time the stage has settled,
# and the run ends where a window at the lowest IF still fits. The LO is
# counted just before the tone at 150 ns, because at ss_cold it still rises
# by about 0.2 MHz between 60 ns and 120 ns. Against a window of two IF
# cycles from 400 ns (signoff sim nf, 20 ps step), nf_dsb_db read 6.123 dB
# against 6.120 dB at tt and 6.606 dB against 6.603 dB at ss_cold, and the
# gain 21.885 dB against 21.893 dB and 20.383 dB against 20.387 dB. The gate's
# LO amplitude is read before the tone.
T_WINDOW      = 200e-9      # the stage has settled, IF window start
IF_CYCLES     = 1           # IF cycles in the window
IF_LOW        = 0.9         # lowest IF the run holds a window for, of F_IF
STEP          = 20e-12
KICK_SAMPLE   = 100e-12     # noise kick sample time
KICK_SPAN     = 20e-9       # noise kick length, the LO is full by then
KICK_SEED     = 1


class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def run_folder(prefix):
    """Header, netlist, run folder and temperature of a command bench's run.

    Files that an earlier run left under the prefix are removed first.
    """
    header = Path(environment("SIGNOFF_HEADER")).resolve()
    netlist = Path(environment("SIGNOFF_NETLIST")).resolve()
    directory = Path(environment("SIGNOFF_DIR")).resolve()
    temperature = float(environment("SIGNOFF_TEMP"))
    directory.mkdir(parents=True, exist_ok=True)
    for stale in directory.glob(f"{prefix}_*"):
        stale.unlink()
    return header, netlist, directory, temperature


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


def instance_model(fields):
    kind = fields[0][0].lower()
    if kind == "x":
        words = [index for index, field in enumerate(fields) if "=" not in field]
        return fields[words[-1]].lower()
    if kind == "m" and len(fields) > 5:
        return fields[5].lower()
    if kind in "rc" and len(fields) > 3 and "=" not in fields[3]:
        return fields[3].lower()
    return kind


def core_instances(text):
    """Nets and model of each instance in lmv_core."""
    lines, start, end = core_block(text)
    instances = {}
    for line in lines[start + 1:end]:
        fields = line.split()
        if not fields or fields[0].startswith(("*", ".")):
            continue
        nets = [net.lower() for net in instance_nets(fields)]
        instances[fields[0].lower()] = (nets, instance_model(fields))
    return instances


def probed_netlist(text):
    """The netlist with a 0 V probe in the drain of each pair device.

    A pair device is a MOS with its gate on one pair gate port (p1, p2) and
    a diffusion on the drain port of its side (d1, d2). Each probe current
    is copied to a net by a unit CCVS, so .noise can take it as an output
    voltage.
    """
    lines, start, end = core_block(text)
    ports = [port.lower() for port in lines[start].split()[2:]]
    for port in ("d1", "d2", "p1", "p2", "vss"):
        if port not in ports:
            raise BenchError(f"lmv_core has no port {port}")

    found = {"d1": 0, "d2": 0}
    body = []
    for line in lines[start + 1:end]:
        fields = line.split()
        if fields and fields[0][0].lower() in "xm" and not fields[0].startswith("*"):
            nets = [net.lower() for net in instance_nets(fields)]
            if len(nets) == 4 and nets[1] in PAIR_GATES and PAIR_GATES[nets[1]] in (nets[0], nets[2]):
                drain = PAIR_GATES[nets[1]]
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


def gate_network(instances):
    """Instances on a pair gate, and the resistors among them."""
    network = sorted(name for name, (nets, _) in instances.items() if set(nets) & set(PAIR_GATES))
    resistors = [name for name in network if instances[name][1] == "rppd"]
    if not resistors:
        raise BenchError("lmv_core: no rppd on the pair gates")
    return network, resistors




# ==============================================================================
# Deck pieces
# ==============================================================================
def includes(header, netlist, text, front=None):
    """Include lines of a deck: kit, run netlist, missing cells and the front end.

    front names a bench's own copy of applmv_front.spice in place of the project's.
    """
    lines = [f".include {header}", f".include {netlist}"]
    present = defined_cells(text)
    if "lmv_core" not in present:
        raise BenchError(f"{netlist}: no lmv_core")
    for cell in CELLS:
        if cell not in present:
            lines.append(f".include {ROOT / 'spice' / (cell + '.spice')}")
    lines.append(f".include {front or ROOT / 'spice' / 'applmv_front.spice'}")
    return "\n".join(lines)


SUPPLIES = """\
* ------------------------------------------------------------------------------
* supplies and reference
* ------------------------------------------------------------------------------
Vdd_src    vdd_in   0        {vdd}
Rdd        vdd_in   vdd      0.5
Vbench     vbench   0        {vdd}
Vtune_src  vtune_in 0        {vtune_set}
Rtune      vtune_in vtune    1k
* 10 uA with compliance up to vdd
Bref       vbench   ibias    i = 10u*tanh(max(v(vbench)-v(ibias),0)/0.05)

* ------------------------------------------------------------------------------
* receive controls from 100 ohm, ADC load
* ------------------------------------------------------------------------------
* The precharge is closed in the bias step alone, and the detector clock is
* stopped while receiving.
Ven        en_src   0        {vdd}
Ren        en_src   bias_en  100
Rdet       en_src   det_en   100
Vlow       low_src  0        0
Rpre       low_src  pre      100
Rclk       low_src  clk_det  100
Cosc_ok    osc_ok   0        3f
Cif_p      if_p     0        1p
Cif_n      if_n     0        1p

Xdut vdd 0 rf_in if_p if_n vtune ibias bias_en det_en pre clk_det osc_ok t1 t2 p1 p2 cs
+ applmv_front
"""
# RF source at AC ground and a 1 A AC current between the tank taps
TANK_PROBE = """\
* ------------------------------------------------------------------------------
* RF source and tank impedance probe
* ------------------------------------------------------------------------------
Vrf        rf_src   0        dc 0 ac 0
Rrf        rf_src   rf_in    50
Itank      t1       t2       dc 0 ac 1
"""

# Regula falsi with the Illinois step on the small-signal resonance less the
# band centre, from both ends of the control range, at most 8 operating
# points. Each point is an op and an AC run with 1 A between the tank taps.
SEARCH = """\
op
set result = $curplot
setplot const
let target = {target:.6e}
let vtune_low = 0.1
let vtune_high = {{$result}}.v(vbench) - 0.1
let miss_low = 0
let miss_high = 0
let side = 0
let steps = 0
let found = 0
let best_vtune = vtune_low
let best_miss = 1e12
while steps < 8 & found = 0
  if steps = 0
    let vtune_try = vtune_low
  else
    if steps = 1
      let vtune_try = vtune_high
    else
      let vtune_try = vtune_low - miss_low*(vtune_high - vtune_low)/(miss_high - miss_low)
    end
  end
  alter @vtune_src[dc] = vtune_try
  op
  ac lin 361 1.6e9 3.4e9
  let tank_z = mag(v(t1) - v(t2))
  let tank_slope = deriv(tank_z)
  meas ac f_search when tank_slope=0 fall=1
  set result = $curplot
  setplot const
  let miss = {{$result}}.f_search - target
  destroy $result
  if abs(miss) < abs(best_miss)
    let best_vtune = vtune_try
    let best_miss = miss
  end
  if steps = 0
    let miss_low = miss
    if miss >= 0
      let found = 1
    end
  end
  if steps = 1
    let miss_high = miss
    if miss <= 0
      let found = 1
    end
  end
  if steps > 1
    if abs(miss) < 0.2e6
      let found = 1
    end
    if miss < 0
      let vtune_low = vtune_try
      let miss_low = miss
      if side < 0
        let miss_high = miss_high/2
      end
      let side = -1
    else
      let vtune_high = vtune_try
      let miss_high = miss
      if side > 0
        let miss_low = miss_low/2
      end
      let side = 1
    end
  end
  let steps = steps + 1
end
let vtune_v = best_vtune
let f_tank = best_miss + target
print vtune_v > {prefix}_vtune.txt
print f_tank > {prefix}_tank.txt
"""


FEEDS = """\
* ------------------------------------------------------------------------------
* frozen-state feeds
* ------------------------------------------------------------------------------
* The series resistors open the feeds (1 Tohm) for the receive state and
* close them (1 mohm) for the frozen and held-off states. The gate feeds
* have no choke, so a frozen state holds the pair gates at RF as an LO
* driver would.
Vtap1      vdd      tap1     0
Rtap1      tap1     tapl1    1e12
Ltap1      tapl1    t1       1u
Vtap2      vdd      tap2     0
Rtap2      tap2     tapl2    1e12
Ltap2      tapl2    t2       1u
Vgate1     gate1    0        {vdd}
Rgate1     gate1    p1       1e12
Vgate2     gate2    0        {vdd}
Rgate2     gate2    p2       1e12
"""

KICK = """\
* ------------------------------------------------------------------------------
* kick sized from .noise at the receive operating point
* ------------------------------------------------------------------------------
* The tank's noise current density over the bandwidth of the kick's samples
alter @vtune_src[dc] = best_vtune
alter @itank[acmag] = 0
alter @vrf[acmag] = 1
op
noise v(t1,t2) vrf lin 1 {f_band:.6e} {f_band:.6e}
set result = $curplot
setplot const
let vn_tank = {{$result}}.onoise_spectrum
alter @vrf[acmag] = 0
alter @itank[acmag] = 1
ac lin 1 {f_band:.6e} {f_band:.6e}
set result = $curplot
setplot const
let z_tank = mag({{$result}}.v(t1) - {{$result}}.v(t2))
let ksigma = vn_tank/z_tank*sqrt({kick_bandwidth:.6e})
print ksigma > {prefix}_kick.txt
"""


def kick(prefix, f_band, kick_bandwidth):
    """Control lines that size the start-up kick from .noise, writing PREFIX_kick.txt."""
    return KICK.format(prefix=prefix, f_band=f_band, kick_bandwidth=kick_bandwidth)


SEARCH_DECK = """\
{title}: vtune search and kick size
* ==============================================================================
* {prefix}_search.sp   vtune for the tank resonance, tank noise
* ==============================================================================

{includes}

.param vtune_set={{vdd/2}}

{supplies}
""" + TANK_PROBE + """
* KLU refuses .noise, so the sparse solver is set here.
.options sparse

.control
* ------------------------------------------------------------------------------
* vtune search
* ------------------------------------------------------------------------------
{search}
{kick}.endc

.end
"""

# tone at LO + F_IF, set at the receive run's stop point
TONE_SET = """\
* The tone goes to the source as a vector, because a $& substitution keeps
* six digits, and the frequency printed is read back from the source.
let tone = vector(4)
let tone[1] = {a_emf:.6e}
let tone[2] = {cycles}/t_lo + {f_if:.6e}
let tone[3] = {t_tone:.6e}
alter @vrf[sin] = tone
let applied = @vrf[sin]
let f_rf = applied[2]
print f_rf > {tone_file}
delete all
resume
"""


def tone_set(a_emf, tone_file):
    return TONE_SET.format(a_emf=a_emf, cycles=LO_CYCLES, f_if=F_IF, t_tone=T_TONE, tone_file=tone_file)


GAIN_DECK = """\
{title}: conversion gain over one IF cycle
* ==============================================================================
* {prefix}_gain.sp   short receive run, -50 dBm at LO + 2 MHz
* ==============================================================================
* The run starts with the bias on, so the kick starts the oscillator at once.
* It stops at {t_tone_ns:g} ns, sets the tone 2 MHz above the LO of the 100
* cycles before, and resumes. With trtol = 1000 the {step_ps:g} ps maximum step
* sets the step while the LO runs, so the numerical shift of the LO is the
* same before and after the tone and the IF lands near 2 MHz. The step,
* KLU and reltol = 1e-3 keep the run within its time. Against 8 ps, KLU
* and reltol = 1e-4 they moved the gain by less than 0.05 dB at tt, and
* 20 ps against 10 ps moved the noise figure by 0.013 dB.

{includes}

.param vtune_set={vtune:.6f} ksigma={ksigma:.6e}

{supplies}
* ------------------------------------------------------------------------------
* RF source, 50 ohm, silent until the tone is set
* ------------------------------------------------------------------------------
Vrf        rf_src   0        dc 0 sin(0 0 2.4e9 0)
Rrf        rf_src   rf_in    50

* ------------------------------------------------------------------------------
* start-up kick
* ------------------------------------------------------------------------------
* Three sigma of the pair offset as a current step, and seeded noise sized
* from .noise over the first {kick_ns:g} ns. The noise is a PWL of unit
* samples scaled by ksigma, because trrandom cut the step at each of its
* samples after the resume at the tone.
{kick_sources}

* ------------------------------------------------------------------------------
* tone-free part, then the tone
* ------------------------------------------------------------------------------
save v(t1) v(t2) v(p1) v(p2) v(xdut.d1) v(xdut.d2) v(rf_in) v(if_p) v(if_n)
stop when time > {t_tone:.6e}
tran {step:.6e} {t_stop:.6e} 0 {step:.6e}
let vtank = v(t1) - v(t2)
meas tran t_lo trig vtank val=0 rise=1 td={t_lo_start:.6e} targ vtank val=0 rise={rises} td={t_lo_start:.6e}
{tone_set}wrdata {prefix}_gain.dat v(t1) v(t2) v(p1) v(p2) v(xdut.d1) v(xdut.d2) v(rf_in) v(if_p) v(if_n)
.endc

.end
"""


# Shared by every deck that starts the LO from the receive operating point.
KICK_SOURCES = """\
Ioffset    t1       t2       pwl(0 0 20n 80u)
Vkick      kick     0        pwl({samples})
Gkick      t1       t2       kick     0        {{ksigma}}

.options method=trap reltol=1e-3 trtol=1000 klu

.control
set wr_singlescale
set wr_vecnames"""


def kick_sources(seed):
    """Kick sources, options and control preamble with seeded samples."""
    return KICK_SOURCES.format(samples=kick_samples(seed))


def kick_samples(seed):
    """PWL of seeded unit Gaussian samples, zero at both ends."""
    draw = random.Random(seed)
    count = int(round(KICK_SPAN / KICK_SAMPLE))
    points = ["0 0"]
    for index in range(1, count):
        points.append(f"{index * KICK_SAMPLE:.4e} {draw.gauss(0.0, 1.0):.6f}")
    points.append(f"{KICK_SPAN:.4e} 0")
    return "\n+ ".join(" ".join(points[index:index + 6]) for index in range(0, len(points), 6))


def search(target, prefix):
    """Control lines of the vtune search, writing PREFIX_vtune.txt and PREFIX_tank.txt."""
    return SEARCH.format(target=target, prefix=prefix)


# ==============================================================================
# Runs
# ==============================================================================
FAILURES = re.compile(r"^\s*error|aborted|timestep too small|singular matrix|no such vector",
                      re.IGNORECASE)
SINGULAR = re.compile(r"warning: singular matrix:\s+check nodes? \S+( and \S+)?$", re.IGNORECASE)
SOURCE_FAILED = "Warning: Source stepping failed"


def failure(text):
    """The first line of a log that voids the run, or None.

    KLU and the sparse solver warn of a singular matrix when a first
    factorisation of an operating point fails, on an internal node of an OSDI
    device or on the rppd chain of the extracted gate resistors. The warning
    is harmless where a stepping method that follows it completes before any
    error or failed source stepping.
    """
    lines = [line.strip() for line in text.splitlines()]
    for index, line in enumerate(lines):
        if not FAILURES.search(line):
            continue
        if SINGULAR.search(line) and recovered(lines[index + 1:]):
            continue
        return line
    return None


def recovered(lines):
    for line in lines:
        if line.startswith("Error") or line == SOURCE_FAILED:
            return False
        if line.startswith("Note:") and line.endswith("stepping completed"):
            return True
    return False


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
    line = failure(text)
    if line is not None:
        raise BenchError(f"{name}: {line!r} in {log}")
    return text


def check_log(log, name, temperature, sparse):
    """Every analysis of a run at the corner's temperature, and .noise on the sparse solver."""
    # stderr notes can run into the number on the same line
    found = re.findall(r"Doing analysis at TEMP = ([-+]?[0-9]+\.?[0-9]*)", log)
    if not found:
        raise BenchError(f"{name}: no analysis temperature in the log")
    for value in found:
        if abs(float(value) - temperature) > 1e-6:
            raise BenchError(f"{name}: analysis at {value} C, corner is at {temperature:g} C")
    if sparse and ("Using SPARSE" not in log or "Using KLU" in log):
        raise BenchError(f"{name}: .noise did not run on the sparse solver")


def read_sweep(path, names, min_rows=3):
    """Frequency and the named columns of a wrdata file written with wr_singlescale
    and wr_vecnames, whose header must be exactly frequency and the names."""
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or [name.lower() for name in lines[0]] != ["frequency"] + names:
        raise BenchError(f"{path}: header is not frequency {' '.join(names)}")
    rows = []
    for fields in lines[1:]:
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise BenchError(f"{path}: unparsed line {' '.join(fields)!r}") from None
        if len(rows[-1]) != len(names) + 1:
            raise BenchError(f"{path}: {len(rows[-1])} columns, {len(names) + 1} expected")
    if len(rows) < min_rows:
        raise BenchError(f"{path}: fewer than {min_rows} rows")
    return [list(column) for column in zip(*rows)]


def printed_value(path, name):
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    for line in path.read_text().splitlines():
        key, _, value = line.partition("=")
        if key.strip() == name:
            return float(value)
    raise BenchError(f"{path}: no {name} line")


def measure_gain(directory, prefix, f_rf, a_emf):
    names = ["v(t1)", "v(t2)", "v(p1)", "v(p2)", "v(xdut.d1)", "v(xdut.d2)", "v(rf_in)",
             "v(if_p)", "v(if_n)"]
    time, (tank_p, tank_n, gate_p, gate_n, drain_p, drain_n, rf, if_p, if_n) = read_wrdata(
        directory / f"{prefix}_gain.dat", names)
    tank = tank_p - tank_n

    # LO and the gate's LO amplitude, over the last cycles before the tone
    tone_free = time <= T_TONE
    f_lo = lo_frequency(time[tone_free], tank[tone_free], cycles=LO_CYCLES)
    if abs(f_rf - F_IF - f_lo) > 0.25 * F_IF:
        raise BenchError(f"tone at {f_rf:g} Hz is not 2 MHz above the LO at {f_lo:g} Hz")
    lo_stop = time[tone_free][-1]
    lo_start = lo_stop - LO_CYCLES / f_lo
    gate_amplitude = fundamental_amplitude(time, gate_p - gate_n, f_lo, lo_start, lo_stop)

    # IF from the LO counted in the window
    # The LO swings by some 30 kHz at twice the IF once the tone is on, so it
    # is counted over the window's own whole IF cycles. Counted over the last
    # 1000 LO cycles of 500 ns windows from 150 ns to 600 ns, in the record
    # of the 1.11 us run at tt, the IF moved by up to 4 kHz and the gain by
    # up to 0.03 dB.
    f_if = f_rf - f_lo
    for _ in range(2):
        stop = if_window(f_if, T_WINDOW, IF_CYCLES)
        if stop > time[-1]:
            raise MeasureError(f"receive record ends at {time[-1]:g} s, before the IF window "
                               f"ends at {stop:g} s")
        counted = (time >= T_WINDOW) & (time <= stop)
        f_window = lo_frequency(time[counted], tank[counted],
                                cycles=int((stop - T_WINDOW) * f_lo) - 2)
        f_if = f_rf - f_window
        if not IF_LOW * F_IF <= f_if <= (2.0 - IF_LOW) * F_IF:
            raise BenchError(f"tone at {f_rf:g} Hz lies {f_if:g} Hz from the LO in the window, "
                             f"not near {F_IF:g} Hz")

    # output and drains against the pin, over whole IF cycles
    stop = if_window(f_if, T_WINDOW, IF_CYCLES)
    gain = receive_gain(time, if_p - if_n, rf, f_if, f_rf, f_window, T_WINDOW, IF_CYCLES)
    drain_gain = receive_gain(time, drain_p - drain_n, rf, f_if, f_rf, f_window, T_WINDOW,
                              IF_CYCLES)
    a_rf = abs(phasor(time, rf, f_rf, T_WINDOW, stop, f_window))

    # The stage current times RL is the mean drop across both loads, because
    # Ccpl carries no mean current.
    current_load = mean_over(time, (tank_p - drain_p) + (tank_n - drain_n), T_WINDOW, stop)
    return {"f_lo": f_lo, "lo": trapezoidal_lo(time, f_lo, lo_start, lo_stop), "f_if": f_if,
            "gain": gain, "pin_share": a_rf / a_emf, "after": gain / drain_gain,
            "gate_amplitude": gate_amplitude, "current_load": current_load}


def receive_run(directory, header, netlist, text, prefix, title):
    """vtune search, kick size and the receive transient with its gain."""
    deck = SEARCH_DECK.format(title=title, prefix=prefix, includes=includes(header, netlist, text),
                              supplies=SUPPLIES, search=search(F_BAND, prefix),
                              kick=kick(prefix, F_BAND, 0.5 / KICK_SAMPLE))
    run_ngspice(directory, deck, f"{prefix}_search")
    vtune = printed_value(directory / f"{prefix}_vtune.txt", "vtune_v")
    f_tank = printed_value(directory / f"{prefix}_tank.txt", "f_tank")
    ksigma = printed_value(directory / f"{prefix}_kick.txt", "ksigma")

    a_emf = 2.0 * dbm_to_peak_volts(P_TONE_DBM)
    t_lo_start = T_TONE - 1.15 * LO_CYCLES / F_BAND
    deck = GAIN_DECK.format(
        title=title, prefix=prefix, includes=includes(header, netlist, text), supplies=SUPPLIES,
        vtune=vtune, ksigma=ksigma, kick_ns=KICK_SPAN * 1e9, kick_sources=kick_sources(KICK_SEED),
        t_tone_ns=T_TONE * 1e9, t_tone=T_TONE,
        t_stop=T_WINDOW + IF_CYCLES / (IF_LOW * F_IF), step=STEP,
        step_ps=STEP * 1e12, t_lo_start=t_lo_start, rises=LO_CYCLES + 1,
        tone_set=tone_set(a_emf, f"{prefix}_tone.txt"))
    run_ngspice(directory, deck, f"{prefix}_gain")
    f_rf = printed_value(directory / f"{prefix}_tone.txt", "f_rf")
    gain = measure_gain(directory, prefix, f_rf, a_emf)
    gain.update(vtune=vtune, f_tank=f_tank, ksigma=ksigma)
    return gain
