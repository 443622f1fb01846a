# ==============================================================================
# test_nf.py   known-answer and failure tests of the noise-figure arithmetic
# ==============================================================================
import math

import numpy as np
import pytest

from applmv_meas.measure import MeasureError
from applmv_meas.nf import (BOLTZMANN, T0, dsb_noise_figure, folded_factor,
                            fundamental_amplitude, gate_output_density, if_factor, on_shares,
                            read_noise, source_density, switching_gain, to_db, worst_state)


def flat(harmonics, density=1e-22):
    return {k: (density, density) for k in harmonics}


# ------------------------------------------------------------------------------
# folding
# ------------------------------------------------------------------------------
def test_noiseless_mixer_without_harmonics_is_one():
    assert folded_factor(flat([1]), (1e-22, 1e-22)) == 1.0


def test_noiseless_mixer_to_fifth_harmonic():
    assert folded_factor(flat([1, 3, 5]), (1e-22, 1e-22)) == pytest.approx(
        1 + 1 / 9 + 1 / 25, rel=1e-12)


def test_noiseless_mixer_over_all_odd_harmonics_is_pi_squared_over_8():
    # the tail beyond k is about 1 / (2 k)
    harmonics = range(1, 400001, 2)
    factor = folded_factor(flat(harmonics), (1e-22, 1e-22))
    assert factor == pytest.approx(math.pi ** 2 / 8, abs=2e-6)
    assert factor < math.pi ** 2 / 8


def test_sidebands_add_and_harmonics_weigh_by_inverse_square():
    total = {1: (3e-22, 5e-22), 3: (9e-22, 27e-22)}
    source = (1e-22, 3e-22)
    assert folded_factor(total, source) == pytest.approx((8 + 36 / 9) / 4, rel=1e-12)


def test_order_of_harmonics_does_not_matter():
    total = {5: (25e-22, 25e-22), 1: (2e-22, 2e-22), 3: (9e-22, 9e-22)}
    assert folded_factor(total, (1e-22, 1e-22)) == pytest.approx(4.0, rel=1e-12)


@pytest.mark.parametrize("total, source, message", [
    ({}, (1e-22, 1e-22), "no harmonics"),
    ({3: (1e-22, 1e-22)}, (1e-22, 1e-22), "fundamental"),
    ({1: (1e-22, 1e-22), 2: (1e-22, 1e-22)}, (1e-22, 1e-22), "odd"),
    ({1: (1e-22, 1e-22), 3.0: (1e-22, 1e-22)}, (1e-22, 1e-22), "odd"),
    ({1: (1e-22, math.nan)}, (1e-22, 1e-22), "not finite"),
    ({1: (1e-22, None)}, (1e-22, 1e-22), "not a number"),
    ({1: (1e-22,)}, (1e-22, 1e-22), "sideband"),
    ({1: (1e-22, -1e-22)}, (1e-22, 1e-22), "negative"),
    ({1: (1e-22, 1e-22)}, (0.0, 0.0), "no noise"),
    ({1: (1e-22, 1e-22)}, (math.nan, 1e-22), "not finite"),
    ({1: (1e-22, 1e-22)}, None, "sideband"),
    ({1: (1e-22, 1e-22)}, (2e-22, 1e-22), "exceeds"),
])
def test_bad_folding_inputs_fail(total, source, message):
    with pytest.raises(MeasureError, match=message):
        folded_factor(total, source)


# ------------------------------------------------------------------------------
# IF part and the figure
# ------------------------------------------------------------------------------
def test_source_density_at_t0():
    assert source_density() == pytest.approx(4 * 1.380649e-23 * 290 * 50, rel=1e-12)
    assert source_density(100, 300) == pytest.approx(4 * BOLTZMANN * 300 * 100, rel=1e-12)
    assert T0 == 290.0


def test_if_factor_refers_through_gain_and_both_sidebands():
    assert if_factor(4e-16, 10.0, 1e-18) == pytest.approx(2.0, rel=1e-12)
    assert if_factor(4e-16, 10.0, 1e-18, sideband_ratio=3.0) == pytest.approx(1.0, rel=1e-12)
    assert if_factor(0.0, 10.0, 1e-18) == 0.0


