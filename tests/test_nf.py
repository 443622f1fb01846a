# ==============================================================================
# test_nf.py   known-answer and failure tests of the noise-figure arithmetic
# ==============================================================================
import math

import pytest

from applmv_meas.measure import MeasureError
from applmv_meas.nf import (BOLTZMANN, T0, dsb_noise_figure, folded_factor, if_factor,
                            read_noise, source_density, to_db, worst_state)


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
