# ==============================================================================
# measure.py   waveform readers and spectral measurements
# ==============================================================================
import math
import sys
from pathlib import Path

import numpy as np

MIN_POINTS = 16


class MeasureError(Exception):
    pass


# ------------------------------------------------------------------------------
# ngspice wrdata files
# ------------------------------------------------------------------------------
def read_wrdata(path, names, min_points=MIN_POINTS):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")

    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")

    header = [name.lower() for name in lines[0].split()]
    if not header or header[0] != "time":
        raise MeasureError(f"{path}: first column is not time (set wr_vecnames and wr_singlescale)")
    if len(set(header)) != len(header):
        raise MeasureError(f"{path}: repeated column name in header")

    indices = []
    for name in names:
        if name.lower() not in header:
            raise MeasureError(f"{path}: no column {name!r} (have {', '.join(header[1:])})")
        indices.append(header.index(name.lower()))

    # rows
    width = len(header)
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != width:
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {width}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {line.strip()!r}") from None
    if len(rows) < min_points:
        raise MeasureError(f"{path}: {len(rows)} points, at least {min_points} needed")

    data = np.array(rows)
    bad = ~np.isfinite(data)
    if bad.any():
        row = int(np.argwhere(bad)[0][0])
        raise MeasureError(f"{path}:{row + 2}: NaN or infinite value")

    time = data[:, 0]
    steps = np.diff(time)
    if (steps <= 0).any():
        row = int(np.argmax(steps <= 0)) + 1
        raise MeasureError(f"{path}:{row + 2}: time not strictly increasing (raise numdgt)")

    return time, [data[:, index] for index in indices]


# ------------------------------------------------------------------------------
# window helpers
# ------------------------------------------------------------------------------
def _check_window(t, t_start, t_stop):
    if not t_stop > t_start:
        raise MeasureError(f"empty window {t_start:g} s to {t_stop:g} s")
    if t_start < t[0] or t_stop > t[-1]:
        raise MeasureError(
            f"window {t_start:g} s to {t_stop:g} s lies outside the record {t[0]:g} s to {t[-1]:g} s")


def _as_record(t, x):
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    if t.ndim != 1 or t.shape != x.shape:
        raise MeasureError("time and signal differ in shape")
    if t.size < 2 or (np.diff(t) <= 0).any():
        raise MeasureError("time must be strictly increasing with at least two points")
    if not (np.isfinite(t).all() and np.isfinite(x).all()):
        raise MeasureError("NaN or infinite value in record")
    return t, x


def mean_over(t, x, t_start, t_stop):
    t, x = _as_record(t, x)
    _check_window(t, t_start, t_stop)

    inside = (t > t_start) & (t < t_stop)
    times = np.concatenate(([t_start], t[inside], [t_stop]))
    values = np.concatenate(([np.interp(t_start, t, x)], x[inside], [np.interp(t_stop, t, x)]))
    area = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times))
    return float(area / (t_stop - t_start))


# ------------------------------------------------------------------------------
# LO frequency
# ------------------------------------------------------------------------------
def _rising_crossings(t, v):
    below = v[:-1] < 0.0
    above = v[1:] >= 0.0
    index = np.nonzero(below & above)[0]
    fraction = -v[index] / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def lo_frequency(t, v, cycles=100):
    t, v = _as_record(t, v)
    if cycles < 1:
        raise MeasureError("cycles must be at least 1")

    # The second pass takes the mean over the final cycles only, because
    # start-up drift early in the record would shift every crossing time.
    offset = mean_over(t, v, t[0], t[-1])
    for _ in range(2):
        crossings = _rising_crossings(t, v - offset)
        if crossings.size < cycles + 1:
            raise MeasureError(f"{crossings.size} rising crossings, {cycles + 1} needed")
        last = crossings[-(cycles + 1):]
        offset = mean_over(t, v, last[0], last[-1])

    return float(cycles / (last[-1] - last[0]))


def trapezoidal_lo(t, frequency, t_start, t_stop):
    """An LC frequency counted over t_start to t_stop, corrected for the
    trapezoidal rule's lag of (w h)^2 / 12 at the mean step h there."""
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 2 or (np.diff(t) <= 0).any():
        raise MeasureError("time must be strictly increasing with at least two points")
    _check_window(t, t_start, t_stop)
    if not (math.isfinite(frequency) and frequency > 0):
        raise MeasureError(f"frequency {frequency!r} is not positive")

    steps = np.count_nonzero((t > t_start) & (t <= t_stop))
    if steps < 1:
        raise MeasureError("no time step inside the window")
    step = (t_stop - t_start) / steps
    return float(frequency * (1.0 + (2.0 * math.pi * frequency * step) ** 2 / 12.0))


