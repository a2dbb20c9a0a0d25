import json
import math

import numpy as np
import pytest

from lualoopcells import spice
from lualoopcells.model import calibration
from lualoopcells.kit import kit_root
from lualoopcells.model.calibration import (R_PROCESS, R_TEMPERATURE, CalibrationError, SpanPoint, Trim, calibrate,
                                            check_reading, chip, choose_trim, drifted, interval_kelvin, load_trim, pick,
                                            recalibrate, span, span_summary)
from lualoopcells.model.design import CALIBRATION_ERROR, CEILING, FULL_SCALE, band_top
from lualoopcells.model.filters import estimate
from lualoopcells.model.measures import fitted_sqnr_db
from lualoopcells.model.ntf import ModelError
from lualoopcells.model.simulate import convert, held_sine
from lualoopcells.sizing.opamp.cards import corner_mim
from lualoopcells.sizing.passives import MIM_AREA, mim_capacitance

SPREAD = (0.8, 1.25)


def exact_reader(g, trim, offsets=None):
    """A chip that reads its k_r exactly, or with the given relative errors in turn."""
    errors = iter(offsets or [])

    def read(code, residue_weight, cycles):
        return g / trim.factor(code) * (1 + next(errors, 0.0))
    return read


# SPAN AND DRIFT
def test_span_against_hand_values():
    # 1 / (1.15 * 1.11 * 1.17) and 1 / (0.85 * 0.89 * 0.78)
    assert span() == pytest.approx((0.669566, 1.694714), abs=1e-6)


def test_drift_against_hand_values():
    # R1 falls by 0.25% for each kelvin, so k_r = 1 / (1 - 0.0025)
    assert drifted(1.0, 1.0) == pytest.approx(1.0025063, abs=1e-7)
    # 0.1% up needs (1 - 1/1.001) / 0.0025 = 0.3996 K, 0.1% down 0.4004 K
    assert interval_kelvin(0.001) == pytest.approx(0.39960, abs=1e-5)



# MIM CORNER BEYOND THE SPAN
FLOOR = 0.930       # the model note's floor, from gain_floor


def corner_mim_of(cap):
    """The kit's cap_mim_m3_1 terms at a cap corner."""
    return corner_mim(spice.corner_models("tt", "nom", cap, kit_root()))


def unit_factor(cap):
    """A 10 x 10 um unit at a cap corner against typical."""
    return corner_mim_of(cap).capacitance(10.0, 10.0) / mim_capacitance(10.0, 10.0)


def test_mim_unit_moves_past_the_area_term_at_the_cap_corners():
    assert corner_mim_of("high").area / MIM_AREA == pytest.approx(1.115)
    assert corner_mim_of("low").area / MIM_AREA == pytest.approx(0.89)
    assert unit_factor("nom") == pytest.approx(1.0, abs=1e-12)
    # 2.23 (10.245)^2 / (2 (10.15)^2) and 1.78 (10.055)^2 / (2 (10.15)^2)
    assert unit_factor("high") == pytest.approx(1.13597, abs=1e-5)
    assert unit_factor("low") == pytest.approx(0.87342, abs=1e-5)


def test_die_with_r_and_cd_high_when_cold_fails_the_calibration(trim):
    g = 1 / ((1 + R_PROCESS) * unit_factor("high") * R_TEMPERATURE[1])
    low = span()[0]
    assert 1 / g == pytest.approx(1.528, abs=5e-4) and g < low
    assert pick(trim, g) == 0
    assert g / trim.factor(0) == pytest.approx(0.925, abs=5e-4) and g / trim.factor(0) < FLOOR
    power_on = trim.factor(trim.power_on)
    assert g / power_on == pytest.approx(0.376, abs=5e-4) and low / power_on == pytest.approx(0.385, abs=5e-4)
    assert 1 - g / low == pytest.approx(0.023, abs=5e-4)
    with pytest.raises(CalibrationError, match=f"reading 0.375979 at code {trim.power_on} lies outside 0.3771 to"):
        calibrate(exact_reader(g, trim), trim)


