# ==============================================================================
# test_measure.py   known-answer and failure tests of the measurements
# ==============================================================================
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from applmv_meas import bench, rx
from applmv_meas.measure import (MeasureError, dbm_to_peak_volts, lo_frequency, mean_over,
                                 peak_volts_to_dbm, phasor, read_wrdata, tone, trapezoidal_lo, worst)

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"


# ------------------------------------------------------------------------------
# helpers
# ------------------------------------------------------------------------------
def uneven_time(t_start, t_stop, step_min, step_max, seed):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(step_min, step_max, int((t_stop - t_start) / step_min) + 2)
    time = t_start + np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < t_stop]
    return np.append(time, t_stop)


def write_wrdata(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    header = " ".join(f"{name:<17s}" for name in names)
    np.savetxt(path, data, fmt="% .10e", delimiter=" ", header=header, comments=" ")


def db(ratio):
    return 20.0 * math.log10(ratio)


def trapezoidal_phase(time, frequency):
    """Phase of an LC oscillation integrated by the trapezoidal rule, which
    advances 2 atan(w h / 2) over each step h."""
    advance = 2.0 * np.arctan(np.pi * frequency * np.diff(time))
    return np.concatenate(([0.0], np.cumsum(advance)))


# ------------------------------------------------------------------------------
# reading ngspice files
# ------------------------------------------------------------------------------
def test_reads_ngspice_wrdata():
    # ngspice output of 1 mV at 1 MHz on rf_in and a 2 kohm load on 1.2 V
    time, (supply, rf) = read_wrdata(CASES / "wrdata_rc.dat", ["i(vvdd_src)", "v(rf_in)"])
    assert time.size == 59
    assert time[0] == 0.0
    assert time[1] == pytest.approx(3e-11, rel=1e-9)
    assert np.all(supply == -6e-4)
    assert np.max(np.abs(rf - 1e-3 * np.sin(2 * np.pi * 1e6 * time))) < 1e-12


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        read_wrdata(tmp_path / "rx.dat", ["v(if_p)"])


def test_missing_column_fails():
    with pytest.raises(MeasureError, match="no column"):
        read_wrdata(CASES / "wrdata_rc.dat", ["v(if_p)"])


def garbled_copy(tmp_path, line_number, text):
    lines = (CASES / "wrdata_rc.dat").read_text().splitlines()
    lines[line_number] = text
    path = tmp_path / "garbled.dat"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_garbled_line_fails(tmp_path):
    path = garbled_copy(tmp_path, 10, " 2.7e-10  0.0001x  1.0e-9 -6.0e-04")
    with pytest.raises(MeasureError, match="not a number"):
        read_wrdata(path, ["v(rf_in)"])


def test_nan_fails(tmp_path):
    path = garbled_copy(tmp_path, 10, " 2.7e-10  nan  1.0e-9 -6.0e-04")
    with pytest.raises(MeasureError, match="NaN"):
        read_wrdata(path, ["v(rf_in)"])


def test_short_row_fails(tmp_path):
    path = garbled_copy(tmp_path, 10, " 2.7e-10  1.0e-9 -6.0e-04")
    with pytest.raises(MeasureError, match="fields"):
        read_wrdata(path, ["v(rf_in)"])


def test_time_going_back_fails(tmp_path):
    path = garbled_copy(tmp_path, 10, " 1.0e-12  0.0  1.0e-9 -6.0e-04")
    with pytest.raises(MeasureError, match="strictly increasing"):
        read_wrdata(path, ["v(rf_in)"])


def test_too_few_points_fails(tmp_path):
    lines = (CASES / "wrdata_rc.dat").read_text().splitlines()[:6]
    path = tmp_path / "short.dat"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="at least"):
        read_wrdata(path, ["v(rf_in)"])


# ------------------------------------------------------------------------------
# IF tone
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("frequency", [2.2e6, 2.0e6])
def test_tone_with_lo_residue(frequency):
    # 6 mV tone under a 50 mV LO residue at 2.4 GHz and a DC offset
    amplitude = 6e-3
    time = uneven_time(0.0, 2.7e-6, 4e-12, 14e-12, seed=3)
    signal = (0.02 + amplitude * np.sin(2 * np.pi * frequency * time + 0.7)
              + 0.05 * np.sin(2 * np.pi * 2.4e9 * time + 0.3))

    found, level = tone(time, signal, 0.5e-6, 2.5e-6, 0.5e6, 10e6)
    assert abs(found - frequency) < 5e3
    assert abs(db(level / amplitude)) < 0.1