@pytest.mark.parametrize("args, message", [
    ((math.nan, 10.0, 1e-18), "not finite"),
    ((None, 10.0, 1e-18), "not a number"),
    ((1e-16, 0.0, 1e-18), "zero"),
    ((1e-16, -3.0, 1e-18), "negative"),
    ((1e-16, math.inf, 1e-18), "not finite"),
    ((1e-16, 10.0, 0.0), "zero"),
])
def test_bad_if_inputs_fail(args, message):
    with pytest.raises(MeasureError, match=message):
        if_factor(*args)


def test_db():
    assert to_db(10.0) == pytest.approx(10.0, rel=1e-12)
    assert to_db(2.0) == pytest.approx(3.0103, abs=1e-4)
    with pytest.raises(MeasureError):
        to_db(0.0)
    with pytest.raises(MeasureError):
        to_db(math.nan)


def test_figure_of_one_state_adds_rf_and_if_parts():
    # RF: total twice the source at the fundamental only. IF: 4e-16 V^2/Hz
    # against gain 10 and 1e-18 V^2/Hz in each of two equal sidebands.
    figure = dsb_noise_figure({1: (2e-22, 2e-22)}, (1e-22, 1e-22), 4e-16, 10.0, 1e-18)
    assert figure["rf"] == pytest.approx(2.0, rel=1e-12)
    assert figure["if"] == pytest.approx(2.0, rel=1e-12)
    assert figure["total"] == pytest.approx(4.0, rel=1e-12)
    assert to_db(figure["total"]) == pytest.approx(6.0206, abs=1e-4)


def test_figure_takes_sideband_ratio_from_the_source_part():
    # the lower sideband carries three times the upper one's source noise
    figure = dsb_noise_figure({1: (3e-22, 1e-22)}, (3e-22, 1e-22), 4e-16, 10.0, 1e-18)
    assert figure["rf"] == pytest.approx(1.0, rel=1e-12)
    assert figure["if"] == pytest.approx(1.0, rel=1e-12)


def test_figure_adds_the_gate_part_through_the_same_gain():
    figure = dsb_noise_figure({1: (2e-22, 2e-22)}, (1e-22, 1e-22), 4e-16, 10.0, 1e-18, 2e-16)
    assert figure["gate"] == pytest.approx(1.0, rel=1e-12)
    assert figure["total"] == pytest.approx(5.0, rel=1e-12)
    assert dsb_noise_figure({1: (2e-22, 2e-22)}, (1e-22, 1e-22), 4e-16, 10.0, 1e-18)["gate"] == 0.0


@pytest.mark.parametrize("gate, message", [
    (-1e-16, "negative"),
    (math.nan, "not finite"),
    (None, "not a number"),
])
def test_bad_gate_density_fails(gate, message):
    with pytest.raises(MeasureError, match=message):
        dsb_noise_figure({1: (2e-22, 2e-22)}, (1e-22, 1e-22), 4e-16, 10.0, 1e-18, gate)


# ------------------------------------------------------------------------------
# gate noise through the switching
# ------------------------------------------------------------------------------
def test_switching_gain_known_answer():
    # 1.3 mA through 480 ohm, 0.5 V of differential gate LO
    assert switching_gain(0.624, 0.5) == pytest.approx(2 / math.pi * 0.624 / 0.5, rel=1e-12)
    assert switching_gain(0.624, 0.5) == pytest.approx(0.794501, rel=1e-6)
    assert switching_gain(0.624, 1.0) == pytest.approx(switching_gain(0.624, 0.5) / 2, rel=1e-12)


def test_switching_gain_matches_a_hard_switched_pair():
    # i1 - i2 is +I where v(p1) - v(p2) > 0 and -I elsewhere. A slow gate
    # offset moves its mean, and that slope over RL is the switching gain.
    current, load, amplitude, offset = 1.3e-3, 480.0, 0.5, 5e-3
    phase = np.linspace(0.0, 2.0 * math.pi, 2_000_001)[:-1]
    drain = [current * np.sign(amplitude * np.sin(phase) + sign * offset).mean()
             for sign in (1, -1)]
    slope = (drain[0] - drain[1]) / (2 * offset) * load
    assert slope == pytest.approx(switching_gain(current * load, amplitude), rel=1e-3)


