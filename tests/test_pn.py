# ==============================================================================
# test_pn.py   known-answer and failure tests of the Leeson estimate
# ==============================================================================
import math

import numpy as np
import pytest

from applmv_meas.measure import MeasureError
from applmv_meas.pn import density_at, leeson_dbchz, tank_resonance


def parallel_tank(frequency, f0=2.44e9, q=10.0, resistance=400.0):
    detuning = frequency / f0 - f0 / frequency
    return resistance / np.sqrt(1.0 + (q * detuning) ** 2)


# ------------------------------------------------------------------------------
# Leeson estimate
# ------------------------------------------------------------------------------
def test_known_answer():
    # (10 nV / 1 V)^2 (2.44 GHz / (2 x 10 x 1 MHz))^2 = 1.4884e-12
    assert leeson_dbchz(10e-9, 1.0, 2.44e9, 10.0, 1e6) == pytest.approx(-118.2728, abs=1e-4)


def test_double_amplitude_lowers_by_6_02_db():
    base = leeson_dbchz(5e-9, 0.6, 2.44e9, 9.0, 1e6)
    assert leeson_dbchz(5e-9, 1.2, 2.44e9, 9.0, 1e6) == pytest.approx(base - 6.0206, abs=1e-4)


def test_double_q_lowers_by_6_02_db():
    base = leeson_dbchz(5e-9, 0.6, 2.44e9, 9.0, 1e6)
    assert leeson_dbchz(5e-9, 0.6, 2.44e9, 18.0, 1e6) == pytest.approx(base - 6.0206, abs=1e-4)


def test_double_noise_and_offset_move_in_opposite_senses():
    base = leeson_dbchz(5e-9, 0.6, 2.44e9, 9.0, 1e6)
    assert leeson_dbchz(10e-9, 0.6, 2.44e9, 9.0, 1e6) == pytest.approx(base + 6.0206, abs=1e-4)
    assert leeson_dbchz(5e-9, 0.6, 2.44e9, 9.0, 2e6) == pytest.approx(base - 6.0206, abs=1e-4)


@pytest.mark.parametrize("arguments, message", [
    ((0.0, 1.0, 2.44e9, 10.0, 1e6), "noise density"),
    ((-1e-9, 1.0, 2.44e9, 10.0, 1e6), "noise density"),
    ((math.nan, 1.0, 2.44e9, 10.0, 1e6), "not finite"),
    ((1e-9, math.inf, 2.44e9, 10.0, 1e6), "not finite"),
    ((1e-9, 0.0, 2.44e9, 10.0, 1e6), "amplitude"),
    ((1e-9, 1.0, -2.44e9, 10.0, 1e6), "centre frequency"),
    ((1e-9, 1.0, 2.44e9, 0.0, 1e6), "loaded Q"),
    ((1e-9, 1.0, 2.44e9, 10.0, 0.0), "offset"),
    ((1e-9, 1.0, 2.44e9, 10.0, None), "not a number"),
    ((1e-9, "one", 2.44e9, 10.0, 1e6), "not a number"),
    ((1e-9, 1.0, 2.44e9, 10.0, 200e6), "half bandwidth"),
])
def test_bad_inputs_fail(arguments, message):
    with pytest.raises(MeasureError, match=message):
        leeson_dbchz(*arguments)


# ------------------------------------------------------------------------------
# loaded tank
# ------------------------------------------------------------------------------
def test_parallel_tank_known_answer():
    frequency = np.linspace(1.9e9, 3.0e9, 1101)
    f0, q, resistance = tank_resonance(frequency, parallel_tank(frequency))
    assert f0 == pytest.approx(2.44e9, abs=50e3)
    assert q == pytest.approx(10.0, rel=1e-3)
    assert resistance == pytest.approx(400.0, rel=1e-5)


def test_peak_between_samples():
    frequency = np.linspace(2.0e9, 2.9e9, 301)
    f0, q, resistance = tank_resonance(frequency, parallel_tank(frequency, 2.4415e9, 8.0, 550.0))
    assert f0 == pytest.approx(2.4415e9, abs=0.2e6)
    assert q == pytest.approx(8.0, rel=2e-3)
    assert resistance == pytest.approx(550.0, rel=1e-4)


def test_q_and_resistance_not_confused():
    frequency = np.linspace(1.9e9, 3.0e9, 1101)
    _, q_low, r_low = tank_resonance(frequency, parallel_tank(frequency, q=5.0, resistance=800.0))
    _, q_high, r_high = tank_resonance(frequency, parallel_tank(frequency, q=10.0))
    assert q_high / q_low == pytest.approx(2.0, rel=2e-3)
    assert r_low / r_high == pytest.approx(2.0, rel=1e-4)


@pytest.mark.parametrize("frequency, impedance, message", [
    (np.linspace(2.44e9, 3.0e9, 561), None, "edge"),
    (np.linspace(2.38e9, 2.50e9, 121), None, "-3 dB"),
    (np.linspace(1.9e9, 3.0e9, 11)[::-1], None, "increasing"),
    (np.linspace(1.9e9, 3.0e9, 11), np.full(10, 100.0), "shape"),
    (np.linspace(1.9e9, 3.0e9, 11), np.full(11, math.nan), "NaN"),
    (np.linspace(1.9e9, 3.0e9, 11), np.zeros(11), "zero or negative"),
    (np.linspace(1.9e9, 3.0e9, 2), None, "at least 3"),
])
def test_bad_sweeps_fail(frequency, impedance, message):
    if impedance is None:
        impedance = parallel_tank(frequency)
    with pytest.raises(MeasureError, match=message):
        tank_resonance(frequency, impedance)


# ------------------------------------------------------------------------------
# noise at the centre frequency
# ------------------------------------------------------------------------------
def test_density_interpolated_at_centre():
    frequency = np.array([2.40e9, 2.42e9, 2.44e9])
    density = np.array([4e-9, 5e-9, 3e-9])
    assert density_at(frequency, density, 2.41e9) == pytest.approx(4.5e-9, rel=1e-12)
    assert density_at(frequency, density, 2.43e9) == pytest.approx(4.0e-9, rel=1e-12)


@pytest.mark.parametrize("f0, message", [
    (2.39e9, "outside"),
    (2.45e9, "outside"),
    (math.nan, "not finite"),
])
def test_density_outside_the_sweep_fails(f0, message):
    with pytest.raises(MeasureError, match=message):
        density_at([2.40e9, 2.42e9, 2.44e9], [4e-9, 5e-9, 3e-9], f0)