def test_tone_window_outside_record_fails():
    time = uneven_time(0.0, 1e-6, 5e-12, 15e-12, seed=4)
    signal = np.sin(2 * np.pi * 2e6 * time)
    with pytest.raises(MeasureError, match="outside the record"):
        tone(time, signal, 0.5e-6, 2.5e-6, 0.5e6, 10e6)


# ------------------------------------------------------------------------------
# LO frequency
# ------------------------------------------------------------------------------
def test_lo_frequency_uneven_steps():
    time = uneven_time(0.0, 60e-9, 2e-12, 10e-12, seed=5)
    signal = 1.2 + 0.3 * np.sin(2 * np.pi * 2.45e9 * time)
    assert abs(lo_frequency(time, signal) / 2.45e9 - 1) < 100e-6


def test_lo_frequency_counts_last_cycles():
    # 2.30 GHz during the first 30 ns, then 2.45 GHz, phase continuous
    time = uneven_time(0.0, 80e-9, 2e-12, 10e-12, seed=6)
    switch = 30e-9
    phase = np.where(time < switch, 2.30e9 * time, 2.30e9 * switch + 2.45e9 * (time - switch))
    signal = 0.3 * np.sin(2 * np.pi * phase)
    assert abs(lo_frequency(time, signal) / 2.45e9 - 1) < 100e-6


def test_lo_frequency_too_few_crossings_fails():
    time = uneven_time(0.0, 20e-9, 2e-12, 10e-12, seed=7)
    signal = 0.3 * np.sin(2 * np.pi * 2.45e9 * time)
    with pytest.raises(MeasureError, match="crossings"):
        lo_frequency(time, signal, cycles=100)


def test_trapezoidal_lo_restores_the_frequency():
    # 2.44 GHz integrated at 7.9 to 8 ps reads about 0.12 % low before the correction
    time = uneven_time(0.0, 80e-9, 7.9e-12, 8.0e-12, seed=11)
    signal = 0.3 * np.sin(trapezoidal_phase(time, 2.44e9))
    counted = lo_frequency(time, signal)
    assert counted / 2.44e9 - 1 < -1e-3

    corrected = trapezoidal_lo(time, counted, time[-1] - 100 / counted, time[-1])
    assert abs(corrected / 2.44e9 - 1) < 10e-6


def test_trapezoidal_lo_uses_the_window_step():
    # 10 ps steps before 40 ns, 5 ps after, counted over the last 100 cycles
    time = np.concatenate((10e-12 * np.arange(4000), 40e-9 + 5e-12 * np.arange(10001)))
    signal = 0.3 * np.sin(trapezoidal_phase(time, 2.70e9))
    counted = lo_frequency(time, signal)
    corrected = trapezoidal_lo(time, counted, time[-1] - 100 / counted, time[-1])
    assert abs(corrected / 2.70e9 - 1) < 5e-6


def test_trapezoidal_lo_bad_input_fails():
    time = np.linspace(0.0, 10e-9, 1001)
    with pytest.raises(MeasureError, match="not positive"):
        trapezoidal_lo(time, -2.44e9, 5e-9, 10e-9)
    with pytest.raises(MeasureError, match="not positive"):
        trapezoidal_lo(time, float("nan"), 5e-9, 10e-9)
    with pytest.raises(MeasureError, match="outside the record"):
        trapezoidal_lo(time, 2.44e9, 5e-9, 12e-9)
    with pytest.raises(MeasureError, match="strictly increasing"):
        trapezoidal_lo(time[::-1], 2.44e9, 5e-9, 10e-9)


# ------------------------------------------------------------------------------
# power conversions
# ------------------------------------------------------------------------------
def test_minus_50_dbm_is_1_mv():
    assert dbm_to_peak_volts(-50.0) == pytest.approx(1.00e-3, rel=1e-12)
    assert peak_volts_to_dbm(1.00e-3) == pytest.approx(-50.0, abs=1e-12)


def test_power_uses_resistance():
    assert dbm_to_peak_volts(-50.0, r=200.0) == pytest.approx(2.00e-3, rel=1e-12)
    assert peak_volts_to_dbm(2.00e-3, r=200.0) == pytest.approx(-50.0, abs=1e-12)


