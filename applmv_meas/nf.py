# ==============================================================================
# nf.py   DSB noise figure from frozen-state noise and conversion gain
# ==============================================================================
import math
import re
from pathlib import Path

from .measure import MeasureError

BOLTZMANN = 1.380649e-23
T0 = 290.0


# ------------------------------------------------------------------------------
# input checks
# ------------------------------------------------------------------------------
def _density(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name}: {value!r} is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{name}: not finite")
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
# figures
# ------------------------------------------------------------------------------
def to_db(factor):
    factor = _positive(factor, "noise factor")
    return 10.0 * math.log10(factor)


def dsb_noise_figure(total, source, if_density, gain, pin_density):
    """DSB noise figure of one frozen state, with its pieces as factors."""
    rf = folded_factor(total, source)
    source_lower, source_upper = _sidebands(source, "source")
    if source_upper == 0.0:
        raise MeasureError("the source makes no noise in the upper sideband")
    added = if_factor(if_density, gain, pin_density, source_lower / source_upper)
    return {"rf": rf, "if": added, "total": rf + added}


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
