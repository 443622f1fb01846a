# ==============================================================================
# model.py   model parameters from block simulations
# ==============================================================================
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