# ------------------------------------------------------------------------------
# tone amplitude
# ------------------------------------------------------------------------------
def tone(t, v, t_start, t_stop, f_min, f_max, step=10e-12, padding=8):
    t, v = _as_record(t, v)
    _check_window(t, t_start, t_stop)
    if not 0 < f_min < f_max:
        raise MeasureError(f"bad search range {f_min:g} Hz to {f_max:g} Hz")
    if padding < 8:
        raise MeasureError("zero padding below 8x")

    # uniform grid
    # Keep the step near 10 ps: a coarser grid aliases the LO residue into
    # the search range.
    count = int(math.floor((t_stop - t_start) / step + 1e-9)) + 1
    if count < 16:
        raise MeasureError("window holds fewer than 16 grid points")
    grid = t_start + step * np.arange(count)
    samples = np.interp(grid, t, v)

    # Hann window
    window = np.hanning(count)
    coherent = window.sum()
    samples = samples - np.dot(window, samples) / coherent

    # zero-padded spectrum
    size = 1 << int(math.ceil(math.log2(padding * count)))
    spectrum = np.abs(np.fft.rfft(samples * window, size))
    resolution = 1.0 / (size * step)

    low = int(math.ceil(f_min / resolution))
    high = min(int(math.floor(f_max / resolution)), spectrum.size - 1)
    if high - low < 2:
        raise MeasureError(f"search range {f_min:g} Hz to {f_max:g} Hz is narrower than the resolution")
    peak = low + int(np.argmax(spectrum[low:high + 1]))
    if peak == low or peak == high:
        raise MeasureError(f"no spectral peak inside {f_min:g} Hz to {f_max:g} Hz")

    # parabolic interpolation on log magnitude
    if spectrum[peak] <= 0.0:
        raise MeasureError("zero spectrum")
    left, centre, right = np.log(np.maximum(spectrum[peak - 1:peak + 2], 1e-300))
    curvature = left - 2.0 * centre + right
    delta = 0.5 * (left - right) / curvature if curvature < 0 else 0.0
    magnitude = math.exp(centre - 0.25 * (left - right) * delta)

    frequency = (peak + delta) * resolution
    amplitude = 2.0 * magnitude / coherent
    return float(frequency), float(amplitude)


def phasor(t, v, t_start, t_stop, frequency):
    """Complex amplitude P of a tone of known frequency, v = Re(P exp(j w t)).

    The projection is summed on the record's own points with trapezoidal
    weights and a Hann window. Resampling onto a grid first would lose
    about 0.5 % of a 2.4 GHz amplitude to linear interpolation.
    """
    t, v = _as_record(t, v)
    _check_window(t, t_start, t_stop)
    if not (math.isfinite(frequency) and frequency > 0):
        raise MeasureError(f"frequency {frequency!r} is not positive")
    if (t_stop - t_start) * frequency < 4:
        raise MeasureError("window holds fewer than 4 cycles of the tone")

    inside = (t > t_start) & (t < t_stop)
    if np.count_nonzero(inside) < 16:
        raise MeasureError("window holds fewer than 16 points")
    times = np.concatenate(([t_start], t[inside], [t_stop]))
    values = np.concatenate(([np.interp(t_start, t, v)], v[inside], [np.interp(t_stop, t, v)]))
    weights = np.zeros(times.size)
    weights[:-1] += 0.5 * np.diff(times)
    weights[1:] += 0.5 * np.diff(times)
    weights *= 0.5 - 0.5 * np.cos(2.0 * math.pi * (times - t_start) / (t_stop - t_start))

    values = values - np.dot(weights, values) / weights.sum()
    projection = np.dot(weights * values, np.exp(-2j * math.pi * frequency * times))
    return complex(2.0 * projection / weights.sum())


# ------------------------------------------------------------------------------
# power and voltage
# ------------------------------------------------------------------------------
def dbm_to_peak_volts(p_dbm, r=50.0):
    if not r > 0:
        raise MeasureError("resistance must be positive")
    return math.sqrt(2.0 * r * 1e-3 * 10.0 ** (p_dbm / 10.0))


def peak_volts_to_dbm(v, r=50.0):
    if not r > 0:
        raise MeasureError("resistance must be positive")
    if not v > 0:
        raise MeasureError(f"peak voltage {v!r} is not positive")
    return 10.0 * math.log10(v * v / (2.0 * r) / 1e-3)


# ------------------------------------------------------------------------------
# worst case
# ------------------------------------------------------------------------------
def worst(values, sense):
    values = [float(value) for value in values]
    if not values:
        raise MeasureError("no values to compare")
    if any(math.isnan(value) for value in values):
        raise MeasureError("NaN among values")
    if sense == "min":
        return min(values)
    if sense == "max":
        return max(values)
    raise MeasureError(f"sense must be 'min' or 'max', not {sense!r}")


def report(tool, figures):
    """Prints each figure as 'name = value' and returns 0, or returns 1 if any is not finite."""
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"{tool}: {name} is not finite", file=sys.stderr)
            return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def measured_report(tool, compute, errors):
    """Reports the figures that compute() returns, as report does. An error of
    a type in errors is printed with the tool's name and returns 1."""
    try:
        figures = compute()
    except errors as error:
        print(f"{tool}: {error}", file=sys.stderr)
        return 1
    return report(tool, figures)
