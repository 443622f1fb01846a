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


def test_fall_of_a_first_order_response():
    frequency = np.logspace(4, 8.5, 91)
    response = 480.0 / np.abs(1.0 + 1j * frequency / 7.5e6)
    expected = 1.0 / math.sqrt(1.0 + (2e6 / 7.5e6) ** 2)
    assert model.fall_to(frequency, response, 2e6) == pytest.approx(expected, rel=2e-3)


def test_fall_outside_the_sweep_fails():
    frequency = np.logspace(4, 6, 21)
    with pytest.raises(MeasureError):
        model.fall_to(frequency, np.full_like(frequency, 2.0), 2e6)


# ------------------------------------------------------------------------------
# IF load with the LO running
# ------------------------------------------------------------------------------
F_IF = 2e6
I_IF = 20e-6
T_LOAD = 150e-9


def drains_and_drive(load, sign=1.0, stop=700e-9):
    """Drains of a load per side driven at the IF, under the LO ripple, an offset and a drift."""
    steps = np.random.default_rng(3).uniform(12e-12, 20e-12, int(stop / 12e-12))
    time = np.cumsum(steps)
    time = time[time <= stop]
    drive = I_IF * np.sin(2 * math.pi * F_IF * time)
    ripple = 0.6 * np.sin(2 * math.pi * F_LO * time) + 0.05 * np.cos(6 * math.pi * F_LO * time)
    drains = sign * 2.0 * load * np.sin(2 * math.pi * F_IF * time - 0.05) * I_IF
    drains += ripple + 3e-3 + 4e-3 * time / stop
    return time, drains, drive


def test_if_load_known_answer():
    time, drains, drive = drains_and_drive(450.0)
    load = model.if_load(time, drains, drive, F_IF, T_LOAD, 1, F_LO)
    assert load == pytest.approx(450.0, rel=2e-3)


def test_if_load_tells_loads_apart():
    high = model.if_load(*drains_and_drive(450.0), F_IF, T_LOAD, 1, F_LO)
    low = model.if_load(*drains_and_drive(300.0), F_IF, T_LOAD, 1, F_LO)
    assert high / low == pytest.approx(1.5, rel=3e-3)


def test_if_load_with_swapped_drains_fails():
    time, drains, drive = drains_and_drive(450.0, sign=-1.0)
    with pytest.raises(MeasureError):
        model.if_load(time, drains, drive, F_IF, T_LOAD, 1, F_LO)


def test_if_load_without_drive_fails():
    time, drains, drive = drains_and_drive(450.0)
    with pytest.raises(MeasureError):
        model.if_load(time, drains, np.zeros_like(drive), F_IF, T_LOAD, 1, F_LO)


def test_if_load_past_the_record_fails():
    time, drains, drive = drains_and_drive(450.0, stop=600e-9)
    with pytest.raises(MeasureError):
        model.if_load(time, drains, drive, F_IF, T_LOAD, 1, F_LO)


def test_if_load_of_a_garbled_record_fails():
    time, drains, drive = drains_and_drive(450.0)
    drains[5000] = float("nan")
    with pytest.raises(MeasureError):
        model.if_load(time, drains, drive, F_IF, T_LOAD, 1, F_LO)
    with pytest.raises(MeasureError):
        model.if_load(time, drains[:-1], drive, F_IF, T_LOAD, 1, F_LO)


# ------------------------------------------------------------------------------
# Gm of the running stage
# ------------------------------------------------------------------------------
GM = 0.079
F_RECEIVED = 1.93e6
T_GM = 130e-9
A_PIN = 1.2e-3


def branch_and_pin(stop=700e-9):
    """IF short current of a stage of Gm GM and its pin, under LO leakage, an offset and a drift."""
    steps = np.random.default_rng(5).uniform(12e-12, 20e-12, int(stop / 12e-12))
    time = np.cumsum(steps)
    time = time[time <= stop]
    f_rf = F_LO + F_RECEIVED
    pin = A_PIN * np.cos(2 * math.pi * f_rf * time + 0.4) + 0.05 * np.cos(2 * math.pi * F_LO * time)
    pin += 2e-6 * np.sin(2 * math.pi * F_RECEIVED * time)
    branch = GM / math.pi * A_PIN * np.cos(2 * math.pi * F_RECEIVED * time - 1.0)
    branch += 1e-5 * np.sin(2 * math.pi * F_LO * time) + 2e-6 + 3e-6 * time / stop
    return time, branch, pin, f_rf


def test_running_gm_known_answer():
    time, branch, pin, f_rf = branch_and_pin()
    gm = model.running_gm(time, branch, pin, F_RECEIVED, f_rf, F_LO, T_GM, 1)
    assert gm == pytest.approx(GM, rel=2e-3)


