from dataclasses import replace

import numpy as np
import pytest

from lualoopcells.model import check, design
from lualoopcells.model.filters import (alpha_beta_gamma, cancellation_taps, er_gain, er_quantise, estimate,
                                        output_gain)
from lualoopcells.model.loop import pulse_response, realise, scale
from lualoopcells.model.measures import slope_db, sqnr_db, state_peaks
from lualoopcells.model.ntf import ModelError, out_of_band_gain, synthesise_ntf
from lualoopcells.model.simulate import conversion_peaks, convert, held_sine

LARGEST = design.amplitude(design.MAX_INPUT_DBFS)


# NTF
def test_ntf_has_zeros_at_dc_and_the_gain_asked():
    zeros, poles = synthesise_ntf(3, 1.5)
    assert np.allclose(zeros, 1.0)
    assert np.all(np.abs(poles) < 1)
    assert out_of_band_gain(zeros, poles) == pytest.approx(1.5, abs=1e-9)


def test_ntf_gain_rises_with_the_bound():
    assert out_of_band_gain(*synthesise_ntf(3, 2.0)) == pytest.approx(2.0, abs=1e-9)


@pytest.mark.parametrize("poles", [[0.0, 0.5, -0.5], [-0.5, 0.5, 0.0]])
def test_out_of_band_gain_is_the_peak_in_either_order(poles):
    # |NTF(-1)| = 8 / (1 * 0.5 * 1.5) = 10.67, the largest on the circle
    assert out_of_band_gain([1, 1, 1], poles) == pytest.approx(8 / 0.75, rel=1e-9)


@pytest.mark.parametrize("obg", [1.0, 0.9, float("nan")])
def test_out_of_band_gain_at_or_below_one_fails(obg):
    with pytest.raises(ModelError, match="out-of-band gain"):
        synthesise_ntf(3, obg)


def test_out_of_band_gain_just_above_one_is_taken():
    assert out_of_band_gain(*synthesise_ntf(3, 1.01)) == pytest.approx(1.01, abs=1e-9)


def test_bisection_needs_its_forty_steps():
    # (1 - 2e-6) / 2^40 = 9.1e-13 is within the default 1e-12, and 2^39 leaves 1.8e-12
    assert out_of_band_gain(*synthesise_ntf(3, 1.5, steps=40)) == pytest.approx(1.5, abs=1e-9)
    with pytest.raises(ModelError, match="bisection for the NTF cutoff"):
        synthesise_ntf(3, 1.5, steps=39)


def test_bisection_below_float_resolution_fails():
    # the cutoff is near 0.3, where neighbouring floats lie 5.6e-17 apart
    with pytest.raises(ModelError, match="did not narrow to 1e-20"):
        synthesise_ntf(3, 1.5, tolerance=1e-20)


def test_out_of_band_gain_refuses_garbled_ntf():
    with pytest.raises(ModelError):
        out_of_band_gain([], [0.5])
    with pytest.raises(ModelError):
        out_of_band_gain([1, 1, 1], [0.5, np.nan, 0.2])


# REALISATION
def test_loop_realises_the_ntf(loop):
    zeros, poles = design.ntf()
    assert check.realisation_deviation(loop, zeros, poles) < 1e-9


def test_signs_follow_the_inverting_integrators(loop):
    assert all(value < 0 for value in loop.c)
    assert loop.d[0] < 0 < loop.d[1] and loop.d[2] < 0
    assert loop.a1 == loop.b1


@pytest.mark.parametrize("tau", [0.0, -0.1])
def test_tau_at_or_below_zero_fails(tau):
    zeros, poles = synthesise_ntf()
    with pytest.raises(ModelError, match="tau"):
        realise(zeros, poles, tau=tau)
    with pytest.raises(ModelError, match="tau"):
        alpha_beta_gamma(tau)


def test_tau_just_above_zero_is_taken():
    alpha, beta, gamma = alpha_beta_gamma(1e-3)
    assert gamma == pytest.approx(1.0) and alpha == pytest.approx(0.125 - 0.0005, rel=1e-3)


# FILTER
@pytest.mark.parametrize("cycles", [25, 61])
def test_closed_form_filter_equals_impulse_invariant(loop, cycles):
    assert check.filter_deviation(loop, cycles) < check.FILTER_TOLERANCE


def test_pulse_of_wrong_lifetime_fails_the_comparison(loop):
    closed = cancellation_taps(loop, 25, 0)
    direct = -pulse_response(replace(loop, tau=0.2), 25)[:, 2]
    assert np.max(np.abs(direct / closed - 1)) > check.FILTER_TOLERANCE


def test_gain_g_inverts_the_input_path(loop):
    # a dc input integrated three times reaches b1 c1 c2 c3 N^3 / 6 at x3, so G kER times that is 1
    cycles = 25
    assert output_gain(loop, cycles, 0) * er_gain(0) * loop.b1 * np.prod(loop.c) * cycles**3 / 6 == pytest.approx(1.0)


