import sys

import numpy as np

from .design import FULL_SCALE, MAX_INPUT_DBFS, OBG, amplitude, design, ntf, worst_inputs
from .filters import cancellation_taps, er_gain, estimate
from .loop import loop_filter_response, pulse_response, target_response
from .measures import sqnr_db
from .ntf import OBG_TOLERANCE, out_of_band_gain
from .simulate import convert, held_sine

# LIMITS
FILTER_TOLERANCE = 1e-9
PAPER_SQNR_DB = 50.0      # Fig. 6 of the extended-range paper, N = 25, B_ER = 0, -6 dBFS
SQNR_FLOOR_DB = PAPER_SQNR_DB - 3.0
FLOOR_PHRASE = "MODEL SQNR BELOW FLOOR"
SQNR_CONVERSIONS = 4000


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


def main():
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

    # a search on another grid than the one that scaled the loop
    peak = float(worst_inputs(loop, amplitude(MAX_INPUT_DBFS), 61, points=3001, edge_points=3000)[2])
    report("x3_bound", x3_verdict(peak), f"x3 peak {peak:.4f} up to {MAX_INPUT_DBFS} dBFS against UFS/2 = {FULL_SCALE / 2}")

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