def test_running_gm_reproduces_the_open_drains():
    # Open, the short's current flows in the two loads in series: 2 RL.
    time, branch, pin, f_rf = branch_and_pin()
    gm = model.running_gm(time, branch, pin, F_RECEIVED, f_rf, F_LO, T_GM, 1)
    drains = 2.0 * 400.0 * GM / math.pi * A_PIN
    gain_db = model.conversion_gain_db(gm, 400.0, 1.0, 1e15, F_RECEIVED)
    assert gain_db == pytest.approx(20.0 * math.log10(drains / A_PIN), abs=0.02)


def test_running_gm_with_swapped_records_fails():
    time, branch, pin, f_rf = branch_and_pin()
    with pytest.raises(MeasureError):
        model.running_gm(time, pin, branch, F_RECEIVED, f_rf, F_LO, T_GM, 1)


def test_running_gm_without_a_tone_fails():
    time, branch, pin, f_rf = branch_and_pin()
    with pytest.raises(MeasureError):
        model.running_gm(time, branch, np.zeros_like(pin), F_RECEIVED, f_rf, F_LO, T_GM, 1)


def test_running_gm_past_the_record_fails():
    time, branch, pin, f_rf = branch_and_pin(stop=600e-9)
    with pytest.raises(MeasureError):
        model.running_gm(time, branch, pin, F_RECEIVED, f_rf, F_LO, T_GM, 1)


def test_running_gm_of_a_garbled_record_fails():
    time, branch, pin, f_rf = branch_and_pin()
    pin[7000] = float("nan")
    with pytest.raises(MeasureError):
        model.running_gm(time, branch, pin, F_RECEIVED, f_rf, F_LO, T_GM, 1)
    with pytest.raises(MeasureError):
        model.running_gm(time, branch[:-1], pin, F_RECEIVED, f_rf, F_LO, T_GM, 1)
    with pytest.raises(MeasureError):
        model.running_gm(time, branch, pin, F_RECEIVED, f_rf, F_LO, T_GM, 1.5)


# ------------------------------------------------------------------------------
# conversion gain of a receive record
# ------------------------------------------------------------------------------
GAIN = 15.3


def output_and_pin(stop=700e-9, settle=0.0):
    """IF output of a receive gain GAIN and its pin, under LO leakage, an offset and a drift."""
    time, _, pin, f_rf = branch_and_pin(stop)
    output = GAIN * A_PIN * np.cos(2 * math.pi * F_RECEIVED * time + 0.7)
    output *= 1.0 - settle * np.exp(-time / 20e-9)
    output += 2e-3 * np.sin(2 * math.pi * F_LO * time) + 0.53 + 1e-3 * time / stop
    return time, output, pin, f_rf


def test_receive_gain_known_answer():
    time, output, pin, f_rf = output_and_pin()
    gain = model.receive_gain(time, output, pin, F_RECEIVED, f_rf, F_LO, T_GM, 1)
    assert gain == pytest.approx(GAIN, rel=2e-3)


def test_receive_gain_tells_gains_apart():
    time, output, pin, f_rf = output_and_pin()
    high = model.receive_gain(time, output, pin, F_RECEIVED, f_rf, F_LO, T_GM, 1)
    low = model.receive_gain(time, 0.5 * output, pin, F_RECEIVED, f_rf, F_LO, T_GM, 1)
    assert high / low == pytest.approx(2.0, rel=2e-3)


def test_receive_gain_sees_an_unsettled_window():
    time, output, pin, f_rf = output_and_pin(settle=0.5)
    early = model.receive_gain(time, output, pin, F_RECEIVED, f_rf, F_LO, 20e-9, 1)
    late = model.receive_gain(time, output, pin, F_RECEIVED, f_rf, F_LO, 150e-9, 1)
    assert early < 0.99 * GAIN
    assert late == pytest.approx(GAIN, rel=2e-3)


def test_receive_gain_with_swapped_records_fails():
    time, output, pin, f_rf = output_and_pin()
    with pytest.raises(MeasureError):
        model.receive_gain(time, pin, output, F_RECEIVED, f_rf, F_LO, T_GM, 1)


def test_receive_gain_without_a_tone_fails():
    time, output, pin, f_rf = output_and_pin()
    with pytest.raises(MeasureError):
        model.receive_gain(time, output, np.zeros_like(pin), F_RECEIVED, f_rf, F_LO, T_GM, 1)


def test_receive_gain_past_the_record_fails():
    time, output, pin, f_rf = output_and_pin(stop=600e-9)
    with pytest.raises(MeasureError):
        model.receive_gain(time, output, pin, F_RECEIVED, f_rf, F_LO, T_GM, 1)


def test_receive_gain_of_a_garbled_record_fails():
    time, output, pin, f_rf = output_and_pin()
    output[6000] = float("nan")
    with pytest.raises(MeasureError):
        model.receive_gain(time, output, pin, F_RECEIVED, f_rf, F_LO, T_GM, 1)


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
