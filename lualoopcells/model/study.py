import sys
from dataclasses import dataclass

import numpy as np

from .check import BOUND_CYCLES, GRID_INPUTS, grid_peaks, x3_slope, x3_verdict
from .design import FULL_SCALE, MAX_INPUT_DBFS, amplitude, design, worst_inputs
from .filters import estimate
from .loop import loop_filter_response
from .measures import slope_db, sqnr_db
from .ntf import ModelError, out_of_band_gain
from .report import markdown
from .simulate import conversion_peaks, convert, held_sine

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
SCAN_STEPS = 1000
GRID_DENSITIES = (100_001, 250_001, 1_000_001, 4_000_001)
GRID_SHIFTS = 20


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


def cube_law_steps(cycles=CYCLES):
    """Rise of the SQNR from each N to the next if it follows N^3: 60 log10 of their ratio."""
    cycles = np.asarray(cycles, dtype=float)
    return 60 * np.log10(cycles[1:] / cycles[:-1])


def x3_end_spread(loop, cycles=CYCLES, conversions=CONVERSIONS, phase=PHASES[0], dbfs=STUDY_DBFS):
    """Largest and rms |x3(N)| over the held sine, as shares of UFS/2, for every N."""
    inputs = held_sine(amplitude(dbfs), conversions, phase)
    ends = [convert(loop, inputs, count).x3_end / (FULL_SCALE / 2) for count in cycles]
    return [(float(np.max(np.abs(end))), float(np.sqrt(np.mean(end**2)))) for end in ends]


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
    g: float
    obg: float
    pole_radius: float
    x3_peak: float
    sqnr_b0: float
    sqnr_b10: float
    sqnr_b10_filter_at_g: float

    @property
    def bounded(self):
        return x3_verdict(self.x3_peak)

    @property
    def runaway(self):
        return not np.isfinite(self.x3_peak) or self.x3_peak > RUNAWAY * FULL_SCALE / 2 or self.pole_radius >= 1


def span_row(nominal, spread, g, conversions=4000):
    """One g of the span: the spread loop with the nominal filter, and at 10 bits with the filter of
    the spread loop as well."""
    poles, obg = loop_gain_ntf(spread)
    peak = worst_x3(spread)
    inputs = held_sine(amplitude(STUDY_DBFS), conversions, PHASES[0])
    run = convert(spread, inputs, 25)
    pairs = ((nominal, 0), (nominal, 10), (spread, 10))
    with np.errstate(all="ignore"):
        figures = [sqnr_db(estimate(filter_loop, run, bits), inputs, amplitude(STUDY_DBFS)) for filter_loop, bits in pairs]
    return SpanRow(g, obg, float(np.max(np.abs(poles))), peak, *figures)


def span_table(loop, span=SPAN, dac_follows=True):
    """Every integrator's gain times g, with the DAC following or fixed (see Realisation.with_gain)."""
    return [span_row(loop, loop.with_gain(g, dac_follows), g) for g in span]


def worst_x3(loop):
    """x3 peak over held inputs up to the largest and 61 cycles, on a coarser search than the design's."""
    return float(worst_inputs(loop, amplitude(MAX_INPUT_DBFS), 61, points=2001, edge_points=1000)[2])


def x3_peak_at(loop, g):
    return worst_x3(loop.with_gain(g))


def bounded_edges(peak_of, step=0.01, limits=SPAN_LIMITS, bound=FULL_SCALE / 2, steps=SCAN_STEPS):
    """Scan g away from 1 in both directions and keep the last g whose x3 peak is within the bound.

    peak_of(g) gives the x3 peak at gain g. The scan stops at the first g past the bound, because
    the peak is not monotonic in g and a later pass would not make the range between usable. A scan
    that has not reached its limit or the bound after the given number of steps fails.
    """
    def within(g):
        peak = peak_of(g)
        return peak is not None and np.isfinite(peak) and peak <= bound

    if not within(1.0):
        raise ModelError("x3 leaves its bound at nominal gain, or its peak could not be had")
    edges = []
    for direction, limit in ((-1, limits[0]), (1, limits[1])):
        g = 1.0
        for _ in range(steps + 1):
            following = round(g + direction * step, 10)
            if direction * (following - limit) > 1e-12 or not within(following):
                break
            g = following
        else:
            raise ModelError(f"the scan of g from 1 towards {limit} in steps of {step} did not end within {steps} steps")
        edges.append(g)
    return tuple(edges)


