# ==============================================================================
# model.py   model parameters from block simulations
# ==============================================================================
import cmath
import math
import os
import subprocess
from pathlib import Path

import numpy as np

from .measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
KIT_MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
TESTBENCH = [ROOT / "rtl/applmv_seq.sv", ROOT / "model/applmv_model.sv", ROOT / "benches/model_tb.sv"]

# Names of the model's parameter file, in the order written
PARAMETERS = ("gm_s", "rl_ohm", "a_buffer", "f_pole_hz", "if_cm_v", "i_stage_a", "a_lo_v",
              "t_delay_s", "tau_start_s", "a_threshold_v", "idd_rx_a", "idd_pd_a")


def _finite(value, name):
    value = float(value)
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    return value


def _positive(value, name):
    value = _finite(value, name)
    if value <= 0.0:
        raise MeasureError(f"{name} is not positive: {value:g}")
    return value


def envelope(time, signal):
    """Peak of |signal| in each half cycle, at the time of the peak.

    The half cycles are taken between zero crossings, so the record must hold
    an oscillation; fewer than four crossings fails.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.size < 16:
        raise MeasureError("envelope: record too short or of unequal lengths")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasureError("envelope: record is not finite")
    crossings = np.nonzero(np.signbit(signal[:-1]) != np.signbit(signal[1:]))[0] + 1
    if crossings.size < 4:
        raise MeasureError("envelope: no oscillation in the record")
    times, peaks = [], []
    for start, stop in zip(crossings[:-1], crossings[1:]):
        index = start + int(np.argmax(np.abs(signal[start:stop])))
        times.append(time[index])
        peaks.append(abs(signal[index]))
    return np.array(times), np.array(peaks)


def final_amplitude(times, peaks, span):
    """Mean of the envelope over its last span seconds."""
    times = np.asarray(times, dtype=float)
    peaks = np.asarray(peaks, dtype=float)
    _positive(span, "span")
    last = times >= times[-1] - span
    if np.count_nonzero(last) < 4:
        raise MeasureError("final amplitude: fewer than four half cycles in the span")
    return float(np.mean(peaks[last]))


def _first_crossing(times, values, level):
    above = np.nonzero(values >= level)[0]
    if above.size == 0:
        raise MeasureError(f"envelope never reaches {level:g}")
    index = int(above[0])
    if index == 0:
        return float(times[0])
    t0, t1 = times[index - 1], times[index]
    v0, v1 = values[index - 1], values[index]
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))


def startup(times, peaks, t_release, amplitude):
    """Delay and time constant of a(t) = A (1 - exp(-(t - t_release - delay) / tau)).

    Both come from the times at which the envelope first reaches 10 % and
    90 % of its final amplitude A, which that curve meets exactly.
    """
    amplitude = _positive(amplitude, "amplitude")
    times = np.asarray(times, dtype=float)
    peaks = np.asarray(peaks, dtype=float)
    after = times >= t_release
    t10 = _first_crossing(times[after], peaks[after], 0.1 * amplitude)
    t90 = _first_crossing(times[after], peaks[after], 0.9 * amplitude)
    if t90 <= t10:
        raise MeasureError("envelope reaches 90 % no later than 10 %")
    tau = (t90 - t10) / math.log(9.0)
    delay = t10 - t_release - tau * math.log(10.0 / 9.0)
    return max(delay, 0.0), tau


def if_pole(frequency, response):
    """Low-frequency value of |response| and the frequency where it falls by 3 dB."""
    frequency = np.asarray(frequency, dtype=float)
    response = np.abs(np.asarray(response, dtype=float))
    if frequency.size < 3 or frequency.shape != response.shape:
        raise MeasureError("IF response: too few points or unequal lengths")
    if np.any(np.diff(frequency) <= 0.0):
        raise MeasureError("IF response: frequencies do not rise")
    low = _positive(response[0], "IF response at the lowest frequency")
    below = np.nonzero(response < low / math.sqrt(2.0))[0]
    if below.size == 0:
        raise MeasureError("IF response does not fall by 3 dB in the sweep")
    index = int(below[0])
    level = math.log(low / math.sqrt(2.0))
    f0, f1 = math.log(frequency[index - 1]), math.log(frequency[index])
    r0, r1 = math.log(response[index - 1]), math.log(response[index])
    return low, float(math.exp(f0 + (level - r0) * (f1 - f0) / (r1 - r0)))


def fall_to(frequency, response, f_target):
    """|response| at f_target over its value at the sweep's first frequency, on log frequency."""
    frequency = np.asarray(frequency, dtype=float)
    response = np.abs(np.asarray(response, dtype=float))
    if frequency.size < 2 or frequency.shape != response.shape:
        raise MeasureError("fall: too few points or unequal lengths")
    if np.any(np.diff(frequency) <= 0.0) or not frequency[0] > 0.0:
        raise MeasureError("fall: frequencies do not rise from above zero")
    if not frequency[0] <= f_target <= frequency[-1]:
        raise MeasureError(f"fall: {f_target:g} Hz lies outside the sweep")
    low = _positive(response[0], "response at the first frequency")
    return float(np.interp(math.log(f_target), np.log(frequency), response)) / low