def test_gate_output_density_known_answer():
    assert gate_output_density(1e-17, 0.8, 0.7) == pytest.approx(3.136e-18, rel=1e-12)
    assert gate_output_density(0.0, 0.8, 0.7) == 0.0


@pytest.mark.parametrize("call, message", [
    (lambda: switching_gain(-0.624, 0.5), "negative"),
    (lambda: switching_gain(0.624, -0.5), "negative"),
    (lambda: switching_gain(0.624, 0.0), "zero"),
    (lambda: switching_gain(math.nan, 0.5), "not finite"),
    (lambda: switching_gain("0.6x", 0.5), "not a number"),
    (lambda: gate_output_density(-1e-17, 0.8, 0.7), "negative"),
    (lambda: gate_output_density(1e-17, 0.0, 0.7), "zero"),
    (lambda: gate_output_density(1e-17, 0.8, None), "not a number"),
])
def test_bad_switching_inputs_fail(call, message):
    with pytest.raises(MeasureError, match=message):
        call()


# ------------------------------------------------------------------------------
# frozen states
# ------------------------------------------------------------------------------
def test_on_share_known_answer():
    shares = on_shares({"a": (3e-3, 1e-3), "b": (1.3e-3, 0.0)}, minimum=0.7)
    assert shares["a"] == pytest.approx(0.75, rel=1e-12)
    assert shares["b"] == 1.0


@pytest.mark.parametrize("states", [
    {"a": (0.65e-3, 0.65e-3), "b": (1.3e-3, 1e-9)},
    {"a": (1.3e-3, 1e-9), "b": (0.65e-3, 0.65e-3)},
])
def test_an_unfrozen_state_fails_in_either_order(states):
    bad = next(name for name, (on, off) in states.items() if on == off)
    with pytest.raises(MeasureError, match=f"state {bad}: the on device carries 50.0 %"):
        on_shares(states)


def test_swapped_currents_fail():
    with pytest.raises(MeasureError, match="state b"):
        on_shares({"a": (1.3e-3, 1e-9), "b": (1e-9, 1.3e-3)})


@pytest.mark.parametrize("states, message", [
    ({}, "no states"),
    ({"a": None}, "needs the on and the off"),
    ({"a": (1e-3,)}, "needs the on and the off"),
    ({"a": (math.nan, 1e-9)}, "not finite"),
    ({"a": ("1e-3x", 1e-9)}, "not a number"),
    ({"a": (0.0, 0.0)}, "no current"),
    ({"a": (-1e-3, 1e-9)}, "no current"),
])
def test_bad_state_currents_fail(states, message):
    with pytest.raises(MeasureError, match=message):
        on_shares(states)


# ------------------------------------------------------------------------------
# LO amplitude
# ------------------------------------------------------------------------------
def lo_record(amplitude, frequency=2.44e9, cycles=60, seed=3):
    rng = np.random.default_rng(seed)
    time = np.cumsum(rng.uniform(4e-12, 8e-12, int(cycles / frequency / 4e-12)))
    phase = 2 * math.pi * frequency * time + 0.7
    signal = 0.9 + amplitude * np.sin(phase) + 0.04 * np.sin(2 * phase) + 0.02 * np.cos(3 * phase)
    return time, signal


def test_fundamental_amplitude_over_a_part_cycle_window():
    time, signal = lo_record(0.25)
    start = time[0] + 3.3 / 2.44e9
    amplitude = fundamental_amplitude(time, signal, 2.44e9, start, start + 40.37 / 2.44e9)
    assert amplitude == pytest.approx(0.25, rel=1e-3)


def test_fundamental_amplitude_of_a_difference_is_twice_each_gate():
    time, gate = lo_record(0.25)
    other = 2 * 0.9 - gate
    start = time[0] + 1e-9
    amplitude = fundamental_amplitude(time, gate - other, 2.44e9, start, start + 16e-9)
    assert amplitude == pytest.approx(0.5, rel=1e-3)