# ------------------------------------------------------------------------------
# worst case
# ------------------------------------------------------------------------------
def test_worst_both_orders():
    assert worst([18.5, 21.25, 19.0], "min") == 18.5
    assert worst([19.0, 21.25, 18.5], "min") == 18.5
    assert worst([-9.5, -12.0], "max") == -9.5
    assert worst([-12.0, -9.5], "max") == -9.5


def test_worst_fails_on_empty_nan_or_sense():
    with pytest.raises(MeasureError):
        worst([], "min")
    with pytest.raises(MeasureError, match="NaN"):
        worst([1.0, float("nan")], "max")
    with pytest.raises(MeasureError, match="sense"):
        worst([1.0, 2.0], "lowest")


# ------------------------------------------------------------------------------
# time-weighted mean
# ------------------------------------------------------------------------------
def test_mean_over_ramp_and_steps():
    time = uneven_time(0.0, 1e-6, 1e-9, 7e-9, seed=8)
    assert mean_over(time, 2e6 * time + 1.0, 0.2e-6, 0.6e-6) == pytest.approx(1.8, rel=1e-12)

    # 1 mA for 1 us then 3 mA for 3 us, sampled at the corners only
    time = np.array([0.0, 1e-6, 1e-6 + 1e-15, 4e-6])
    current = np.array([1e-3, 1e-3, 3e-3, 3e-3])
    assert mean_over(time, current, 0.0, 4e-6) == pytest.approx(2.5e-3, rel=1e-6)


def test_mean_over_outside_record_fails():
    time = np.linspace(0.0, 1e-6, 101)
    with pytest.raises(MeasureError, match="outside the record"):
        mean_over(time, time, 0.5e-6, 1.5e-6)
    with pytest.raises(MeasureError, match="outside the record"):
        mean_over(time, time, -0.1e-6, 0.5e-6)


# ------------------------------------------------------------------------------
# tone phasor
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("amplitude, phase", [(1.0e-3, 0.7), (3.0e-3, -2.1)])
def test_phasor_amplitude_and_phase(amplitude, phase):
    # steps as a simulation at a binding 10 ps maximum step takes them
    time = uneven_time(0.2e-6, 1.2e-6, 9.5e-12, 10e-12, seed=4)
    frequency = 2.442e9
    signal = (amplitude * np.cos(2 * np.pi * frequency * time + phase) + 0.4
              + 0.05 * amplitude * np.cos(2 * np.pi * (frequency - 10e6) * time))
    value = phasor(time, signal, 0.3e-6, 1.1e-6, frequency)
    assert abs(abs(value) / amplitude - 1) < 2e-3
    assert abs(np.angle(value * np.exp(-1j * phase))) < 2e-3


def test_phasor_of_a_sine_lags_a_quarter_turn():
    time = np.linspace(0.0, 0.5e-6, 60001)
    value = phasor(time, np.sin(2 * np.pi * 1e9 * time), 0.1e-6, 0.4e-6, 1e9)
    assert abs(np.angle(value) + np.pi / 2) < 1e-3


def test_phasor_bad_input_fails():
    time = np.linspace(0.0, 0.5e-6, 60001)
    signal = np.sin(2 * np.pi * 1e9 * time)
    with pytest.raises(MeasureError, match="not positive"):
        phasor(time, signal, 0.1e-6, 0.4e-6, -1e9)
    with pytest.raises(MeasureError, match="fewer than 4 cycles"):
        phasor(time, signal, 0.1e-6, 0.1e-6 + 2e-9, 1e9)
    with pytest.raises(MeasureError, match="outside the record"):
        phasor(time, signal, 0.1e-6, 0.6e-6, 1e9)


# ------------------------------------------------------------------------------
# receive bench script
# ------------------------------------------------------------------------------
F_LO = 2.44e9
F_IF = 2.0e6
T_TONE = 0.5e-6
RF_PEAK = 1.0e-3
IF_PEAK = 12e-3
LEAK_DBM = -60.0
LEAK2_DBM = -75.0
IDD = 1.48e-3
Z_IN = 100.0 - 30.0j


