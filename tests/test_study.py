from dataclasses import replace

import numpy as np
import pytest

from lualoopcells.model import design, study
from lualoopcells.model.check import sqnr_at
from lualoopcells.model.ntf import ModelError


@pytest.fixture(scope="module")
def loop():
    return design.design()


# PREDICTION AND SLOPES
def test_equation_41_against_a_hand_value(loop):
    unit = replace(loop, b1=1.0, c=(-1.0, -1.0, -1.0))
    # 20 log10(sqrt(3)/2 * 25^3 / 6) = 67.06 dB, less 6 dB of backoff
    assert study.predicted_sqnr(unit, 25) == pytest.approx(20 * np.log10(np.sqrt(3) / 2 * 15625 / 6) - 6.0)
    assert study.predicted_sqnr(unit, 25, bits=3) - study.predicted_sqnr(unit, 25) == pytest.approx(18.06)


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


# SPAN
def test_realised_ntf_at_nominal_gain_is_the_synthesised_one(loop):
    poles, obg = study.loop_gain_ntf(loop)
    assert obg == pytest.approx(1.5, abs=1e-6)
    assert np.sort_complex(poles) == pytest.approx(np.sort_complex(design.ntf()[1]), abs=1e-9)


def test_out_of_band_gain_rises_with_k(loop):
    assert study.loop_gain_ntf(loop.with_gain(1.2))[1] > 1.5 > study.loop_gain_ntf(loop.with_gain(0.8))[1]


def peaks(table):
    return lambda k: table(round(k, 2))


def test_edges_stop_just_past_the_bound():
    table = lambda k: 0.9 if k <= 1.06 else 1.0001  # noqa: E731
    assert study.bounded_edges(peaks(table)) == (0.66, 1.06)


def test_edges_take_a_peak_exactly_at_the_bound():
    table = lambda k: 1.0 if k <= 1.07 else 3.0  # noqa: E731
    assert study.bounded_edges(peaks(table)) == (0.66, 1.07)


def test_edges_stop_at_the_first_miss_in_either_direction():
    table = lambda k: 2.0 if k in (0.8, 1.1) else 0.5  # noqa: E731
    assert study.bounded_edges(peaks(table)) == (0.81, 1.09)


@pytest.mark.parametrize("peak", [1.5, float("nan"), None])
def test_edges_refuse_a_nominal_miss_or_no_figure(peak):
    with pytest.raises(ModelError):
        study.bounded_edges(lambda k: peak)


def test_a_missing_figure_ends_the_range():
    table = lambda k: None if k >= 1.03 else 0.5  # noqa: E731
    assert study.bounded_edges(peaks(table))[1] == 1.02


@pytest.mark.parametrize("bounded, settings", [((0.66, 1.66), 1), ((0.66, 1.06), 2), ((0.66, 1.0), 3)])
def test_trim_settings(bounded, settings):
    assert study.trim_settings(bounded)[0] == settings


@pytest.mark.parametrize("bounded", [(1.0, 1.0), (1.1, 1.2), (0.0, 1.2)])
def test_trim_refuses_a_range_it_cannot_use(bounded):
    with pytest.raises(ModelError):
        study.trim_settings(bounded)


def test_x3_bounded_over_rc_span(loop):
    """Every path at k = 0.66 and 1.66 of nominal, the in-use span of R*C: x3 within +/-UFS/2."""
    assert all(study.x3_peak_at(loop, k) <= design.FULL_SCALE / 2 for k in study.SPAN_LIMITS)