def if_window(f_if, t_start, cycles):
    """End of a window of whole IF cycles from t_start."""
    f_if = _positive(f_if, "IF frequency")
    if int(cycles) != cycles or cycles < 1:
        raise MeasureError(f"IF window: {cycles!r} is not a whole number of cycles")
    return t_start + cycles / f_if


def phasor(time, signal, frequency, t_start, t_stop, f_lo, harmonics=3):
    """Complex amplitude P of signal = Re(P exp(j w t)) + ... at a known frequency.

    A least-squares fit from t_start to t_stop, weighted by each sample's
    share of the window, of an offset, a linear drift, the tone and the
    first LO harmonics at f_lo. The window should hold whole IF cycles, over
    which an RF tone and the LO are apart. The drift column takes up the
    settling of a node, which a plain projection would leak into the tone by
    a third of its change. The LO columns take up a ripple that would
    otherwise leak by up to 1 / (pi f_lo T) of its amplitude.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape:
        raise MeasureError("phasor: time and signal differ in shape")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasureError("phasor: record is not finite")
    if time.size < 2 or np.any(np.diff(time) <= 0.0):
        raise MeasureError("phasor: time must rise strictly")
    frequency = _positive(frequency, "phasor frequency")
    f_lo = _positive(f_lo, "LO frequency")
    if not t_start < t_stop:
        raise MeasureError(f"phasor: window {t_start:g} s to {t_stop:g} s is empty")
    if t_start < time[0] or t_stop > time[-1]:
        raise MeasureError(f"phasor: window {t_start:g} s to {t_stop:g} s lies outside the "
                           f"record {time[0]:g} s to {time[-1]:g} s")
    span = t_stop - t_start

    inside = (time >= t_start) & (time <= t_stop)
    points = time[inside]
    values = signal[inside]
    if np.diff(points).max() > 0.25 / (max(harmonics, 1) * f_lo):
        raise MeasureError("phasor: time step too coarse for the LO")

    weights = np.zeros(points.size)
    steps = np.diff(points)
    weights[:-1] += 0.5 * steps
    weights[1:] += 0.5 * steps
    tone_phase = 2.0 * math.pi * frequency * points
    lo_phase = 2.0 * math.pi * f_lo * points
    columns = [np.ones(points.size), (points - t_start) / span - 0.5,
               np.cos(tone_phase), np.sin(tone_phase)]
    for harmonic in range(1, harmonics + 1):
        columns += [np.cos(harmonic * lo_phase), np.sin(harmonic * lo_phase)]
    root = np.sqrt(weights)
    fit, *_ = np.linalg.lstsq(np.column_stack(columns) * root[:, None], values * root, rcond=None)
    return complex(fit[2], -fit[3])


def if_load(time, drains, drive, frequency, t_start, cycles, f_lo):
    """IF load per side: half the differential drain voltage per amp of differential drive.

    drive is the current driven into the first drain and out of the second,
    so the drains follow it in phase. A drain response more than 30 degrees
    off the drive's phase means a swapped or wrong signal, and fails.
    """
    t_stop = if_window(frequency, t_start, cycles)
    current = phasor(time, drive, frequency, t_start, t_stop, f_lo)
    if not abs(current) > 0.0:
        raise MeasureError("IF load: no drive current at the IF")
    impedance = phasor(time, drains, frequency, t_start, t_stop, f_lo) / current
    phase = math.degrees(cmath.phase(impedance))
    if abs(phase) > 30.0:
        raise MeasureError(f"IF load: the drains lie {phase:.1f} degrees off the drive")
    return abs(impedance) / 2.0


def running_gm(time, branch, pin, f_if, f_rf, f_lo, t_start, cycles):
    """RF-to-IF transconductance of the running stage, drains held at IF ground.

    branch is the current through a short at the IF between the drains, and
    pin the voltage at the RF pin, from one receive run. The model's ideal
    switch turns the RF current Gm v into a differential drain current of
    (2/pi) Gm v at the IF, of which the short carries half, so
    Gm = pi |I_branch| / |V_pin|. The branch is open at the LO and the pin
    carries little IF, so a record with more RF than IF in the branch, or
    more IF than RF at the pin, was swapped or wrong, and fails.
    """
    current, voltage = _if_and_rf(time, branch, pin, f_if, f_rf, f_lo, t_start, cycles,
                                  "running Gm", "the branch")
    return math.pi * abs(current) / _positive(abs(voltage), "RF amplitude at the pin")


def receive_gain(time, output, pin, f_if, f_rf, f_lo, t_start, cycles):
    """Conversion gain |IF at the output| / |RF at the pin| over whole IF cycles.

    output is the IF output and pin the voltage at the RF pin, from one
    receive run. Each amplitude is fitted as in phasor, so one IF cycle
    suffices, and the IF must be known to about 0.05 %: a fit 0.3 % off the
    tone read it up to 0.6 % low. A record with more RF than IF at the
    output, or more IF than RF at the pin, was swapped or wrong, and fails.
    """
    signal, voltage = _if_and_rf(time, output, pin, f_if, f_rf, f_lo, t_start, cycles,
                                 "receive gain", "the output")
    return abs(signal) / _positive(abs(voltage), "RF amplitude at the pin")


def _if_and_rf(time, record, pin, f_if, f_rf, f_lo, t_start, cycles, name, holder):
    """IF phasor of record and RF phasor of pin over whole IF cycles, each checked
    against the other frequency."""
    t_stop = if_window(f_if, t_start, cycles)
    signal = phasor(time, record, f_if, t_start, t_stop, f_lo)
    voltage = phasor(time, pin, f_rf, t_start, t_stop, f_lo)
    if not abs(signal) > abs(phasor(time, record, f_rf, t_start, t_stop, f_lo)):
        raise MeasureError(f"{name}: {holder} carries more RF than IF")
    if not abs(voltage) > abs(phasor(time, pin, f_if, t_start, t_stop, f_lo)):
        raise MeasureError(f"{name}: the pin carries more IF than RF")
    return signal, voltage


def conversion_gain_db(gm, rl, a_buffer, f_pole, f_if):
    """Small-signal conversion gain (2/pi) Gm RL A_buffer with a first-order IF pole."""
    gm = _positive(gm, "gm")
    rl = _positive(rl, "rl")
    a_buffer = _positive(a_buffer, "a_buffer")
    f_pole = _positive(f_pole, "f_pole")
    f_if = _positive(f_if, "f_if")
    gain = 2.0 / math.pi * gm * rl * a_buffer / math.sqrt(1.0 + (f_if / f_pole) ** 2)
    return 20.0 * math.log10(gain)


def write_parameters(path, values, source):
    """The model's parameter file, every name once, in SI units."""
    missing = [name for name in PARAMETERS if name not in values]
    extra = [name for name in values if name not in PARAMETERS]
    if missing or extra:
        raise MeasureError(f"parameters missing {missing} or unknown {extra}")
    lines = [f"# applmv model parameters, written by {source}"]
    for name in PARAMETERS:
        lines.append(f"{name:<14s} {_finite(values[name], name):.9e}")
    path.write_text("\n".join(lines) + "\n")