@pytest.mark.parametrize("cycles", [2, 0, 2.5])
def test_cycles_below_three_fail(loop, cycles):
    with pytest.raises(ModelError, match="3 or more"):
        convert(loop, [0.1], cycles)
    with pytest.raises(ModelError, match="3 or more"):
        cancellation_taps(loop, cycles, 0)


def test_three_cycles_are_taken(loop):
    assert convert(loop, [0.1], 3).bits.shape == (1, 3)


@pytest.mark.parametrize("bits", [-1, 1.5, True])
def test_negative_or_garbled_bits_fail(bits):
    with pytest.raises(ModelError, match="B_ER"):
        er_quantise([0.1], bits)


def test_er_gain_is_two_for_one_bit_only():
    assert [er_gain(bits) for bits in (0, 1, 2, 10)] == [1.0, 2.0, 1.0, 1.0]


def test_er_quantiser_levels():
    assert er_quantise([0.3, -0.3], 1).tolist() == [0.5, -0.5]
    assert er_quantise([0.3, -0.6, 0.99, 5.0], 2).tolist() == [0.25, -0.75, 0.75, 0.75]
    assert er_quantise([0.3], 0).tolist() == [0.0]


def test_estimate_recovers_a_dc_input(loop):
    inputs = np.array([0.2, -0.35])
    conversions = convert(loop, inputs, 61)
    assert np.allclose(estimate(loop, conversions, 10), inputs, atol=1e-5)


# MEASURES
def test_sqnr_against_a_hand_value():
    inputs = np.full(4, 0.5)
    estimates = inputs + np.array([1e-3, -1e-3, 1e-3, -1e-3])
    # (0.5^2 / 2) / 1e-6 = 125000, 50.97 dB
    assert sqnr_db(estimates, inputs, 0.5) == pytest.approx(10 * np.log10(125000), abs=1e-9)


@pytest.mark.parametrize("estimates, inputs", [
    ([], []),
    ([0.1, np.nan], [0.1, 0.2]),
    ([0.1, 0.2, 0.3], [0.1, 0.2]),
    (None, [0.1]),
])
def test_sqnr_refuses_missing_or_garbled_input(estimates, inputs):
    with pytest.raises((ModelError, TypeError, ValueError)):
        sqnr_db(estimates, inputs, 0.5)


def test_sqnr_refuses_a_zero_amplitude():
    with pytest.raises(ModelError):
        sqnr_db([0.1, 0.2], [0.1, 0.21], 0.0)


@pytest.mark.parametrize("first, second", [(0.2, -0.7), (-0.7, 0.2)])
def test_x3_peak_takes_the_largest_magnitude_in_either_order(first, second):
    states = np.zeros((2, 2, 3))
    states[0, 1, 2], states[1, 0, 2] = first, second
    assert state_peaks(states)[2] == pytest.approx(0.7)


def test_state_peaks_refuse_garbled_states():
    with pytest.raises(ModelError):
        state_peaks(np.zeros((2, 3)))
    with pytest.raises(ModelError):
        state_peaks(np.full((1, 2, 3), np.nan))


def test_slope_over_a_sweep():
    assert slope_db([50.0, 56.0, 62.5], 2) == pytest.approx(6.25)
    with pytest.raises(ModelError):
        slope_db([50.0], 1)


# THE MODEL CHECK COMMAND
@pytest.mark.parametrize("verdict, limit", [
    (check.x3_verdict, design.FULL_SCALE / 2),
    (check.filter_verdict, check.FILTER_TOLERANCE),
])
def test_bounds_just_either_side(verdict, limit):
    assert verdict(limit)
    assert not verdict(limit * (1 + 1e-6))
    assert not verdict(float("nan"))


@pytest.mark.parametrize("gain", [1.5 + 1.01e-6, 1.5 - 1.01e-6, float("nan")])
def test_out_of_band_gain_verdict_just_past(gain):
    assert not check.obg_verdict(gain)


def test_out_of_band_gain_verdict_at_the_tolerance():
    assert check.obg_verdict(1.5 + 0.99e-6) and check.obg_verdict(1.5 - 0.99e-6)


def test_floor_verdict_just_either_side():
    assert check.sqnr_verdict(check.SQNR_FLOOR_DB + 0.01)
    assert not check.sqnr_verdict(check.SQNR_FLOOR_DB - 0.01)
    assert not check.sqnr_verdict(float("nan"))


def test_sqnr_near_the_paper_at_n25(loop):
    assert check.sqnr_at(loop, 25, 0, conversions=2000) == pytest.approx(check.PAPER_SQNR_DB, abs=2.0)


def test_conversion_peaks_follow_the_states(loop):
    inputs = np.linspace(-LARGEST, LARGEST, 301)
    states = convert(loop, inputs, 61).states
    assert np.array_equal(conversion_peaks(loop, inputs, 61), np.abs(states).max(axis=1))


# INDEPENDENT BOUND ON THE STATES
@pytest.fixture(scope="module")
def unscaled():
    zeros, poles = design.ntf()
    loop = realise(zeros, poles, tau=design.TAU)
    return loop, design.worst_inputs(loop, LARGEST, design.SCALING_CYCLES)


