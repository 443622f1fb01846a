# ==============================================================================
# nf.py   DSB noise figure from frozen-state noise and conversion gain
# ==============================================================================
import math
import re
from pathlib import Path

import numpy as np

from .measure import MeasureError

BOLTZMANN = 1.380649e-23
T0 = 290.0


# ------------------------------------------------------------------------------
# input checks
# ------------------------------------------------------------------------------
def _finite(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name}: {value!r} is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{name}: not finite")
    return value


def _density(value, name):
    value = _finite(value, name)
    if value < 0.0:
        raise MeasureError(f"{name}: negative density {value:g}")
    return value


def _positive(value, name):
    value = _density(value, name)
    if value == 0.0:
        raise MeasureError(f"{name}: zero")
    return value


def _sidebands(pair, name):
    if pair is None or len(pair) != 2:
        raise MeasureError(f"{name}: needs a lower and an upper sideband")
    return _density(pair[0], f"{name} lower"), _density(pair[1], f"{name} upper")


# ------------------------------------------------------------------------------
# source noise
# ------------------------------------------------------------------------------
def source_density(resistance=50.0, temperature=T0):
    """Open-circuit noise power density of a resistor, V^2/Hz."""
    resistance = _positive(resistance, "source resistance")
    temperature = _positive(temperature, "source temperature")
    return 4.0 * BOLTZMANN * temperature * resistance


# ------------------------------------------------------------------------------
# folding by square-wave switching
# ------------------------------------------------------------------------------
def folded_factor(total, source):
    """Noise factor of the RF part under square-wave switching.

    total maps each odd harmonic k of the LO to the total noise power
    density at k f_LO - f_IF and k f_LO + f_IF. source holds the source's
    own part at the two fundamental sidebands, which is the DSB signal.
    Harmonic k converts with weight 1 / k^2.
    """
    if not total:
        raise MeasureError("no harmonics given")
    if 1 not in total:
        raise MeasureError("the fundamental (k = 1) is missing")
    source_lower, source_upper = _sidebands(source, "source")
    signal = source_lower + source_upper
    if signal == 0.0:
        raise MeasureError("the source makes no noise at the fundamental")

    noise = 0.0
    for harmonic, pair in total.items():
        if isinstance(harmonic, bool) or not isinstance(harmonic, int) or harmonic < 1 \
                or harmonic % 2 == 0:
            raise MeasureError(f"harmonic {harmonic!r} is not a positive odd integer")
        lower, upper = _sidebands(pair, f"total at k = {harmonic}")
        noise += (lower + upper) / harmonic ** 2

    # The source's part is contained in the total, so a total below it
    # means the two were read from different analyses.
    fundamental = _sidebands(total[1], "total at k = 1")
    for part, whole, side in zip((source_lower, source_upper), fundamental, ("lower", "upper")):
        if part > whole * (1.0 + 1e-9):
            raise MeasureError(f"source part exceeds the total in the {side} sideband")

    return noise / signal


# ------------------------------------------------------------------------------
# IF noise referred to the source
# ------------------------------------------------------------------------------
def if_factor(if_density, gain, pin_density, sideband_ratio=1.0):
    """Added noise factor of the IF part.

    if_density is the IF noise power density at the output, gain the
    voltage conversion gain from the pin in the measured sideband, and
    pin_density the source's noise density at the pin in that sideband.
    sideband_ratio is the source's noise in the other sideband over the
    measured one.
    """
    if_density = _density(if_density, "IF density")
    gain = _positive(gain, "conversion gain")
    pin_density = _positive(pin_density, "source density at the pin")
    sideband_ratio = _density(sideband_ratio, "sideband ratio")
    return if_density / (gain * gain * pin_density * (1.0 + sideband_ratio))


# ------------------------------------------------------------------------------
# gate noise through the switching
# ------------------------------------------------------------------------------
def switching_gain(current_load, amplitude):
    """Differential drain voltage per volt of slow differential gate voltage.

    current_load is the stage current times the load, I RL, and amplitude
    the LO amplitude of v(p1) - v(p2). A slow gate voltage v moves each
    crossing of the pair by v over the LO slope there, which shifts the mean
    of the drain current square wave (+I, -I) by (2 / pi) I v / amplitude.
    """
    current_load = _positive(current_load, "stage current times load")
    amplitude = _positive(amplitude, "gate LO amplitude")
    return 2.0 / math.pi * current_load / amplitude


def gate_output_density(gate_density, switching, after):
    """Output density of the gate noise, through the switching and the IF path.

    gate_density is the density of v(p1) - v(p2) at the IF, switching the
    gain from there to the drains and after the gain from the drains to the
    output at the IF.
    """
    gate_density = _density(gate_density, "gate density")
    switching = _positive(switching, "switching gain")
    after = _positive(after, "IF gain after the drains")
    return gate_density * (switching * after) ** 2


# ------------------------------------------------------------------------------
# frozen states
# ------------------------------------------------------------------------------
def on_shares(states, minimum=0.9):
    """Share of the pair current in the on device of each frozen state.

    states maps each state to the drain currents of its on and its off
    device. A state whose on device carries less than minimum of the two
    is not frozen, and fails.
    """
    if not states:
        raise MeasureError("no states to check")
    shares = {}
    for name, currents in states.items():
        if currents is None or len(currents) != 2:
            raise MeasureError(f"state {name}: needs the on and the off current")
        on, off = (_finite(value, f"state {name}") for value in currents)
        if not on + off > 0.0:
            raise MeasureError(f"state {name}: the pair carries no current")
        shares[name] = on / (on + off)
    for name, share in shares.items():
        if not share >= minimum:
            raise MeasureError(f"state {name}: the on device carries {100 * share:.1f} % "
                               f"of the pair current, under {100 * minimum:.0f} %")
    return shares