# ==============================================================================
# Receive testbench of the model
# ==============================================================================
def compile_testbench(directory):
    """benches/model_tb.sv with the model and the sequencer RTL, as an Icarus image."""
    directory = Path(directory).resolve()
    vvp = directory / "model_tb.vvp"
    log = directory / "model_tb.compile.log"
    command = ["iverilog", "-g2012", "-s", "model_tb", "-o", str(vvp)]
    command += [str(source) for source in TESTBENCH]
    command += ["-l", str(KIT_MODELS / "sg13g2_stdcell.v"), "-l", str(KIT_MODELS / "sg13g2_udp.v")]
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=directory, stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise MeasureError(f"the model testbench does not compile (iverilog exited with "
                           f"{result.returncode}), see {log}")
    return vvp


def run_testbench(vvp, parameters, f_if, amplitude, log):
    """One receive run of the model; its figures as printed, or MeasureError."""
    log = Path(log).resolve()
    with open(log, "w") as output:
        result = subprocess.run(["vvp", "-n", str(vvp), f"+params={parameters}", f"+f_if={f_if:.6e}",
                                 f"+amplitude={amplitude:.6e}"], cwd=log.parent, stdout=output,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace")
    if result.returncode != 0 or "fatal" in text.lower():
        raise MeasureError(f"vvp exited with {result.returncode}, see {log}")
    figures = {}
    for line in text.splitlines():
        name, sign, value = line.partition("=")
        if sign and name.strip() in ("gain_db", "t_ready_us"):
            figures[name.strip()] = float(value)
    for name in ("gain_db", "t_ready_us"):
        if name not in figures:
            raise MeasureError(f"{log}: no {name} line")
    return figures