def grid_shortfalls(loop, centre, densities=GRID_DENSITIES, shifts=GRID_SHIFTS, cycles=BOUND_CYCLES):
    """Worst share of the x3 peak that a uniform grid of held inputs misses, over shifts of the grid
    by fractions of its step, for each number of points, beside the bound x3_slope times the step.

    Only inputs within two steps of the coarsest grid around centre, the worst input of the model
    check's grid, are run. The true peak there is taken from a grid a hundred times finer than the
    finest one.
    """
    largest = amplitude(MAX_INPUT_DBFS)
    steps = [2 * largest / (points - 1) for points in densities]
    low, high = centre - 2 * max(steps), centre + 2 * max(steps)
    fine = np.arange(low, high, min(steps) / 100)
    true = conversion_peaks(loop, fine, cycles)[:, 2].max()
    rows = []
    for points, step in zip(densities, steps):
        first = np.ceil((low + largest) / step)
        index = np.arange(first, first + (high - low) / step)
        found = []
        for shift in np.arange(shifts) / shifts:
            inputs = -largest + (index + shift) * step
            found.append(conversion_peaks(loop, inputs[np.abs(inputs) <= largest], cycles)[:, 2].max())
        rows.append((points, step / largest, x3_slope(loop, cycles) * step / true, float(1 - min(found) / true)))
    return rows


def main():
    loop = design()
    first = sqnr_grid(loop, phase=PHASES[0])
    second = sqnr_grid(loop, phase=PHASES[1])
    shift = phase_shift_db(first, second)

    # SQNR AGAINST N AND B_ER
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
    print(f"N^3 alone, per step of N: {', '.join(f'{step:.2f}' for step in cube_law_steps())} dB")
    slope_rows = [[count, *(f"{value:.2f}" for value in bit_slopes(first[row]))] for row, count in enumerate(CYCLES)]
    print("\n" + markdown(["N", "0 to 1 bit (dB)", "1 to 2 bits (dB)", "3 to 10 bits (dB/bit)"], slope_rows))

    spread_rows = [[count, f"{largest:.3f}", f"{rms:.3f}"] for count, (largest, rms) in zip(CYCLES, x3_end_spread(loop))]
    print(f"\n## x3(N) at {STUDY_DBFS} dBFS, phase {PHASES[0]}, as a share of UFS/2\n")
    print(markdown(["N", "largest x3(N) magnitude", "rms x3(N)"], spread_rows))

    # GRID OF THE MODEL CHECK
    largest = amplitude(MAX_INPUT_DBFS)
    centre = grid_peaks(loop, largest)[1][2]
    print(f"\n## x3 peak missed by a uniform grid up to {MAX_INPUT_DBFS} dBFS, {GRID_SHIFTS} shifts of each grid, "
          f"near the worst input at {abs(centre) / largest:.4%} of the largest; the model check runs {GRID_INPUTS}\n")
    print(f"x3 moves with the held input at {x3_slope(loop):.0f} per unit while the bitstream stays put\n")
    print(markdown(["grid points", "step (of the largest input)", "slope times step", "worst shortfall"],
                   [[points, f"{step:.2g}", f"{bound:.2%}", f"{shortfall:.2%}"]
                    for points, step, bound, shortfall in grid_shortfalls(loop, centre)]))

    # R*C SPAN
    for title, follows in (("every path scaled by its power of g", True),
                           ("DAC charge fixed by Cd, input path and integrators scaled by g", False)):
        table = span_table(loop, dac_follows=follows)
        print(f"\n## Span: {title}, N = 25 for SQNR, up to {MAX_INPUT_DBFS} dBFS and 61 cycles for x3\n")
        print(markdown(["g", "NTF out-of-band gain", "largest pole", "x3 peak (UFS/2 = 1)", "x3 within UFS/2", "runs away",
                        "SQNR B=0", "SQNR B=10", "SQNR B=10, filter at g"],
                       [[f"{row.g:.2f}", f"{row.obg:.2f}", f"{row.pole_radius:.3f}",
                         f"{row.x3_peak:.3g}", "yes" if row.bounded else "no", "yes" if row.runaway else "no",
                         f"{row.sqnr_b0:.1f}", f"{row.sqnr_b10:.1f}", f"{row.sqnr_b10_filter_at_g:.1f}"] for row in table]))
        if not follows:
            continue

        bounded = bounded_edges(lambda g: x3_peak_at(loop, g))
        print(f"\nIn steps of 0.01, x3 stays within UFS/2 for g from {bounded[0]:.2f} to {bounded[1]:.2f}. The R1 trim "
              f"and its calibration are in .venv/bin/python -m lualoopcells.model.calibration.")
    return 0


if __name__ == "__main__":
    sys.exit(main())
