import sys
from dataclasses import dataclass

import numpy as np

from .check import x3_verdict
from .design import FULL_SCALE, MAX_INPUT_DBFS, amplitude, design, worst_inputs
from .filters import estimate
from .loop import loop_filter_response
from .measures import slope_db, sqnr_db
from .ntf import ModelError, out_of_band_gain
from .simulate import convert, held_sine

# STUDY SETTINGS
CYCLES = (25, 31, 39, 48, 61)
BITS = tuple(range(0, 11))
STUDY_DBFS = -6.0
CONVERSIONS = 16000
PHASES = (0.25, 0.6)         # a second run at another input phase; 0.75 would only mirror 0.25
PHASE_TOLERANCE_DB = 0.5
SPAN = (0.66, 0.75, 0.85, 1.0, 1.15, 1.3, 1.45, 1.66)
SPAN_LIMITS = (0.66, 1.66)
RUNAWAY = 10.0               # a state past ten times UFS/2 has left any circuit's swing


def sqnr_grid(loop, cycles=CYCLES, bits=BITS, conversions=CONVERSIONS, phase=PHASES[0], dbfs=STUDY_DBFS):
    """SQNR in dB for every N (rows) and B_ER (columns)."""
    inputs = held_sine(amplitude(dbfs), conversions, phase)
    grid = np.zeros((len(cycles), len(bits)))
    for row, count in enumerate(cycles):
        run = convert(loop, inputs, count)
        for column, bit_count in enumerate(bits):
            grid[row, column] = sqnr_db(estimate(loop, run, bit_count), inputs, amplitude(dbfs))
    return grid


def phase_shift_db(first, second):
    """Largest move of any SQNR between two runs at different input phases."""
    first, second = np.asarray(first, dtype=float), np.asarray(second, dtype=float)
    if first.shape != second.shape or first.size == 0 or not (np.all(np.isfinite(first)) and np.all(np.isfinite(second))):
        raise ModelError("the two SQNR grids must be finite and of one shape")
    return float(np.max(np.abs(first - second)))


def predicted_sqnr(loop, cycles, bits=0, dbfs=STUDY_DBFS):
    """Equation (41) of the extended-range paper, less the input's backoff, plus 6.02 B_ER from (42)."""
    product = abs(loop.b1 * np.prod(loop.c))
    dynamic_range = 20 * np.log10(np.sqrt(3) / 2 * cycles**3 * product / 6)
    return float(dynamic_range + dbfs + 6.02 * bits)


def bit_slopes(row, bits=BITS):
    """Slopes of one N's SQNR: from 0 to 1 bit, 1 to 2 bits, and the mean from 3 to 10 bits."""
    row = np.asarray(row, dtype=float)
    index = {bit_count: position for position, bit_count in enumerate(bits)}
    return (float(row[index[1]] - row[index[0]]), float(row[index[2]] - row[index[1]]),
            slope_db(row[index[3]:index[10] + 1], 7))


def loop_gain_ntf(loop, samples=4):
    """Poles and out-of-band gain of the NTF that a loop realises, from its sampled loop filter."""
    response = loop_filter_response(loop, samples)
    numerator = np.array([response[0], response[1] - 3 * response[0],
                          response[2] - 3 * response[1] + 3 * response[0]])
    characteristic = np.poly(np.ones(3)) + np.concatenate(([0.0], numerator))
    poles = np.roots(characteristic)
    return poles, out_of_band_gain(np.ones(3), poles)


@dataclass(frozen=True)
class SpanRow:
    k: float
    obg: float
    pole_radius: float
    x3_peak: float
    sqnr_b0: float
    sqnr_b10: float

    @property
    def bounded(self):
        return x3_verdict(self.x3_peak)

    @property
    def runaway(self):
        return not np.isfinite(self.x3_peak) or self.x3_peak > RUNAWAY * FULL_SCALE / 2 or self.pole_radius >= 1


def span_row(nominal, spread, k, conversions=4000):
    """One k of the span: the spread loop with the nominal filter."""
    poles, obg = loop_gain_ntf(spread)
    peak = worst_x3(spread)
    inputs = held_sine(amplitude(STUDY_DBFS), conversions, PHASES[0])
    run = convert(spread, inputs, 25)
    with np.errstate(all="ignore"):
        figures = [sqnr_db(estimate(nominal, run, bits), inputs, amplitude(STUDY_DBFS)) for bits in (0, 10)]
    return SpanRow(k, obg, float(np.max(np.abs(poles))), peak, *figures)


def span_table(loop, span=SPAN, dac_follows=True):
    """Every integrator's gain times k, with the DAC following or fixed (see Realisation.with_gain)."""
    return [span_row(loop, loop.with_gain(k, dac_follows), k) for k in span]