def test_die_with_r_and_cd_low_when_hot_calibrates_at_the_longest_tap(trim):
    g = 1 / ((1 - R_PROCESS) * unit_factor("low") * R_TEMPERATURE[0])
    assert g > span()[1]
    assert g / trim.factor(trim.power_on) == pytest.approx(0.992, abs=5e-4)
    result = calibrate(exact_reader(g, trim), trim)
    assert result.code == trim.power_on and result.gain == pytest.approx(g / trim.factor(trim.power_on))


# TRIM RECORD
@pytest.mark.parametrize("step, taps, nominal", [(1.0, 12, 4), (0.99, 12, 4), (float("nan"), 12, 4), (1.08, 1, 0),
                                                 (1.08, 12.0, 4), (1.08, True, 0), (1.08, 12, 12), (1.08, 12, -1)])
def test_trim_refuses_a_bad_record(step, taps, nominal):
    with pytest.raises(CalibrationError):
        Trim(step, taps, nominal)


@pytest.mark.parametrize("text", ["", "{", '{"step": 1.07, "taps": 14, "nominal": 5}',
                                  '{"note": "", "step": 1.07, "taps": 14, "nominal": 5, "extra": 1}',
                                  '{"note": "", "step": "1.07", "taps": 14, "nominal": 5}'])
def test_load_trim_refuses_a_garbled_record(tmp_path, text):
    path = tmp_path / "trim.json"
    path.write_text(text)
    with pytest.raises(CalibrationError):
        load_trim(path)


def test_load_trim_refuses_a_missing_record(tmp_path):
    with pytest.raises(CalibrationError, match="cannot read"):
        load_trim(tmp_path / "absent.json")


def test_record_is_the_model_choice(loop, trim):
    chosen, _ = choose_trim(calibration.gain_floor(loop))
    assert chosen == trim
    record = json.loads(calibration.RECORD.read_text())
    assert record["note"] == calibration.NOTE


# CHOICE OF THE TRIM
def test_choice_against_hand_values():
    # 6 taps around factor 1: 1.25^(1/3) = 1.0772 reaches both ends, 1 / 0.9 = 1.1111 at most, so
    # step = sqrt(1.0772 * 1.1111) = 1.0940; 5 taps need 1.25^(1/2) = 1.118 at best
    trim, (least, most) = choose_trim(0.9, SPREAD, drift=0.0)
    assert (trim.taps, trim.nominal) == (6, 2)
    assert (least, most, trim.step) == pytest.approx((1.0772, 1.1111, 1.0940), abs=1e-4)


def test_choice_just_past_the_floor_takes_more_taps():
    # the floor at which 6 taps need exactly the least step, 1 / 1.25^(1/3) = 0.92832
    edge = 1 / 1.25 ** (1 / 3)
    assert choose_trim(edge - 1e-6, SPREAD, drift=0.0)[0].taps == 6
    assert choose_trim(edge + 1e-6, SPREAD, drift=0.0)[0].taps > 6


def test_record_reaches_both_ends_of_the_span(trim):
    low, high = span()
    assert trim.factor(trim.power_on) >= high / CEILING
    assert low / trim.factor(0) > CEILING / trim.step


@pytest.mark.parametrize("floor", [1.0, 0.999, 0.0, float("nan")])
def test_choice_refuses_a_floor_it_cannot_hold(floor):
    with pytest.raises(CalibrationError):
        choose_trim(floor, SPREAD)


def test_choice_is_bounded_by_count():
    with pytest.raises(CalibrationError, match="no trim of up to 5 taps"):
        choose_trim(0.9, SPREAD, drift=0.0, longest=5)


def test_fewer_taps_miss_the_floor(loop, trim):
    assert calibration.fewest_taps_floor(trim.taps - 1) < calibration.gain_floor(loop)


# PICK
def test_pick_takes_a_setting_at_the_ceiling_and_the_next_just_past_it(trim):
    g = CEILING * trim.factor(trim.nominal)
    assert pick(trim, g) == trim.nominal
    assert pick(trim, g * (1 + 1e-9)) == trim.nominal + 1