# ------------------------------------------------------------------------------
# LO amplitude
# ------------------------------------------------------------------------------
def fundamental_amplitude(time, signal, frequency, t_start, t_stop, harmonics=3):
    """Amplitude of the fundamental at a known frequency over a window.

    A least-squares fit of an offset and the first harmonics, weighted by
    each sample's share of the window, so the window need not hold whole
    cycles and the time steps need not be even.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape:
        raise MeasureError("time and signal differ in shape")
    if not (np.isfinite(time).all() and np.isfinite(signal).all()):
        raise MeasureError("NaN or infinite value in record")
    if time.size < 2 or (np.diff(time) <= 0).any():
        raise MeasureError("time must be strictly increasing with at least two points")
    frequency = _positive(frequency, "LO frequency")
    if not t_stop > t_start:
        raise MeasureError(f"empty window {t_start:g} s to {t_stop:g} s")
    if t_start < time[0] or t_stop > time[-1]:
        raise MeasureError(f"window {t_start:g} s to {t_stop:g} s lies outside the record "
                           f"{time[0]:g} s to {time[-1]:g} s")
    if (t_stop - t_start) * frequency < 2.0:
        raise MeasureError("window holds fewer than two LO cycles")

    inside = (time >= t_start) & (time <= t_stop)
    points = time[inside]
    values = signal[inside]
    if points.size < 8 * harmonics + 2:
        raise MeasureError(f"{points.size} samples in the window, too few for {harmonics} harmonics")
    cycle = 1.0 / frequency
    if np.diff(points).max() > cycle / (4.0 * harmonics):
        raise MeasureError("time step too coarse for the LO")

    weights = np.zeros(points.size)
    steps = np.diff(points)
    weights[:-1] += 0.5 * steps
    weights[1:] += 0.5 * steps
    phase = 2.0 * math.pi * frequency * points
    columns = [np.ones(points.size)]
    for harmonic in range(1, harmonics + 1):
        columns += [np.cos(harmonic * phase), np.sin(harmonic * phase)]
    basis = np.column_stack(columns) * np.sqrt(weights)[:, None]
    fit, *_ = np.linalg.lstsq(basis, values * np.sqrt(weights), rcond=None)
    return float(math.hypot(fit[1], fit[2]))


# ------------------------------------------------------------------------------
# figures
# ------------------------------------------------------------------------------
def to_db(factor):
    factor = _positive(factor, "noise factor")
    return 10.0 * math.log10(factor)


def dsb_noise_figure(total, source, if_density, gain, pin_density, gate_density=0.0):
    """DSB noise figure of one frozen state, with its pieces as factors.

    gate_density is the gate noise at the output, which a frozen state
    cannot show because its held gates never cross.
    """
    rf = folded_factor(total, source)
    source_lower, source_upper = _sidebands(source, "source")
    if source_upper == 0.0:
        raise MeasureError("the source makes no noise in the upper sideband")
    ratio = source_lower / source_upper
    added = if_factor(if_density, gain, pin_density, ratio)
    gate = if_factor(_density(gate_density, "gate density at the output"), gain, pin_density, ratio)
    return {"rf": rf, "if": added, "gate": gate, "total": rf + added + gate}


def worst_state(figures):
    """Name and value of the largest figure among the frozen states."""
    if not figures:
        raise MeasureError("no states to compare")
    values = {}
    for name, value in figures.items():
        if value is None:
            raise MeasureError(f"state {name}: no value")
        value = float(value)
        if math.isnan(value):
            raise MeasureError(f"state {name}: NaN")
        values[name] = value
    name = max(values, key=values.get)
    return name, values[name]


# ------------------------------------------------------------------------------
# ngspice noise listings
# ------------------------------------------------------------------------------
_LINE = re.compile(r"^(\S.*?)\s+=\s+(\S+)$")


def read_noise(path):
    """Output noise of one frequency from 'print all' of a noise1 plot.

    Returns the total density and a map of each device's own density, both
    in units^2/Hz. Parts of a device (thermal, flicker, induced gate) are
    folded into the device.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")

    values = {}
    for line in path.read_text().splitlines():
        match = _LINE.match(line.strip())
        if not match:
            continue
        try:
            values[match.group(1)] = float(match.group(2))
        except ValueError:
            raise MeasureError(f"{path}: not a number: {line.strip()!r}") from None

    if "frequency" not in values:
        raise MeasureError(f"{path}: no frequency")
    if "onoise_spectrum" not in values:
        raise MeasureError(f"{path}: no onoise_spectrum")

    names = [name for name in values if name.startswith("onoise_") and name != "onoise_spectrum"]
    known = set(names)
    devices = {}
    for name in names:
        part = any(name[:index] in known for index, char in enumerate(name)
                   if char in "_ " and index > len("onoise_"))
        if not part:
            devices[name[len("onoise_"):]] = _density(values[name], name) ** 2
    if not devices:
        raise MeasureError(f"{path}: no device contributions (pts_per_summary missing?)")

    total = _density(values["onoise_spectrum"], "onoise_spectrum") ** 2
    listed = sum(devices.values())
    if abs(listed - total) > 1e-6 * total:
        raise MeasureError(f"{path}: device parts add up to {listed:g}, total is {total:g}")
    return values["frequency"], total, devices
