# ==============================================================================
# test_model_meas.py   model parameter measurements on known signals
# ==============================================================================
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from applmv_meas import model  # noqa: E402
from applmv_meas.measure import MeasureError  # noqa: E402

F_LO = 2.44e9
STEP = 10e-12


def rising_lo(amplitude, delay, tau, t_release=20e-9, t_stop=400e-9):
    time = np.arange(0.0, t_stop, STEP)
    age = np.maximum(time - t_release - delay, 0.0)
    envelope = amplitude * (1.0 - np.exp(-age / tau))
    return time, envelope * np.sin(2 * math.pi * F_LO * time), envelope


# ------------------------------------------------------------------------------
# start-up
# ------------------------------------------------------------------------------
def test_startup_recovers_delay_and_time_constant():
    time, signal, _ = rising_lo(0.9, 30e-9, 40e-9)
    times, peaks = model.envelope(time, signal)
    final = model.final_amplitude(times, peaks, 50e-9)
    delay, tau = model.startup(times, peaks, 20e-9, final)
    assert final == pytest.approx(0.9, rel=0.01)
    assert tau == pytest.approx(40e-9, rel=0.03)
    assert delay == pytest.approx(30e-9, abs=1.5e-9)


def test_startup_tells_slow_from_fast():
    time, signal, _ = rising_lo(0.9, 30e-9, 20e-9)
    fast = model.startup(*model.envelope(time, signal), 20e-9, 0.9)[1]
    time, signal, _ = rising_lo(0.9, 30e-9, 40e-9)
    slow = model.startup(*model.envelope(time, signal), 20e-9, 0.9)[1]
    assert slow / fast == pytest.approx(2.0, rel=0.05)


def test_envelope_of_a_silent_tank_fails():
    time = np.arange(0.0, 100e-9, STEP)
    with pytest.raises(MeasureError):
        model.envelope(time, np.full_like(time, 1e-3))


def test_startup_that_never_settles_fails():
    time, signal, _ = rising_lo(0.9, 30e-9, 40e-9, t_stop=80e-9)
    times, peaks = model.envelope(time, signal)
    with pytest.raises(MeasureError):
        model.startup(times, peaks, 20e-9, 0.9)


# ------------------------------------------------------------------------------
# IF response and gain
# ------------------------------------------------------------------------------
def test_if_pole_of_a_first_order_response():
    frequency = np.logspace(4, 8.5, 91)
    response = 380.0 / np.abs(1.0 + 1j * frequency / 7.5e6)
    low, pole = model.if_pole(frequency, response)
    assert low == pytest.approx(380.0, rel=1e-3)
    assert pole == pytest.approx(7.5e6, rel=0.01)


def test_if_pole_without_a_fall_fails():
    frequency = np.logspace(4, 6, 21)
    with pytest.raises(MeasureError):
        model.if_pole(frequency, np.full_like(frequency, 2.0))


def test_conversion_gain_known_answer():
    assert model.conversion_gain_db(0.05, 480.0, 0.8, 8e6, 2e6) == pytest.approx(21.480, abs=1e-3)


def test_conversion_gain_follows_gm_and_load():
    base = model.conversion_gain_db(0.05, 480.0, 0.8, 8e6, 2e6)
    assert model.conversion_gain_db(0.10, 480.0, 0.8, 8e6, 2e6) - base == pytest.approx(6.0206, abs=1e-3)
    assert model.conversion_gain_db(0.05, 240.0, 0.8, 8e6, 2e6) - base == pytest.approx(-6.0206, abs=1e-3)


def test_conversion_gain_rejects_a_negative_load():
    with pytest.raises(MeasureError):
        model.conversion_gain_db(0.05, -480.0, 0.8, 8e6, 2e6)


# ------------------------------------------------------------------------------
# parameter file
# ------------------------------------------------------------------------------
def test_parameter_file_holds_every_name_once(tmp_path):
    values = {name: 1.0 + index for index, name in enumerate(model.PARAMETERS)}
    path = tmp_path / "model.params"
    model.write_parameters(path, values, "a test")
    lines = [line.split() for line in path.read_text().splitlines() if not line.startswith("#")]
    assert [fields[0] for fields in lines] == list(model.PARAMETERS)
    assert float(lines[3][1]) == pytest.approx(4.0)


def test_parameter_file_with_a_missing_name_fails(tmp_path):
    values = {name: 1.0 for name in model.PARAMETERS if name != "gm_s"}
    with pytest.raises(MeasureError):
        model.write_parameters(tmp_path / "model.params", values, "a test")


def test_parameter_file_with_a_nan_fails(tmp_path):
    values = {name: 1.0 for name in model.PARAMETERS}
    values["rl_ohm"] = float("nan")
    with pytest.raises(MeasureError):
        model.write_parameters(tmp_path / "model.params", values, "a test")