def test_pick_takes_the_shortest_tap_below_the_span(trim):
    assert pick(trim, 0.1) == 0


@pytest.mark.parametrize("g", [1.7402 * CEILING * 1.01, 0.0, -1.0, float("nan"), None, "1.0"])
def test_pick_refuses_what_no_tap_can_hold(trim, g):
    with pytest.raises(CalibrationError):
        pick(trim, g)


# READINGS
@pytest.mark.parametrize("reading", [float("nan"), float("inf"), None, "0.9", True])
def test_garbled_reading_fails(trim, reading):
    with pytest.raises(CalibrationError, match="not a number"):
        check_reading(reading, trim, trim.power_on)


def test_reading_just_outside_the_span_fails(trim):
    low, high = span()
    least = low / trim.factor(trim.power_on) * (1 - calibration.READING_MARGIN)
    most = high / trim.factor(trim.power_on) * (1 + calibration.READING_MARGIN)
    assert check_reading(least * (1 + 1e-9), trim, trim.power_on)
    assert check_reading(most * (1 - 1e-9), trim, trim.power_on)
    for value in (least * (1 - 1e-9), most * (1 + 1e-9)):
        with pytest.raises(CalibrationError, match="lies outside"):
            check_reading(value, trim, trim.power_on)


def test_calibration_refuses_a_garbled_reading(trim):
    with pytest.raises(CalibrationError):
        calibrate(lambda code, weight, cycles: float("nan"), trim)


# SEQUENCE
@pytest.mark.parametrize("g", [span()[0], 0.9, 1.0, 1.3, span()[1]])
def test_exact_readings_settle_in_the_band(trim, g):
    result = calibrate(exact_reader(g, trim), trim)
    assert CEILING / trim.step < result.gain <= CEILING
    assert result.readings[0][0] == trim.power_on
    assert result.gain == pytest.approx(g / trim.factor(result.code))


def test_a_low_first_reading_is_moved_by_the_confirmation(trim):
    # the first reading is 1% low, so the pick lands one tap too short and reads k_r = 1.005 there
    g = CEILING * trim.factor(6) * 1.005
    result = calibrate(exact_reader(g, trim, [-0.01]), trim)
    assert result.code == 7
    assert [code for code, _ in result.readings] == [trim.power_on, 6, 7]


def test_readings_either_side_of_an_edge_settle(trim):
    # at code 6 the chip reads just above the ceiling, at code 7 just below the band: code 7 stays
    g = trim.factor(6) * (1 + 1e-6)
    readings = {6: CEILING * (1 + 1e-6), 7: CEILING / trim.step * (1 - 1e-6)}
    result = calibrate(lambda code, weight, cycles: readings.get(code, g / trim.factor(code)), trim)
    assert result.code == 7


def test_a_search_that_does_not_settle_fails(trim):
    # every reading lies under the band, so each confirmation moves one tap down
    def read(code, weight, cycles):
        return CEILING / trim.step * 0.999 if code < trim.power_on else 0.9
    with pytest.raises(CalibrationError, match="did not settle within 4 confirming pairs"):
        calibrate(read, trim)
    assert calibrate(read, trim, confirms=20).code == 0


def test_a_reading_above_the_ceiling_at_the_longest_tap_fails():
    trim = Trim(1.2, 3, 1)
    with pytest.raises(CalibrationError):
        calibrate(lambda code, weight, cycles: 1.01, trim, spread=(0.5, 2.0))


@pytest.mark.parametrize("g", [span()[0], 1.0, span()[1]])
def test_model_chip_calibrates_to_its_gain(loop, trim, g):
    result = calibrate(chip(loop, g, trim), trim)
    true_gain = g / trim.factor(result.code)
    assert CEILING / trim.step < true_gain <= CEILING
    assert result.gain == pytest.approx(true_gain, rel=1e-6)


