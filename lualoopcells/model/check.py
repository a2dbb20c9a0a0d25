import sys

import numpy as np

from .calibration import calibrate, chip, load_trim, span
from .design import CALIBRATION_ERROR, CEILING, FULL_SCALE, MAX_INPUT_DBFS, OBG, amplitude, band_top, design, ntf
from .filters import cancellation_taps, er_gain, estimate
from .loop import loop_filter_response, pulse_response, target_response
from .measures import finite_array, sqnr_db
from .ntf import OBG_TOLERANCE, ModelError, out_of_band_gain
from .simulate import conversion_peaks, convert, held_sine

# LIMITS
FILTER_TOLERANCE = 1e-9
PAPER_SQNR_DB = 50.0      # Fig. 6 of the extended-range paper, N = 25, B_ER = 0, -6 dBFS
SQNR_FLOOR_DB = PAPER_SQNR_DB - 3.0
FLOOR_PHRASE = "MODEL SQNR BELOW FLOOR"
SQNR_CONVERSIONS = 4000

# INPUT GRID
BOUND_CYCLES = 61           # the longest conversion of the study
GRID_INPUTS = 1_000_001     # a step of 2e-6 of the largest input, see grid_peaks
GRID_CHUNK = 20_000


def filter_deviation(loop, cycles, bits=0):
    """Largest relative difference, tap by tap, between H_NC's closed form and the impulse-invariant
    evaluation of the DAC pulse through the integrator chain to x3."""
    closed = cancellation_taps(loop, cycles, bits)
    direct = -er_gain(bits) * pulse_response(loop, cycles)[:, 2]
    return float(np.max(np.abs(direct / closed - 1)))


def realisation_deviation(loop, zeros, poles, samples=200):
    realised = loop_filter_response(loop, samples)
    target = target_response(zeros, poles, samples)
    return float(np.max(np.abs(realised - target) / np.abs(target)))


def x3_slope(loop, cycles=BOUND_CYCLES):
    """|b1 c1 c2 c3| N^3 / 6, the rise of x3(N) per unit of held input while the bitstream stays put."""
    return float(abs(loop.b1 * np.prod(loop.c)) * cycles**3 / 6)


def grid_peaks(loop, largest, cycles=BOUND_CYCLES, points=GRID_INPUTS, chunk=GRID_CHUNK):
    """Largest |x1|, |x2|, |x3| over a uniform grid of held inputs from -largest to +largest, and
    the input that gives each.

    The grid shares nothing with the search that scales the loop. Between two changes of the
    bitstream x3 moves with the input at x3_slope, and the worst input sits just below such a
    change, so a step h finds the x3 peak to within x3_slope times h (model study).
    """
    if isinstance(points, bool) or not isinstance(points, int) or points < 2:
        raise ModelError(f"the grid of held inputs needs 2 points or more, not {points!r}")
    if isinstance(chunk, bool) or not isinstance(chunk, int) or chunk < 1:
        raise ModelError(f"the grid of held inputs runs in chunks of 1 input or more, not {chunk!r}")
    if not np.isfinite(largest) or largest <= 0:
        raise ModelError(f"the largest held input must be above 0, not {largest!r}")
    peaks = np.full(3, -1.0)
    worst = np.zeros(3)
    for start in range(0, points, chunk):
        index = np.arange(start, min(start + chunk, points))
        inputs = -largest + 2 * largest * index / (points - 1)
        chunk_peaks = finite_array(conversion_peaks(loop, inputs, cycles), "the state peaks")
        rows = np.argmax(chunk_peaks, axis=0)
        larger = chunk_peaks[rows, range(3)] > peaks
        peaks[larger] = chunk_peaks[rows, range(3)][larger]
        worst[larger] = inputs[rows][larger]
    return peaks, worst


def sqnr_at(loop, cycles, bits, dbfs=-6.0, conversions=SQNR_CONVERSIONS, phase=0.25):
    inputs = held_sine(amplitude(dbfs), conversions, phase)
    return sqnr_db(estimate(loop, convert(loop, inputs, cycles), bits), inputs, amplitude(dbfs))