@pytest.mark.parametrize("change, message", [
    (lambda t, v: (t, v, 2.44e9, t[0] - 1e-9, t[0] + 10e-9), "outside the record"),
    (lambda t, v: (t, v, 2.44e9, t[0] + 1e-9, t[0] + 1.5e-9), "fewer than two LO cycles"),
    (lambda t, v: (t, v, 2.44e9, t[0] + 2e-9, t[0] + 1e-9), "empty window"),
    (lambda t, v: (t, np.where(np.arange(v.size) == 50, np.nan, v), 2.44e9, t[0], t[0] + 10e-9),
     "NaN"),
    (lambda t, v: (t[::20], v[::20], 2.44e9, t[0], t[0] + 10e-9), "too coarse"),
    (lambda t, v: (t[::-1], v, 2.44e9, t[-1], t[-1] + 10e-9), "strictly increasing"),
    (lambda t, v: (t, v[:-1], 2.44e9, t[0], t[0] + 10e-9), "shape"),
    (lambda t, v: (t, v, 0.0, t[0], t[0] + 10e-9), "zero"),
])
def test_bad_amplitude_records_fail(change, message):
    time, signal = lo_record(0.25)
    with pytest.raises(MeasureError, match=message):
        fundamental_amplitude(*change(time, signal))


# ------------------------------------------------------------------------------
# worse state
# ------------------------------------------------------------------------------
def test_worse_state_is_picked_in_either_order():
    assert worst_state({"a": 3.5, "b": 2.0}) == ("a", 3.5)
    assert worst_state({"a": 2.0, "b": 3.5}) == ("b", 3.5)


@pytest.mark.parametrize("figures, message", [
    ({}, "no states"),
    ({"a": 3.0, "b": math.nan}, "NaN"),
    ({"a": math.nan, "b": 3.0}, "NaN"),
    ({"a": 3.0, "b": None}, "no value"),
])
def test_bad_states_fail(figures, message):
    with pytest.raises(MeasureError, match=message):
        worst_state(figures)


# ------------------------------------------------------------------------------
# ngspice noise listings
# ------------------------------------------------------------------------------
LISTING = """\
Index   frequency
frequency = 2.4000000000e+09
inoise_spectrum = 1.0000000000e-09
onoise_n.x1.nr1 = 3.0000000000e-12
onoise_n.x1.nr1_body 1/f noise = 0.0000000000e+00
onoise_n.x1.nr1_body thermal noise = 3.0000000000e-12
onoise_n.xm.nsg13_lv_nmos = 5.0000000000e-12
onoise_n.xm.nsg13_lv_nmos_idid = 3.0000000000e-12
onoise_n.xm.nsg13_lv_nmos_igig = 4.0000000000e-12
onoise_rrf = 1.2000000000e-11
onoise_rrf_1overf = 0.0000000000e+00
onoise_rrf_thermal = 1.2000000000e-11
onoise_spectrum = 1.3341664064e-11
"""


def test_reads_device_parts(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text(LISTING)
    frequency, total, devices = read_noise(path)
    assert frequency == 2.4e9
    assert total == pytest.approx(1.78e-22, rel=1e-9)
    assert set(devices) == {"n.x1.nr1", "n.xm.nsg13_lv_nmos", "rrf"}
    assert devices["n.xm.nsg13_lv_nmos"] == pytest.approx(25e-24, rel=1e-12)
    assert devices["rrf"] == pytest.approx(144e-24, rel=1e-12)


def test_missing_listing_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        read_noise(tmp_path / "noise.txt")


@pytest.mark.parametrize("old, new, message", [
    ("onoise_spectrum = 1.3341664064e-11", "", "no onoise_spectrum"),
    ("frequency = 2.4000000000e+09", "", "no frequency"),
    ("onoise_spectrum = 1.3341664064e-11", "onoise_spectrum = 2.0e-11", "add up"),
    ("onoise_rrf = 1.2000000000e-11", "onoise_rrf = nan", "not finite"),
    ("onoise_rrf = 1.2000000000e-11", "onoise_rrf = 1.2e-11x", "not a number"),
])
def test_garbled_listing_fails(tmp_path, old, new, message):
    path = tmp_path / "noise.txt"
    path.write_text(LISTING.replace(old, new))
    with pytest.raises(MeasureError, match=message):
        read_noise(path)


def test_listing_without_device_parts_fails(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text("frequency = 2.4e9\ninoise_spectrum = 1e-9\nonoise_spectrum = 1e-11\n")
    with pytest.raises(MeasureError, match="no device"):
        read_noise(path)