@pytest.fixture(scope="module")
def nominal_grid(loop):
    return check.grid_peaks(loop, LARGEST)


def test_grid_finds_the_scaled_peak(nominal_grid):
    peaks, worst = nominal_grid
    # the step of 1.42e-6 lets x3 fall at most 1640 * 1.42e-6 = 0.0023 short of 0.9
    assert 0.9 - 0.0024 <= peaks[2] <= design.FULL_SCALE / 2
    assert check.x3_verdict(peaks[2])
    assert 0.998 * LARGEST <= abs(worst[2]) <= LARGEST


def test_scaling_puts_every_state_peak_at_the_target(nominal_grid):
    """Each state peaks at the scaling's 0.9 of UFS/2 within 0.3%, the grid's own shortfall for x3."""
    peaks, _ = nominal_grid
    assert peaks == pytest.approx(np.full(3, design.PEAK_TARGET * design.FULL_SCALE / 2), rel=3e-3)


@pytest.mark.parametrize("under_report", [1.2, 1.12])
def test_grid_catches_a_scaling_search_that_under_reports(unscaled, under_report):
    """A scaling from peaks 1.12 times too small puts x3 at 1.008 of UFS/2, just past the bound."""
    loop, peaks = unscaled
    faulty = scale(loop, peaks / under_report, design.PEAK_TARGET * design.FULL_SCALE / 2)
    peak = check.grid_peaks(faulty, LARGEST)[0][2]
    assert peak == pytest.approx(0.9 * under_report, rel=0.003)
    assert not check.x3_verdict(peak)


def test_grid_is_the_same_in_any_chunks(loop):
    whole = check.grid_peaks(loop, LARGEST, points=201, chunk=201)
    for chunk in (1, 7, 200):
        assert check.grid_peaks(loop, LARGEST, points=201, chunk=chunk)[0] == pytest.approx(whole[0], rel=1e-12)
    inputs = np.linspace(-LARGEST, LARGEST, 201)
    assert whole[0] == pytest.approx(conversion_peaks(loop, inputs, 61).max(axis=0), rel=1e-12)


@pytest.mark.parametrize("first, last", [(0.7, 0.6), (0.6, 0.7)])
def test_grid_keeps_the_larger_peak_in_either_order(monkeypatch, first, last):
    def stub(loop, inputs, cycles):
        x3 = np.where(inputs == -1.0, first, np.where(inputs == 1.0, last, 0.5))
        return np.column_stack([x3 / 2, x3 / 2, x3])

    monkeypatch.setattr(check, "conversion_peaks", stub)
    peaks, worst = check.grid_peaks(None, 1.0, points=11, chunk=5)
    assert peaks[2] == 0.7 and worst[2] == (-1.0 if first > last else 1.0)


@pytest.mark.parametrize("settings", [{"points": 1}, {"points": 10.0}, {"chunk": 0}, {"largest": float("nan")},
                                      {"largest": 0.0}])
def test_grid_refuses_garbled_settings(loop, settings):
    arguments = {"largest": LARGEST, "points": 11, "chunk": 5} | settings
    with pytest.raises(ModelError):
        check.grid_peaks(loop, **arguments)


def test_grid_refuses_a_loop_that_runs_to_nan(loop):
    with pytest.raises(ModelError, match="state peaks"):
        check.grid_peaks(replace(loop, c=(np.nan, -0.5, -0.2)), LARGEST, points=11)


def test_model_check_fails_when_the_grid_finds_x3_past_the_bound(monkeypatch, capsys):
    monkeypatch.setattr(check, "grid_peaks", lambda loop, largest: (np.array([0.9, 0.9, 1.0001]), np.full(3, 0.7)))
    assert check.main() == 1
    assert "FAIL  x3_bound" in capsys.readouterr().out


def test_model_check_goes_on_past_a_calibration_that_fails(monkeypatch, capsys):
    """A filter broken like the planted beta_sign fault garbles the calibration's reading, and the
    SQNR check must still run and print its phrase."""
    def refused(read, trim):
        raise ModelError("the calibration reading 0.374 at code 13 lies outside 0.3771 to 0.9934")

    monkeypatch.setattr(check, "calibrate", refused)
    monkeypatch.setattr(check, "sqnr_at", lambda loop, cycles, bits: 13.7)
    assert check.main() == 1
    out = capsys.readouterr().out
    assert "FAIL  calibration_g0.6696: the calibration reading" in out
    assert check.FLOOR_PHRASE in out


def test_model_check_fails_when_the_model_cannot_be_built(monkeypatch, capsys):
    def broken():
        raise ModelError("the bisection for the NTF cutoff did not narrow")

    monkeypatch.setattr(check, "ntf", broken)
    assert check.main() == 1
    assert "FAIL  model: the bisection" in capsys.readouterr().out


def test_held_sine_spreads_phases():
    values = held_sine(1.0, 4)
    assert values == pytest.approx([0.0, 1.0, 0.0, -1.0], abs=1e-12)