def within(value, limit):
    """A figure that must not exceed its limit; a figure that is not a number fails."""
    return bool(np.isfinite(value) and value <= limit)


def sqnr_verdict(value, floor=SQNR_FLOOR_DB):
    """The floor check: True when the SQNR meets the floor."""
    return bool(np.isfinite(value) and value >= floor)


def obg_verdict(gain, target=OBG):
    return within(abs(gain - target), OBG_TOLERANCE)


def x3_verdict(peak):
    return within(peak, FULL_SCALE / 2)


def filter_verdict(deviation):
    return within(deviation, FILTER_TOLERANCE)


def in_band(gain, trim, ceiling=CEILING):
    """k_r after a calibration: at or below the ceiling and above the next tap's share of it."""
    return bool(np.isfinite(gain) and ceiling / trim.step < gain <= ceiling)


def main():
    try:
        return run_checks()
    except ModelError as error:
        print(f"FAIL  model: {error}")
        print("model check failed: the model could not be built or run")
        return 1


def run_checks():
    failures = []

    def report(name, passed, text):
        print(f"{'pass' if passed else 'FAIL'}  {name}: {text}")
        if not passed:
            failures.append(name)

    zeros, poles = ntf()
    gain = out_of_band_gain(zeros, poles)
    report("ntf_synthesis", obg_verdict(gain), f"out-of-band gain {gain:.9f}, zeros at dc")

    loop = design()
    deviation = realisation_deviation(loop, zeros, poles)
    report("realisation", filter_verdict(deviation), f"sampled loop filter within {deviation:.2e} of 1/NTF - 1")

    largest = amplitude(MAX_INPUT_DBFS)
    peaks, worst = grid_peaks(loop, largest)
    report("x3_bound", x3_verdict(peaks[2]),
           f"x3 peak {peaks[2]:.4f} at {abs(worst[2]) / largest:.4%} of the largest input, over {GRID_INPUTS} held "
           f"inputs up to {MAX_INPUT_DBFS} dBFS and {BOUND_CYCLES} cycles, against UFS/2 = {FULL_SCALE / 2} "
           f"(x1 {peaks[0]:.4f} at {abs(worst[0]) / largest:.4%}, x2 {peaks[1]:.4f} at {abs(worst[1]) / largest:.4%})")

    top = band_top()
    peaks, worst = grid_peaks(loop.with_gain(top, dac_follows=False), largest)
    report("x3_bound_trimmed", x3_verdict(peaks[2]),
           f"x3 peak {peaks[2]:.4f} at {abs(worst[2]) / largest:.4%} of the largest input with k_r = {top:.5f}, the top "
           f"of the trimmed band, DAC charge fixed (x1 {peaks[0]:.4f}, x2 {peaks[1]:.4f})")

    # A calibration that fails is this check's failure, and the checks after it still run.
    trim = load_trim()
    for g in span():
        try:
            calibration = calibrate(chip(loop, g, trim), trim)
        except ModelError as error:
            report(f"calibration_g{g:.4f}", False, str(error))
            continue
        gain = g / trim.factor(calibration.code)
        report(f"calibration_g{g:.4f}", in_band(gain, trim) and within(abs(calibration.gain / gain - 1), CALIBRATION_ERROR),
               f"power-on code {trim.power_on} read {calibration.readings[0][1]:.5f}, code {calibration.code} "
               f"leaves k_r = {gain:.5f}, measured {calibration.gain:.5f}")

    for cycles in (25, 61):
        deviation = filter_deviation(loop, cycles)
        report(f"filter_check_N{cycles}", filter_verdict(deviation),
               f"closed-form taps within {deviation:.2e} of the impulse-invariant ones")

    value = sqnr_at(loop, 25, 0)
    passed = sqnr_verdict(value)
    report("sqnr_N25", passed, f"{value:.2f} dB at N = 25, B_ER = 0, -6 dBFS, floor {SQNR_FLOOR_DB} dB")
    if not passed:
        print(FLOOR_PHRASE)

    if failures:
        print(f"model check failed: {', '.join(failures)}")
        return 1
    print("model check passed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
