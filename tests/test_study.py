from dataclasses import replace

import numpy as np
import pytest

from lualoopcells.model import design, study
from lualoopcells.model.check import sqnr_at
from lualoopcells.model.ntf import ModelError


# PREDICTION AND SLOPES
def test_equation_41_against_a_hand_value(loop):
    unequal = replace(loop, b1=2.0, c=(-0.5, -0.4, -0.25))
    # |b1 c1 c2 c3| = 0.1, so 20 log10(sqrt(3)/2 * 25^3 * 0.1 / 6) = 67.06 - 20 = 47.06 dB, less 6 dB of backoff
    assert study.predicted_sqnr(unequal, 25) == pytest.approx(41.06, abs=0.005)
    assert study.predicted_sqnr(unequal, 25, bits=3) - study.predicted_sqnr(unequal, 25) == pytest.approx(18.06)


def test_cube_law_steps_against_hand_values():
    # 60 log10(31/25) = 5.605 dB, 60 log10(48/31) = 11.393 dB and 60 log10(61/48) = 6.245 dB
    assert study.cube_law_steps((25, 31, 48, 61)) == pytest.approx([5.605, 11.393, 6.245], abs=0.001)


def test_bit_slopes_of_a_hand_row():
    row = [50.0, 53.0, 55.0] + [60.0 + 6.0 * step for step in range(8)]
    assert study.bit_slopes(row) == pytest.approx((3.0, 2.0, 6.0))


@pytest.mark.parametrize("first, second", [([50.0, 60.0], [50.2, 59.4]), ([50.2, 59.4], [50.0, 60.0])])
def test_phase_shift_is_the_largest_move_in_either_order(first, second):
    assert study.phase_shift_db(first, second) == pytest.approx(0.6)


@pytest.mark.parametrize("second", [[50.0], [50.0, np.nan], []])
def test_phase_shift_refuses_garbled_grids(second):
    with pytest.raises(ModelError):
        study.phase_shift_db([50.0, 60.0] if second else [], second)


def test_grid_moves_little_with_the_phase(loop):
    first = study.sqnr_grid(loop, cycles=(25,), bits=(0, 5), conversions=4000, phase=0.25)
    second = study.sqnr_grid(loop, cycles=(25,), bits=(0, 5), conversions=4000, phase=0.6)
    assert study.phase_shift_db(first, second) <= study.PHASE_TOLERANCE_DB


def test_grid_agrees_with_the_model_check(loop):
    grid = study.sqnr_grid(loop, cycles=(25,), bits=(0,), conversions=2000, phase=0.25)
    assert grid[0, 0] == pytest.approx(sqnr_at(loop, 25, 0, conversions=2000))


def test_about_six_db_per_step_of_n(loop):
    grid = study.sqnr_grid(loop, cycles=(25, 31), bits=(0,), conversions=4000)
    assert 5.0 <= grid[1, 0] - grid[0, 0] <= 7.0


# GRID OF THE MODEL CHECK
def test_grid_misses_no_more_than_slope_times_step(loop):
    largest = design.amplitude(design.MAX_INPUT_DBFS)
    for centre in (0.998636 * largest, -0.998636 * largest):
        for points, step, bound, shortfall in study.grid_shortfalls(loop, centre, (100_001, 1_000_001), shifts=5):
            assert step == pytest.approx(2 / (points - 1))
            assert 0 < shortfall <= bound


# SPAN
def test_realised_ntf_at_nominal_gain_is_the_synthesised_one(loop):
    poles, obg = study.loop_gain_ntf(loop)
    assert obg == pytest.approx(1.5, abs=1e-6)
    assert np.sort_complex(poles) == pytest.approx(np.sort_complex(design.ntf()[1]), abs=1e-9)


def test_out_of_band_gain_rises_with_g(loop):
    assert study.loop_gain_ntf(loop.with_gain(1.2))[1] > 1.5 > study.loop_gain_ntf(loop.with_gain(0.8))[1]


def peaks(table):
    return lambda g: table(round(g, 2))


def test_edges_stop_just_past_the_bound():
    table = lambda g: 0.9 if g <= 1.06 else 1.0001  # noqa: E731
    assert study.bounded_edges(peaks(table)) == (0.66, 1.06)


def test_edges_take_a_peak_exactly_at_the_bound():
    table = lambda g: 1.0 if g <= 1.07 else 3.0  # noqa: E731
    assert study.bounded_edges(peaks(table)) == (0.66, 1.07)


def test_edges_stop_at_the_first_miss_in_either_direction():
    table = lambda g: 2.0 if g in (0.8, 1.1) else 0.5  # noqa: E731
    assert study.bounded_edges(peaks(table)) == (0.81, 1.09)


@pytest.mark.parametrize("peak", [1.5, float("nan"), None])
def test_edges_refuse_a_nominal_miss_or_no_figure(peak):
    with pytest.raises(ModelError):
        study.bounded_edges(lambda g: peak)


def test_a_missing_figure_ends_the_range():
    table = lambda g: None if g >= 1.03 else 0.5  # noqa: E731
    assert study.bounded_edges(peaks(table))[1] == 1.02


def test_scan_ends_within_its_steps():
    # 66 steps of 0.01 take g from 1 to 1.66, and 34 to 0.66
    assert study.bounded_edges(lambda g: 0.5, steps=66) == (0.66, 1.66)
    with pytest.raises(ModelError, match="towards 1.66 in steps of 0.01 did not end within 65 steps"):
        study.bounded_edges(lambda g: 0.5, steps=65)


def test_scan_below_its_rounding_fails():
    # g is rounded to 10 places, so a step of 1e-12 never moves it
    with pytest.raises(ModelError, match="did not end within 1000 steps"):
        study.bounded_edges(lambda g: 0.5, step=1e-12)


def test_filter_at_g_matches_the_nominal_one_at_nominal_gain(loop):
    row = study.span_row(loop, loop, 1.0, conversions=1000)
    assert row.sqnr_b10_filter_at_g == row.sqnr_b10


def test_filter_at_g_recovers_most_of_the_loss(loop):
    # with the filter of the slow loop only the residue's shrink, 20 log10(0.66^3) = -10.8 dB, is left
    row = study.span_row(loop, loop.with_gain(0.66), 0.66, conversions=1000)
    assert row.sqnr_b10 < 45.0 < row.sqnr_b10_filter_at_g


def test_x3_end_spread_takes_largest_and_rms(loop):
    (largest, rms), = study.x3_end_spread(loop, cycles=(25,), conversions=1000)
    assert 0 < rms < largest < design.FULL_SCALE / 2


def test_x3_bounded_over_rc_span(loop):
    """g = 0.66 and 1.66 of nominal, the in-use span of R*C: x3 within +/-UFS/2. The chip runs at the
    code of its calibration, with the DAC charge fixed and the drift that a recalibration allows."""
    from lualoopcells.model.calibration import calibrate, chip, drifted, interval_kelvin, load_trim, x3_peak

    trim = load_trim()
    for g in study.SPAN_LIMITS:
        code = calibrate(chip(loop, g, trim), trim).code
        assert x3_peak(loop, drifted(g / trim.factor(code), interval_kelvin())) <= design.FULL_SCALE / 2


def test_untrimmed_x3_leaves_its_bound_over_rc_span(loop):
    """Every path at g = 1.66 with no trim: why the trim exists."""
    assert study.x3_peak_at(loop, study.SPAN_LIMITS[1]) > 100 * design.FULL_SCALE / 2
