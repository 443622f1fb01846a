# ==============================================================================
# test_h2.py   known-answer and failure tests of the h2 script
# ==============================================================================
import math

import numpy as np
import pytest

from applmv_meas import h2
from applmv_meas.measure import dbm_to_peak_volts

STEP = 4.95e-12
T_STOP = 125e-9


# ------------------------------------------------------------------------------
# records
# ------------------------------------------------------------------------------
def simulated_lo(f_edge, step=STEP):
    """LO at which a trapezoidal run at this step puts the network's view of
    the harmonic at twice the edge."""
    return math.atan(2 * math.pi * f_edge * step) / (2 * math.pi * step)


def write_record(path, f_lo, harmonic_dbm, rise_until=30e-9, growth_db=0.0, seed=1):
    """A tone-free record: the LO and its harmonic at the pin grow over the
    first rise_until, then the harmonic changes by growth_db to the end."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(STEP - 0.05e-12, STEP + 0.05e-12, int(T_STOP / STEP) + 50)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = np.append(time[time < T_STOP], T_STOP)

    envelope = np.clip(time / rise_until, 0.0, 1.0)
    drift = 10 ** (growth_db * np.clip((time - rise_until) / (T_STOP - rise_until), 0.0, 1.0) / 20)
    phase = 2 * math.pi * f_lo * time
    swing = 0.3 * envelope * np.sin(phase)
    harmonic = dbm_to_peak_volts(harmonic_dbm) * envelope ** 2 * drift
    leak = dbm_to_peak_volts(-85.0) * envelope
    rf = harmonic * np.sin(2 * phase + 0.7) + leak * np.sin(phase + 0.3)

    data = np.column_stack([time, 1.2 + swing, 1.2 - swing, rf])
    header = " ".join(f"{name:<17s}" for name in ["time", "v(t1)", "v(t2)", "v(rf_in)"])
    np.savetxt(path, data, fmt="% .10e", header=header, comments=" ")


def write_runs(directory, low_dbm, high_dbm, **options):
    write_record(directory / "h2_low.dat", simulated_lo(h2.EDGES["low"]), low_dbm, **options)
    write_record(directory / "h2_high.dat", simulated_lo(h2.EDGES["high"]), high_dbm, **options)


def figures_of(directory, capsys):
    status = h2.main([str(directory)])
    output = capsys.readouterr()
    assert status == 0, output.err
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in output.out.splitlines()}


def failure_of(directory, capsys):
    status = h2.main([str(directory)])
    output = capsys.readouterr()
    assert status == 1
    assert output.out == ""
    return output.err


# ------------------------------------------------------------------------------
# known answers
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("low_dbm, high_dbm", [(-70.0, -64.0), (-61.5, -73.0)])
def test_takes_the_worse_edge(tmp_path, capsys, low_dbm, high_dbm):
    # The harmonic differs between the two runs, worse at either edge.
    write_runs(tmp_path, low_dbm, high_dbm)
    figures = figures_of(tmp_path, capsys)
    assert abs(figures["lo2_low_dbm"] - low_dbm) < 0.02
    assert abs(figures["lo2_high_dbm"] - high_dbm) < 0.02
    assert abs(figures["lo2_leak_dbm"] - max(low_dbm, high_dbm)) < 0.02


def test_reads_the_edges(tmp_path, capsys):
    write_runs(tmp_path, -66.0, -66.0)
    figures = figures_of(tmp_path, capsys)
    assert abs(figures["h2_low_ghz"] - 4.802) < 0.001
    assert abs(figures["h2_high_ghz"] - 4.966) < 0.001
    # The LO corrected for its own trapezoidal lag lies 0.14 % below the edge,
    # because the network sees the harmonic 0.19 % high.
    for edge in ("low", "high"):
        f_lo = simulated_lo(h2.EDGES[edge])
        expected = f_lo * (1 + (2 * math.pi * f_lo * STEP) ** 2 / 12) / 1e9
        assert abs(figures[f"lo_{edge}_ghz"] / expected - 1) < 20e-6
        assert abs(figures[f"lo_{edge}_ghz"] * 1e9 / h2.EDGES[edge] - 1 + 1.4e-3) < 0.1e-3


def test_start_up_before_the_windows_is_ignored(tmp_path, capsys):
    # The harmonic is smaller and rising before 30 ns.
    write_runs(tmp_path, -64.0, -68.0, rise_until=30e-9)
    figures = figures_of(tmp_path, capsys)
    assert abs(figures["lo2_leak_dbm"] + 64.0) < 0.02
    assert abs(figures["drift_low_db"]) < 0.01


# ------------------------------------------------------------------------------
# failures
# ------------------------------------------------------------------------------
def test_start_up_into_the_windows_fails(tmp_path, capsys):
    write_runs(tmp_path, -64.0, -68.0, rise_until=90e-9)
    assert "not settled" in failure_of(tmp_path, capsys)


def test_drifting_harmonic_fails(tmp_path, capsys):
    write_runs(tmp_path, -64.0, -68.0, growth_db=1.5)
    assert "not settled" in failure_of(tmp_path, capsys)


def test_lo_off_the_edge_fails(tmp_path, capsys):
    write_runs(tmp_path, -64.0, -68.0)
    write_record(tmp_path / "h2_high.dat", 2.44e9, -68.0)
    assert "not at twice the edge" in failure_of(tmp_path, capsys)


def test_missing_run_fails(tmp_path, capsys):
    write_runs(tmp_path, -64.0, -68.0)
    (tmp_path / "h2_high.dat").unlink()
    assert "h2_high.dat" in failure_of(tmp_path, capsys)


def test_garbled_record_fails(tmp_path, capsys):
    write_runs(tmp_path, -64.0, -68.0)
    lines = (tmp_path / "h2_low.dat").read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    (tmp_path / "h2_low.dat").write_text("\n".join(lines) + "\n")
    assert "h2_low.dat" in failure_of(tmp_path, capsys)


def test_short_record_fails(tmp_path, capsys):
    write_runs(tmp_path, -64.0, -68.0)
    lines = (tmp_path / "h2_low.dat").read_text().splitlines()
    (tmp_path / "h2_low.dat").write_text("\n".join(lines[:12000]) + "\n")
    assert "shorter than its two windows" in failure_of(tmp_path, capsys)


def test_no_folder_fails(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert h2.main([]) == 1
    assert "no run folder" in capsys.readouterr().err