def source_emf(z_in=Z_IN):
    """EMF amplitude that puts RF_PEAK on a pin of impedance z_in."""
    return RF_PEAK * abs(z_in + 50.0) / abs(z_in)


def pin_wave(time, z_in=Z_IN, frequency=F_LO + F_IF):
    """Pin voltage of a 50-ohm source a sin(w (t - T_TONE)) on z_in."""
    omega = 2 * np.pi * frequency
    emf = source_emf(z_in) * np.exp(-1j * (omega * T_TONE + np.pi / 2))
    return np.real(emf * z_in / (z_in + 50.0) * np.exp(1j * omega * time))


def reflection_db(z_in):
    return db(abs((z_in - 50.0) / (z_in + 50.0)))


def write_rx_records(directory):
    leak = dbm_to_peak_volts(LEAK_DBM)
    leak2 = dbm_to_peak_volts(LEAK2_DBM)

    # An LO integrated by the trapezoidal rule at about 8 ps, so that it runs
    # 0.12 % slow. The leakage is three times larger before 0.35 us, as if
    # still starting up.
    time = uneven_time(0.3e-6, T_TONE, 7.8e-12, 8.0e-12, seed=9)
    phase = trapezoidal_phase(time, F_LO)
    swing = 0.25 * np.sin(phase)
    start_up = np.where(time < 0.35e-6, 3.0, 1.0)
    write_wrdata(directory / "rx_lo.dat", {
        "time": time,
        "v(t1)": 1.2 + swing,
        "v(t2)": 1.2 - swing,
        "v(rf_in)": start_up * (leak * np.sin(phase + 1.0) + leak2 * np.sin(2 * phase + 0.2)),
    })

    # The record starts late to keep the file small; the window is 1.0 to 3.0 us.
    time = uneven_time(0.95e-6, 3.02e-6, 19.5e-12, 20e-12, seed=10)
    half = 0.5 * IF_PEAK * np.sin(2 * np.pi * F_IF * time + 0.4)
    write_wrdata(directory / "rx.dat", {
        "time": time,
        "v(if_p)": 0.55 + half,
        "v(if_n)": 0.55 - half,
        "v(rf_in)": pin_wave(time) + leak * np.sin(2 * np.pi * F_LO * time + 1.0),
        "i(vdd_src)": -IDD + 20e-6 * np.sin(2 * np.pi * 32e6 * time),
    })


def rx_figures(directory, capsys, *extra):
    status = rx.main([str(directory), "--t-tone", str(T_TONE), "--f-rf", str(F_LO + F_IF),
                      "--a-emf", str(source_emf()), *extra])
    output = capsys.readouterr().out.splitlines()
    assert status == 0
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in output}


def test_rx_figures(tmp_path, capsys):
    write_rx_records(tmp_path)
    figures = rx_figures(tmp_path, capsys)
    assert list(figures) == ["if_mhz", "gain_db", "idd_ma", "lo_leak_dbm", "lo_ghz", "s11_rx_db"]
    assert abs(figures["if_mhz"] - 2.0) < 0.005
    assert abs(figures["gain_db"] - db(IF_PEAK / RF_PEAK)) < 0.01
    assert figures["idd_ma"] == pytest.approx(1.48, abs=0.002)
    assert abs(figures["lo_leak_dbm"] - LEAK_DBM) < 0.1
    assert abs(figures["lo_ghz"] * 1e9 / F_LO - 1) < 10e-6
    assert abs(figures["s11_rx_db"] - reflection_db(Z_IN)) < 0.05


@pytest.mark.parametrize("z_in", [100.0, 20.0, 30.0 + 40.0j])
def test_rx_match_at_tone(tmp_path, capsys, z_in):
    write_rx_records(tmp_path)
    time, (if_p, if_n, _, supply) = read_wrdata(tmp_path / "rx.dat",
                                                ["v(if_p)", "v(if_n)", "v(rf_in)", "i(vdd_src)"])
    write_wrdata(tmp_path / "rx.dat", {"time": time, "v(if_p)": if_p, "v(if_n)": if_n,
                                       "v(rf_in)": pin_wave(time, z_in), "i(vdd_src)": supply})
    status = rx.main([str(tmp_path), "--t-tone", str(T_TONE), "--f-rf", str(F_LO + F_IF),
                      "--a-emf", str(source_emf(z_in))])
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert status == 0
    assert abs(float(figures["s11_rx_db"]) - reflection_db(z_in)) < 0.05


