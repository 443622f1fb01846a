# ==============================================================================
# pn.py   Leeson phase-noise estimate from the loaded tank
# ==============================================================================
import math

import numpy as np

from .measure import MeasureError


# ------------------------------------------------------------------------------
# input checks
# ------------------------------------------------------------------------------
def _positive(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name}: {value!r} is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{name}: not finite")
    if not value > 0.0:
        raise MeasureError(f"{name}: {value:g} is not positive")
    return value


def _sweep(frequency, values, name):
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values, dtype=float)
    if frequency.ndim != 1 or frequency.shape != values.shape:
        raise MeasureError(f"{name}: frequency and values differ in shape")
    if frequency.size < 3:
        raise MeasureError(f"{name}: {frequency.size} points, at least 3 needed")
    if not (np.isfinite(frequency).all() and np.isfinite(values).all()):
        raise MeasureError(f"{name}: NaN or infinite value")
    if (np.diff(frequency) <= 0).any():
        raise MeasureError(f"{name}: frequency not strictly increasing")
    if not (frequency > 0).all() or not (values > 0).all():
        raise MeasureError(f"{name}: zero or negative value")
    return frequency, values


# ------------------------------------------------------------------------------
# loaded tank
# ------------------------------------------------------------------------------
def tank_resonance(frequency, impedance):
    """Centre frequency, loaded Q and parallel resistance of a tank.

    impedance is |Z| over a sweep that holds the peak and both -3 dB
    points. The peak is refined by a parabola through its three samples,
    the -3 dB points by linear interpolation.
    """
    frequency, impedance = _sweep(frequency, impedance, "tank impedance")
    peak = int(np.argmax(impedance))
    if peak == 0 or peak == impedance.size - 1:
        raise MeasureError("tank impedance peaks at the edge of the sweep")

    span = frequency[peak + 1] - frequency[peak - 1]
    offsets = (frequency[peak - 1:peak + 2] - frequency[peak]) / span
    curve, slope, top = np.polyfit(offsets, impedance[peak - 1:peak + 2], 2)
    shift = -slope / (2.0 * curve) if curve < 0.0 else 0.0
    f0 = frequency[peak] + shift * span
    r_p = top + slope * shift / 2.0

    level = r_p / math.sqrt(2.0)
    below = np.nonzero(impedance[:peak] < level)[0]
    above = np.nonzero(impedance[peak + 1:] < level)[0]
    if below.size == 0 or above.size == 0:
        raise MeasureError("the sweep does not reach both -3 dB points")
    low = below[-1]
    high = peak + 1 + above[0]
    f_low = np.interp(level, impedance[low:low + 2], frequency[low:low + 2])
    f_high = np.interp(level, impedance[high:high - 2:-1], frequency[high:high - 2:-1])
    return float(f0), float(f0 / (f_high - f_low)), float(r_p)


def density_at(frequency, density, f0):
    """A noise density of a sweep, interpolated at f0 inside it."""
    frequency, density = _sweep(frequency, density, "noise density")
    f0 = _positive(f0, "frequency")
    if not frequency[0] <= f0 <= frequency[-1]:
        raise MeasureError(f"{f0:g} Hz lies outside the sweep {frequency[0]:g} Hz to "
                           f"{frequency[-1]:g} Hz")
    return float(np.interp(f0, frequency, density))


# ------------------------------------------------------------------------------
# Leeson estimate
# ------------------------------------------------------------------------------
# Leeson's form far inside the tank bandwidth, L = 2 F k T / P_sig
# (f0 / (2 Q df))^2 (Leeson 1966, "A simple model of feedback oscillator
# noise spectrum"; Lee and Hajimiri 2000, "Oscillator phase noise: a
# tutorial"). The tank's noise current i_n = v_n / R_p gives 2 F k T =
# i_n^2 R_p / 2 and the carrier P_sig = V0^2 / (2 R_p), so 2 F k T / P_sig
# is (v_n / V0)^2 with v_n the differential noise density at resonance and
# V0 the peak differential amplitude.
def leeson_dbchz(v_noise, amplitude, f0, q_loaded, offset):
    """Single-sideband phase noise in dBc/Hz at offset from the carrier."""
    v_noise = _positive(v_noise, "noise density")
    amplitude = _positive(amplitude, "amplitude")
    f0 = _positive(f0, "centre frequency")
    q_loaded = _positive(q_loaded, "loaded Q")
    offset = _positive(offset, "offset")
    if not offset < f0 / (2.0 * q_loaded):
        raise MeasureError(f"offset {offset:g} Hz is not inside the tank's half bandwidth "
                           f"{f0 / (2.0 * q_loaded):g} Hz")
    ratio = (v_noise / amplitude) ** 2 * (f0 / (2.0 * q_loaded * offset)) ** 2
    return 10.0 * math.log10(ratio)