def test_offset_drops_out_of_the_reading(loop, trim):
    # 5 mV of input offset is 0.0125 of Vref
    plain = chip(loop, 1.0, trim)(trim.power_on, 1.0, 200)
    offset = chip(loop, 1.0, trim, offset=0.0125)(trim.power_on, 1.0, 200)
    assert offset == pytest.approx(plain, rel=1e-5)


def test_start_up_states_stay_bounded(loop, trim):
    """The first pair runs at the longest tap, k_r from 0.38 to 0.97, for 200 cycles."""
    low, high = span()
    for g in (low, 1.0, high):
        spread = loop.with_gain(g / trim.factor(trim.power_on), dac_follows=False)
        states = convert(spread, np.array([0.5, -0.5]), calibration.FIRST_CYCLES).states
        assert np.abs(states).max() <= FULL_SCALE / 2


def test_recalibration_follows_the_drift(loop, trim):
    first = calibrate(chip(loop, 1.0, trim), trim)
    warm = recalibrate(chip(loop, 1.0, trim, kelvin=10.0), trim, first)
    true_gain = drifted(1.0 / trim.factor(warm.code), 10.0)
    assert warm.code == first.code + 1
    assert warm.gain == pytest.approx(true_gain, rel=CALIBRATION_ERROR)


# FILTER WITH THE MEASURED GAIN
def test_filter_with_measured_gain_is_the_spread_loops_own(loop):
    inputs = held_sine(0.5, 200, 0.25)
    gain = 0.93
    run = convert(loop.with_gain(gain, dac_follows=False), inputs, 25)
    for bits in (0, 10):
        direct = estimate(loop.with_gain(gain, dac_follows=False), run, bits)
        assert estimate(loop, run, bits, gain=gain, residue_weight=gain**2) == pytest.approx(direct, rel=1e-12)


@pytest.mark.parametrize("gain", [0.0, -1.0, float("nan"), True])
def test_filter_refuses_a_bad_gain(loop, gain):
    run = convert(loop, held_sine(0.5, 10), 25)
    with pytest.raises(ModelError):
        estimate(loop, run, 10, gain=gain)


# FITTED SQNR
def test_fitted_sqnr_against_a_hand_value():
    # an error 1e-3 cos(2 theta) is orthogonal to the sine and to a constant, so the fit takes the
    # gain 2 and offset 0.1 exactly and leaves 1e-3 / 2 of error: 10 log10(0.125 / 1.25e-7) = 60 dB
    theta = 2 * np.pi * np.arange(1000) / 1000
    inputs = 0.5 * np.sin(theta)
    estimates = 2 * inputs + 0.1 + 1e-3 * np.cos(2 * theta)
    assert fitted_sqnr_db(estimates, inputs, 0.5) == pytest.approx(60.0, abs=1e-6)


@pytest.mark.parametrize("estimates, inputs", [([0.1, np.nan, 0.3], [0.1, 0.2, 0.3]), ([0.1, 0.2], [0.1, 0.2]),
                                               ([0.1, 0.2, 0.3], [0.2, 0.2, 0.2]), ([0.3, 0.2, 0.1], [0.1, 0.2, 0.3])])
def test_fitted_sqnr_refuses_what_it_cannot_fit(estimates, inputs):
    with pytest.raises(ModelError):
        fitted_sqnr_db(np.array(estimates), np.array(inputs), 0.5)


# SCANS
def test_floor_stops_at_the_first_loss(monkeypatch, loop):
    # a figure 50 + 80 log10(k_r) loses 3 dB at 10^(-3/80) = 0.9173, so 0.920 is the last within
    monkeypatch.setattr(calibration, "floor_figures",
                        lambda loop, gain, bits=(0,), drift=0, conversions=0: {("fitted", 0): 50 + 80 * math.log10(gain)})
    assert calibration.gain_floor(loop) == pytest.approx(0.92)


def test_floor_scan_is_bounded(monkeypatch, loop):
    monkeypatch.setattr(calibration, "floor_figures", lambda loop, gain, bits=(0,), drift=0, conversions=0: {("raw", 0): 50.0})
    with pytest.raises(CalibrationError, match="found no floor"):
        calibration.gain_floor(loop)