def test_match_at_tone_sees_the_sign_and_the_tone_time():
    time = np.linspace(0.4e-6, 1.6e-6, 240001)
    pin = pin_wave(time, 100.0)
    good = rx.match_at_tone(time, pin, 0.5e-6, 1.5e-6, F_LO + F_IF, source_emf(100.0), T_TONE)
    assert abs(good - reflection_db(100.0)) < 0.05
    inverted = rx.match_at_tone(time, -pin, 0.5e-6, 1.5e-6, F_LO + F_IF, source_emf(100.0), T_TONE)
    assert inverted > 5.0
    late = rx.match_at_tone(time, pin, 0.5e-6, 1.5e-6, F_LO + F_IF, source_emf(100.0), T_TONE + 0.1e-9)
    assert abs(late - good) > 3.0
    with pytest.raises(MeasureError, match="not positive"):
        rx.match_at_tone(time, pin, 0.5e-6, 1.5e-6, F_LO + F_IF, 0.0, T_TONE)


def test_rx_fails_without_lo_record(tmp_path, capsys):
    write_rx_records(tmp_path)
    (tmp_path / "rx_lo.dat").unlink()
    status = rx.main([str(tmp_path), "--t-tone", str(T_TONE), "--f-rf", str(F_LO + F_IF),
                      "--a-emf", str(source_emf())])
    assert status != 0
    assert "rx_lo.dat" in capsys.readouterr().err


def test_rx_command_exits_nonzero(tmp_path):
    result = subprocess.run(
        [sys.executable, "-m", "applmv_meas.rx", str(tmp_path / "none"),
         "--t-tone", "5e-7", "--f-rf", "2.442e9"],
        cwd=ROOT, capture_output=True, text=True, check=False)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "no such file" in result.stderr


def test_rx_reads_tone_file(tmp_path, capsys):
    write_rx_records(tmp_path)
    (tmp_path / "rx_tone.txt").write_text(f"f_rf = {F_LO + F_IF:.10e}\na_emf = {source_emf():.10e}\n")
    status = rx.main([str(tmp_path), "--t-tone", str(T_TONE)])
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert status == 0
    assert abs(float(figures["if_mhz"]) - 2.0) < 0.005
    assert abs(float(figures["s11_rx_db"]) - reflection_db(Z_IN)) < 0.05


def test_rx_fails_without_tone_file(tmp_path, capsys):
    write_rx_records(tmp_path)
    assert rx.main([str(tmp_path), "--t-tone", str(T_TONE)]) == 1
    assert "rx_tone.txt" in capsys.readouterr().err


def test_rx_fails_without_source_emf(tmp_path, capsys):
    write_rx_records(tmp_path)
    (tmp_path / "rx_tone.txt").write_text(f"f_rf = {F_LO + F_IF:.10e}\nt_tone = {T_TONE:.6e}\n")
    assert rx.main([str(tmp_path)]) == 1
    assert "no a_emf line" in capsys.readouterr().err


def test_rx_reads_tone_time(tmp_path, capsys):
    # The IF record starts at 0.95 us, so a tone time read as zero would fail.
    write_rx_records(tmp_path)
    (tmp_path / "rx_tone.txt").write_text(
        f"f_rf = {F_LO + F_IF:.10e}\nt_tone = {T_TONE:.6e}\na_emf = {source_emf():.10e}\n")
    status = rx.main([str(tmp_path)])
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert status == 0
    assert abs(float(figures["gain_db"]) - db(IF_PEAK / RF_PEAK)) < 0.1


def test_rx_fails_without_tone_time(tmp_path, capsys):
    write_rx_records(tmp_path)
    (tmp_path / "rx_tone.txt").write_text(f"f_rf = {F_LO + F_IF:.10e}\na_emf = {source_emf():.10e}\n")
    assert rx.main([str(tmp_path)]) == 1
    assert "no t_tone line" in capsys.readouterr().err


def test_rx_garbled_tone_time_fails(tmp_path, capsys):
    write_rx_records(tmp_path)
    (tmp_path / "rx_tone.txt").write_text(
        f"f_rf = {F_LO + F_IF:.10e}\nt_tone = 5e-7x\na_emf = {source_emf():.10e}\n")
    assert rx.main([str(tmp_path)]) == 1
    assert "t_tone is not a number" in capsys.readouterr().err