def worst_x3(loop):
    """x3 peak over held inputs up to the largest and 61 cycles, on a coarser search than the design's."""
    return float(worst_inputs(loop, amplitude(MAX_INPUT_DBFS), 61, points=2001, edge_points=1000)[2])


def x3_peak_at(loop, k):
    return worst_x3(loop.with_gain(k))


def bounded_edges(peak_of, step=0.01, limits=SPAN_LIMITS, bound=FULL_SCALE / 2):
    """Scan k away from 1 in both directions and keep the last k whose x3 peak is within the bound.

    peak_of(k) gives the x3 peak at gain k. The scan stops at the first k past the bound, because
    the peak is not monotonic in k and a later pass would not make the range between usable.
    """
    def within(k):
        peak = peak_of(k)
        return peak is not None and np.isfinite(peak) and peak <= bound

    if not within(1.0):
        raise ModelError("x3 leaves its bound at nominal gain, or its peak could not be had")
    edges = []
    for direction, limit in ((-1, limits[0]), (1, limits[1])):
        k = 1.0
        while True:
            following = round(k + direction * step, 10)
            if direction * (following - limit) > 1e-12 or not within(following):
                break
            k = following
        edges.append(k)
    return tuple(edges)


def trim_settings(bounded, span=SPAN_LIMITS):
    """Settings of a capacitor trim in equal ratio steps that bring every k of the span inside the
    bounded range: each setting covers a ratio of bounded[1] / bounded[0]."""
    low, high = bounded
    if not 0 < low <= 1 <= high or span[0] <= 0 or span[1] < span[0]:
        raise ModelError(f"no trim can be set from the range {bounded} over the span {span}")
    if high / low <= 1:
        raise ModelError("the bounded range has no width, so no trim can reach it")
    covered = high / low
    return int(np.ceil(np.log(span[1] / span[0]) / np.log(covered) - 1e-12)), covered


def markdown(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def main():
    loop = design()
    first = sqnr_grid(loop, phase=PHASES[0])
    second = sqnr_grid(loop, phase=PHASES[1])
    shift = phase_shift_db(first, second)

    print(f"## SQNR at {STUDY_DBFS} dBFS, {CONVERSIONS} conversions, phases {PHASES[0]} and {PHASES[1]}")
    print(f"largest move between the two phases: {shift:.3f} dB (limit {PHASE_TOLERANCE_DB} dB)\n")
    if not shift <= PHASE_TOLERANCE_DB:
        print("the SQNR moves too far with the input phase, so the study needs more conversions")
        return 1
    header = ["N", "eq. 41"] + [f"B={bits}" for bits in BITS]
    rows = [[count, f"{predicted_sqnr(loop, count):.1f}"] + [f"{value:.1f}" for value in first[row]]
            for row, count in enumerate(CYCLES)]
    print(markdown(header, rows))
    steps = np.diff(first[:, 0])
    print(f"\nB=0, per step of N: {', '.join(f'{step:.2f}' for step in steps)} dB, mean {steps.mean():.2f} dB")
    slope_rows = [[count, *(f"{value:.2f}" for value in bit_slopes(first[row]))] for row, count in enumerate(CYCLES)]
    print("\n" + markdown(["N", "0 to 1 bit (dB)", "1 to 2 bits (dB)", "3 to 10 bits (dB/bit)"], slope_rows))

    for title, follows in (("every path scaled by its power of k", True),
                           ("DAC charge fixed by Cd, input path and integrators scaled by k", False)):
        table = span_table(loop, dac_follows=follows)
        print(f"\n## Span: {title}, nominal filter, N = 25 for SQNR, up to {MAX_INPUT_DBFS} dBFS and 61 cycles for x3\n")
        print(markdown(["k", "NTF out-of-band gain", "largest pole", "x3 peak (UFS/2 = 1)", "x3 within UFS/2", "runs away", "SQNR B=0", "SQNR B=10"],
                       [[f"{row.k:.2f}", f"{row.obg:.2f}", f"{row.pole_radius:.3f}",
                         f"{row.x3_peak:.3g}", "yes" if row.bounded else "no", "yes" if row.runaway else "no",
                         f"{row.sqnr_b0:.1f}", f"{row.sqnr_b10:.1f}"] for row in table]))
        if follows:
            bounded = bounded_edges(lambda k: x3_peak_at(loop, k))
            settings, covered = trim_settings(bounded)
            print(f"\nIn steps of 0.01, x3 stays within UFS/2 for k from {bounded[0]:.2f} to {bounded[1]:.2f}, a ratio of "
                  f"{covered:.2f}. A capacitor trim needs {settings} settings in steps of at most that ratio to bring "
                  f"{SPAN_LIMITS[0]} to {SPAN_LIMITS[1]} inside it.")
    return 0


if __name__ == "__main__":
    sys.exit(main())