def test_overload_is_the_last_gain_within_the_bound(monkeypatch, loop):
    monkeypatch.setattr(calibration, "x3_peak", lambda loop, gain: 0.9 if gain <= 1.0121 else 1.0001)
    assert calibration.overload_gain(loop, start=1.0) == pytest.approx(1.012)
    with pytest.raises(CalibrationError, match="no overload"):
        calibration.overload_gain(loop, start=1.0, steps=10)


def point(g, fitted, raw, peak, gain_error=0.0, true_gain=0.95):
    keys = [(bits, warming) for bits in (0, 10) for warming in (0.0, 0.4, -0.4)]
    return SpanPoint(g, 3, true_gain * (1 + gain_error), true_gain, dict.fromkeys(keys, fitted),
                     dict.fromkeys(keys, raw), peak)


@pytest.mark.parametrize("order", [1, -1])
def test_summary_takes_the_worst_in_either_order(order):
    points = [point(0.7, 51.0, 47.0, 0.40, 1e-8, 0.94), point(1.2, 52.0, 46.0, 0.62, 3e-8, 0.99)][::order]
    summary = span_summary(points, 0.4)
    # 0.94 / (1 + 0.0025 * 0.4) and 0.99 / (1 - 0.0025 * 0.4)
    assert summary["lowest_gain"] == pytest.approx(0.939061, abs=1e-6)
    assert summary["highest_gain"] == pytest.approx(0.990991, abs=1e-6)
    assert summary["least_fitted"] == {0: 51.0, 10: 51.0}
    assert summary["least_raw"] == {0: 46.0, 10: 46.0}
    assert summary["largest_peak"] == pytest.approx(0.62)
    assert summary["largest_gain_error"] == pytest.approx(3e-8)


def test_summary_refuses_an_empty_or_garbled_span():
    with pytest.raises(CalibrationError):
        span_summary([], 0.4)
    with pytest.raises(CalibrationError):
        span_summary([point(0.7, float("nan"), 47.0, 0.40)], 0.4)


# HEADROOM
def test_band_top_holds_the_drift_and_the_calibration_error():
    assert band_top() == pytest.approx(CEILING * 1.001 * 1.0001)


# SPAN RUN
def test_span_grid_takes_each_side_of_every_change(trim):
    low, high = span()
    grid = calibration.span_grid(trim, points=5)
    changes = [CEILING * factor for factor in trim.factors() if low < CEILING * factor < high]
    assert grid[0] == pytest.approx(low) and grid[-1] == pytest.approx(high)
    for change in changes:
        assert pick(trim, grid[grid < change].max()) == pick(trim, change)
        assert pick(trim, grid[grid > change].min()) == pick(trim, change) + 1


def test_span_point_at_nominal(loop, trim):
    result = calibration.span_point(loop, trim, 1.0 * (1 + 1e-6), conversions=1000)
    assert result.code == trim.nominal + 1
    assert result.true_gain == pytest.approx(1 / trim.step, rel=1e-5)
    assert result.gain_error < CALIBRATION_ERROR
    assert result.fitted[(10, 0.0)] > result.fitted[(0, 0.0)] > 45
    assert result.x3_peak <= FULL_SCALE / 2


@pytest.mark.parametrize("order", [1, -1])
def test_band_scaling_takes_each_states_worst_gain_in_either_order(monkeypatch, loop, order):
    from lualoopcells.model import design as design_module

    peaks = {0.95: np.array([0.5, 0.9, 0.3]), 1.001: np.array([0.7, 0.2, 0.8])}
    monkeypatch.setattr(design_module, "worst_inputs",
                        lambda spread, largest, cycles: peaks[round(spread.c[1] / loop.c[1], 6)])
    gains = list(peaks)[::order]
    assert design_module.band_peaks(loop, gains) == pytest.approx([0.7, 0.9, 0.8])