def test_rx_match_uses_the_applied_tone(tmp_path, capsys):
    # The source runs 3.4 kHz above the nominal tone, as a six-digit
    # substitution left it. Read at the nominal frequency the pin phasor turns
    # by 1.8 degrees at the window's centre and the match reads dB off.
    z_in = 60.0 - 10.0j
    applied = F_LO + F_IF + 3.4e3
    write_rx_records(tmp_path)
    time, (if_p, if_n, _, supply) = read_wrdata(tmp_path / "rx.dat",
                                                ["v(if_p)", "v(if_n)", "v(rf_in)", "i(vdd_src)"])
    write_wrdata(tmp_path / "rx.dat", {"time": time, "v(if_p)": if_p, "v(if_n)": if_n,
                                       "v(rf_in)": pin_wave(time, z_in, applied), "i(vdd_src)": supply})
    (tmp_path / "rx_tone.txt").write_text(
        f"f_nominal = {F_LO + F_IF:.10e}\nf_rf = {applied:.10e}\nt_tone = {T_TONE:.6e}\n"
        f"a_emf = {source_emf(z_in):.10e}\n")
    assert rx.main([str(tmp_path)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert abs(float(figures["s11_rx_db"]) - reflection_db(z_in)) < 0.05

    assert rx.main([str(tmp_path), "--f-rf", str(F_LO + F_IF)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert abs(float(figures["s11_rx_db"]) - reflection_db(z_in)) > 0.5


def test_pin_amplitude_is_exact_on_a_20_ps_record():
    # Resampling this record onto a grid reads about 0.05 dB low.
    time = uneven_time(0.5e-6, 2.5e-6, 19.5e-12, 20e-12, seed=12)
    pin = RF_PEAK * np.sin(2 * np.pi * (F_LO + F_IF) * time + 0.3)
    amplitude = rx.pin_amplitude(time, pin, 0.5e-6, 2.5e-6, F_LO + F_IF)
    assert abs(db(amplitude / RF_PEAK)) < 0.005
    with pytest.raises(MeasureError, match="no tone"):
        rx.pin_amplitude(time, 0 * pin, 0.5e-6, 2.5e-6, F_LO + F_IF)


# ------------------------------------------------------------------------------
# receive transient of the command benches
# ------------------------------------------------------------------------------
GAIN_NAMES = ["v(t1)", "v(t2)", "v(p1)", "v(p2)", "v(xdut.d1)", "v(xdut.d2)", "v(rf_in)",
              "v(if_p)", "v(if_n)"]


def write_gain_record(directory, f_lo=2.44e9, if_peak=12e-3, drain_peak=20e-3, gate_peak=0.4,
                      drop=0.3, lo_shift=0.0, lo_swing=0.0, stop=None):
    """Receive record whose LO moves by lo_shift at the tone, so the IF is F_IF - lo_shift,
    and then swings by lo_swing at the IF."""
    if stop is None:
        stop = bench.T_WINDOW + bench.IF_CYCLES / (bench.IF_LOW * bench.F_IF)
    time = uneven_time(0.0, stop, 19.5e-12, 20e-12, seed=13)
    f_rf = f_lo + bench.F_IF
    tone_on = time >= bench.T_TONE
    swinging = lo_swing * np.sin(2 * np.pi * (bench.F_IF - lo_shift) * time)
    running = np.where(tone_on, f_lo + lo_shift + swinging, f_lo)
    lo_phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum(running[:-1] * np.diff(time))))

    swing = 0.3 * np.sin(lo_phase)
    gate = 0.5 * gate_peak * np.sin(lo_phase + 0.2)
    rf = np.where(tone_on, RF_PEAK * np.sin(2 * np.pi * f_rf * (time - bench.T_TONE)), 0.0)
    rf += 0.1 * RF_PEAK * np.sin(lo_phase)
    if_wave = np.where(tone_on, np.sin(2 * np.pi * f_rf * time - lo_phase + 0.5), 0.0)
    leak = 2e-3 * np.sin(lo_phase)
    write_wrdata(directory / "rx_gain.dat", {
        "time": time,
        "v(t1)": 1.2 + swing,
        "v(t2)": 1.2 - swing,
        "v(p1)": 0.9 + gate,
        "v(p2)": 0.9 - gate,
        "v(xdut.d1)": 1.2 - 0.5 * drop + swing + 0.5 * drain_peak * if_wave,
        "v(xdut.d2)": 1.2 - 0.5 * drop - swing - 0.5 * drain_peak * if_wave,
        "v(rf_in)": rf,
        "v(if_p)": 0.55 + 0.5 * if_peak * if_wave + leak,
        "v(if_n)": 0.55 - 0.5 * if_peak * if_wave - leak,
    })
    return f_rf


def test_measure_gain_known_answer(tmp_path):
    f_rf = write_gain_record(tmp_path)
    a_emf = 2 * dbm_to_peak_volts(-50.0)
    figures = bench.measure_gain(tmp_path, "rx", f_rf, a_emf)
    assert abs(figures["f_lo"] / 2.44e9 - 1) < 10e-6
    assert abs(db(figures["gain"] / (12e-3 / RF_PEAK))) < 0.01
    assert abs(figures["pin_share"] - RF_PEAK / a_emf) < 0.001 * RF_PEAK / a_emf
    assert abs(db(figures["after"] / (12e-3 / 20e-3))) < 0.01
    assert abs(figures["gate_amplitude"] - 0.4) < 0.001
    assert abs(figures["current_load"] - 0.3) < 1e-4


def test_measure_gain_sees_a_halved_output(tmp_path):
    f_rf = write_gain_record(tmp_path, if_peak=6e-3)
    figures = bench.measure_gain(tmp_path, "rx", f_rf, 2 * dbm_to_peak_volts(-50.0))
    assert abs(db(figures["gain"] / (12e-3 / RF_PEAK)) + 6.02) < 0.01


def test_measure_gain_tone_off_the_lo_fails(tmp_path):
    f_rf = write_gain_record(tmp_path)
    with pytest.raises(bench.BenchError, match="not 2 MHz above the LO"):
        bench.measure_gain(tmp_path, "rx", f_rf + 1e6, 2 * dbm_to_peak_volts(-50.0))


def test_measure_gain_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        bench.measure_gain(tmp_path, "rx", 2.442e9, 2 * dbm_to_peak_volts(-50.0))


@pytest.mark.parametrize("lo_shift", [0.1e6, 0.19e6, -0.19e6])
def test_measure_gain_follows_the_lo_in_the_window(tmp_path, lo_shift):
    # The LO moves after its count before the tone, as at ss_cold, so the IF
    # is found from the LO counted in the window.
    f_rf = write_gain_record(tmp_path, lo_shift=lo_shift)
    figures = bench.measure_gain(tmp_path, "rx", f_rf, 2 * dbm_to_peak_volts(-50.0))
    assert abs(figures["f_lo"] / 2.44e9 - 1) < 10e-6
    assert abs(figures["f_if"] - (bench.F_IF - lo_shift)) < 1e3
    assert abs(db(figures["gain"] / (12e-3 / RF_PEAK))) < 0.01
    assert abs(db(figures["after"] / (12e-3 / 20e-3))) < 0.01


def test_measure_gain_counts_the_lo_over_whole_if_cycles(tmp_path):
    # Counted over its last 1000 cycles in the window, this LO reads the IF
    # 4 kHz high. The swing itself moves the fitted gain by about 0.03 dB, so
    # only the IF is checked here.
    f_rf = write_gain_record(tmp_path, lo_swing=30e3)
    figures = bench.measure_gain(tmp_path, "rx", f_rf, 2 * dbm_to_peak_volts(-50.0))
    assert abs(figures["f_if"] - bench.F_IF) < 400.0


def test_measure_gain_if_far_from_2_mhz_fails(tmp_path):
    f_rf = write_gain_record(tmp_path, lo_shift=0.3e6)
    with pytest.raises(bench.BenchError, match="not near"):
        bench.measure_gain(tmp_path, "rx", f_rf, 2 * dbm_to_peak_volts(-50.0))


def test_measure_gain_short_record_fails(tmp_path):
    f_rf = write_gain_record(tmp_path, stop=bench.T_WINDOW + 0.9 / bench.F_IF)
    with pytest.raises(MeasureError, match="record ends"):
        bench.measure_gain(tmp_path, "rx", f_rf, 2 * dbm_to_peak_volts(-50.0))

