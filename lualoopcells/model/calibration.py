import argparse
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .design import (CEILING, DRIFT_ALLOWANCE, FS_HZ, FULL_SCALE, MAX_INPUT_DBFS, amplitude, band_gains, band_top,
                     design, untrimmed_design, worst_inputs)
from .filters import estimate
from .measures import fitted_sqnr_db, sqnr_db
from .ntf import ModelError
from .report import markdown
from .simulate import convert, held_sine

# SPREAD OF R1 Cd
R_PROCESS = 0.15
CD_PROCESS = 0.11
R_TEMPERATURE = (0.78, 1.17)    # res_xhigh_po at 125 C and -40 C against 25 C, from the card's tc1 and tc2
DRIFT_PER_K = -2.5e-3           # res_xhigh_po, so k_r rises by 0.25% for each kelvin

# CALIBRATION
CALIBRATION_INPUT = 0.5         # vcm +/- Vref/2, in units of Vref
FIRST_CYCLES = 200              # at the power-on code, where the residue weight is still 1
CONFIRM_CYCLES = 200
RECALIBRATION_CYCLES = 25       # a slot of the channel sequence runs ordinary conversions
CALIBRATION_BITS = 10
CONFIRMS = 4                    # confirming pairs before a calibration gives up
READING_MARGIN = 0.02           # a reading this far outside the span's k_r at its code is refused
RECALIBRATION_CONVERSIONS = 1000
CONVERSION_CYCLES = 26          # N = 25 and the reset period

# AIMS
SQNR_LOSS_DB = 3.0
AIM_CYCLES = 25
AIM_DBFS = -6.0
AIM_CONVERSIONS = 4000
FLOOR_CONVERSIONS = 16000
FLOOR_STEP = 0.005
FLOOR_LEAST = 0.5
LONGEST_TRIM = 40               # taps
OVERLOAD_STEP = 0.001
OVERLOAD_STEPS = 200
WIDE_BAND_TOP = 1.05            # the plan's first estimate of the band, for its cost

RECORD = Path(__file__).resolve().parents[1] / "sizing" / "trim.json"
TRIM_FIELDS = ("step", "taps", "nominal")
NOTE = "written by .venv/bin/python -m lualoopcells.model.calibration --write from the model's trim choice"


class CalibrationError(ModelError):
    pass


def positive(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)) \
            or not math.isfinite(value) or value <= 0:
        raise CalibrationError(f"{name} must be a finite number above 0, not {value!r}")
    return float(value)


def span(r=R_PROCESS, cd=CD_PROCESS, temperature=R_TEMPERATURE):
    """Least and greatest g = Ts / (R1 Cd) against nominal, over process and temperature."""
    return 1 / ((1 + r) * (1 + cd) * temperature[1]), 1 / ((1 - r) * (1 - cd) * temperature[0])


# TRIM
@dataclass(frozen=True)
class Trim:
    """Taps of R1 at R1 step^(code - nominal), code 0 the shortest; the power-on code is the longest."""
    step: float
    taps: int
    nominal: int

    def __post_init__(self):
        if isinstance(self.taps, bool) or not isinstance(self.taps, int) or self.taps < 2:
            raise CalibrationError(f"taps must be a whole number of 2 or more, not {self.taps!r}")
        if isinstance(self.nominal, bool) or not isinstance(self.nominal, int) or not 0 <= self.nominal < self.taps:
            raise CalibrationError(f"nominal must be a code from 0 to {self.taps - 1}, not {self.nominal!r}")
        if positive("step", self.step) <= 1:
            raise CalibrationError(f"step must be above 1, so that every tap is longer than the last, not {self.step!r}")

    @property
    def power_on(self):
        return self.taps - 1

    def factor(self, code):
        return self.step ** (code - self.nominal)

    def factors(self):
        return np.array([self.factor(code) for code in range(self.taps)])


def read_trim_record(path=RECORD):
    try:
        record = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise CalibrationError(f"cannot read the trim record {path}: {error}") from error
    if not isinstance(record, dict) or set(record) != {"note", *TRIM_FIELDS}:
        raise CalibrationError(f"the trim record {path} must be a table of exactly note, {', '.join(TRIM_FIELDS)}")
    return record


def trim_from(record):
    """The Trim of a record's step, taps and nominal."""
    if not isinstance(record, dict):
        raise CalibrationError(f"the trim record must be a table of fields, not {type(record).__name__}")
    missing = [name for name in TRIM_FIELDS if name not in record]
    if missing:
        raise CalibrationError(f"the trim record is missing {', '.join(missing)}")
    return Trim(*(record[name] for name in TRIM_FIELDS))


def load_trim(path=RECORD):
    return trim_from(read_trim_record(path))


def choose_trim(floor, spread=None, ceiling=CEILING, drift=DRIFT_ALLOWANCE, longest=LONGEST_TRIM):
    """The fewest taps, with one at factor 1, that bring every g of the spread to a k_r at or below
    the ceiling and, after a drift down, at or above the floor; the step is the geometric mean of
    the least and the greatest that work, and among the nominal codes the widest such range wins.

    Setting j leaves k_r from ceiling / step up to ceiling, so the step is at most
    ceiling (1 - drift) / floor. The longest tap must reach g_hi / ceiling, and the shortest must
    leave the lowest g above ceiling / step.
    """
    low, high = spread or span()
    floor, ceiling = positive("the floor", floor), positive("the ceiling", ceiling)
    if not 0 < low <= 1 <= high or not 0 <= drift < 1 or floor >= ceiling * (1 - drift):
        raise CalibrationError(f"no trim can bring {low:.4f} to {high:.4f} between {floor} and {ceiling}")
    most = ceiling * (1 - drift) / floor
    for taps in range(2, longest + 1):
        options = []
        for nominal in range(taps - 1):
            least = least_step(taps, nominal, (low, high), ceiling)
            if least < most:
                options.append((most / least, nominal, least))
        if options:
            _, nominal, least = max(options)
            step = math.sqrt(least * most)
            rounded = round(step, 4)
            return Trim(rounded if least < rounded <= most else step, taps, nominal), (least, most)
    raise CalibrationError(f"no trim of up to {longest} taps brings {low:.4f} to {high:.4f} between {floor} and {ceiling}")


def least_step(taps, nominal, spread=None, ceiling=CEILING):
    """Smallest step with which taps, the nominal one at factor 1, reach both ends of the spread."""
    low, high = spread or span()
    return max((high / ceiling) ** (1 / (taps - 1 - nominal)), (ceiling / low) ** (1 / (nominal + 1)))


def fewest_taps_floor(taps, spread=None, ceiling=CEILING, drift=DRIFT_ALLOWANCE):
    """Highest k_r floor that the given number of taps can hold: the least step over every nominal code."""
    step = min(least_step(taps, nominal, spread, ceiling) for nominal in range(taps - 1))
    return ceiling * (1 - drift) / step


def pick(trim, g, ceiling=CEILING):
    """The code with the largest k_r = g / factor at or below the ceiling."""
    g = positive("g", g)
    fits = np.nonzero(g / trim.factors() <= ceiling)[0]
    if fits.size == 0:
        raise CalibrationError(f"g = {g:.4f} leaves k_r at {g / trim.factor(trim.power_on):.4f} even at the "
                               f"longest tap, above the ceiling {ceiling}")
    return int(fits[0])


# CALIBRATION SEQUENCE
@dataclass(frozen=True)
class Calibration:
    code: int
    gain: float             # measured k_r at that code, the filter's gain; its square weights the residue
    readings: tuple         # (code, reading) in the order taken


def check_reading(reading, trim, code, spread=None, margin=READING_MARGIN):
    """A reading of k_r must be a number inside the span's k_r at its code, with a small margin."""
    low, high = spread or span()
    if isinstance(reading, bool) or not isinstance(reading, (int, float, np.floating)) or not math.isfinite(reading):
        raise CalibrationError(f"the calibration reading at code {code} is {reading!r}, not a number")
    least = low / trim.factor(code) * (1 - margin)
    most = high / trim.factor(code) * (1 + margin)
    if not least <= reading <= most:
        raise CalibrationError(f"the calibration reading {reading:.6g} at code {code} lies outside "
                               f"{least:.4f} to {most:.4f}, the span's k_r there")
    return float(reading)


def settle(read, trim, code, g, readings, ceiling, spread, confirms, cycles):
    """Confirm a code by a conversion pair at it, moving one tap while the reading leaves the band.

    A code whose reading was above the ceiling is never taken again, so that two readings either
    side of a band's edge cannot toggle the code."""
    above = set()
    for _ in range(confirms):
        predicted = g / trim.factor(code)
        reading = check_reading(read(code, predicted**2, cycles), trim, code, spread)
        readings.append((code, reading))
        g = reading * trim.factor(code)
        if reading > ceiling:
            if code == trim.power_on:
                raise CalibrationError(f"k_r reads {reading:.6g} at the longest tap, above the ceiling {ceiling}")
            above.add(code)
            code += 1
        elif reading <= ceiling / trim.step and code > 0 and code - 1 not in above:
            code -= 1
        else:
            return Calibration(code, reading, tuple(readings))
    raise CalibrationError(f"the code did not settle within {confirms} confirming pairs: readings {readings}")


def calibrate(read, trim, ceiling=CEILING, spread=None, confirms=CONFIRMS, cycles=(FIRST_CYCLES, CONFIRM_CYCLES)):
    """Power-on calibration. read(code, residue_weight, cycles) converts vcm +/- Vref/2 at a code and
    gives k_r from the difference; the first pair runs at the longest tap with the nominal filter."""
    first_cycles, confirm_cycles = cycles
    code = trim.power_on
    first = check_reading(read(code, 1.0, first_cycles), trim, code, spread)
    g = first * trim.factor(code)
    return settle(read, trim, pick(trim, g, ceiling), g, [(code, first)], ceiling, spread, confirms, confirm_cycles)


def recalibrate(read, trim, calibration, ceiling=CEILING, spread=None, confirms=CONFIRMS,
                cycles=RECALIBRATION_CYCLES):
    """A slot of the channel sequence, in ordinary conversions: a pair at the current code with the
    stored residue weight, then a confirming pair with the weight of that reading. The code moves
    only when the reading has left the band."""
    code = calibration.code
    reading = check_reading(read(code, calibration.gain**2, cycles), trim, code, spread)
    g = reading * trim.factor(code)
    start = code if ceiling / trim.step < reading <= ceiling or (code == 0 and reading <= ceiling) else pick(trim, g, ceiling)
    return settle(read, trim, start, g, [(code, reading)], ceiling, spread, confirms, cycles)


def chip(loop, g, trim, bits=CALIBRATION_BITS, offset=0.0, kelvin=0.0):
    """The read function of a model chip at g (warmed by kelvin since its trim was set); offset is
    an input-referred offset in units of Vref, which the pair's difference removes."""
    def read(code, residue_weight, cycles):
        spread_loop = loop.with_gain(drifted(g / trim.factor(code), kelvin), dac_follows=False)
        inputs = np.array([CALIBRATION_INPUT, -CALIBRATION_INPUT]) + offset
        values = estimate(loop, convert(spread_loop, inputs, cycles), bits, residue_weight=residue_weight)
        return float((values[0] - values[1]) / (2 * CALIBRATION_INPUT))
    return read


# DRIFT
def drifted(gain, kelvin, per_k=DRIFT_PER_K):
    """k_r once the die has warmed by kelvin: R1, R2 and R3 fall together and Cd stays."""
    return gain / (1 + per_k * kelvin)


def interval_kelvin(drift=DRIFT_ALLOWANCE, per_k=DRIFT_PER_K):
    """Largest temperature change, either way, that keeps k_r within the drift allowance."""
    return min(abs((1 / (1 + drift) - 1) / per_k), abs((1 / (1 - drift) - 1) / per_k))


def tolerated_slew(conversions=RECALIBRATION_CONVERSIONS, kelvin=None, cycles=CONVERSION_CYCLES, fs=FS_HZ):
    """Fastest temperature slew, K/s, that a slot every so many conversions holds within the allowance."""
    kelvin = interval_kelvin() if kelvin is None else kelvin
    return kelvin / (conversions * cycles / fs)


# FIGURES OF A TRIMMED CHIP
def trimmed_sqnr(loop, true_gain, filter_gain, bits, cycles=AIM_CYCLES, dbfs=AIM_DBFS, conversions=AIM_CONVERSIONS):
    """Fitted and raw SQNR of a chip at k_r = true_gain whose filter keeps filter_gain."""
    inputs = held_sine(amplitude(dbfs), conversions, 0.25)
    run = convert(loop.with_gain(true_gain, dac_follows=False), inputs, cycles)
    values = estimate(loop, run, bits, gain=filter_gain, residue_weight=filter_gain**2)
    return fitted_sqnr_db(values, inputs, amplitude(dbfs)), sqnr_db(values, inputs, amplitude(dbfs))


def x3_peak(loop, gain):
    """x3 peak of the fixed-DAC loop at k_r = gain, over held inputs up to -3 dBFS and 61 cycles."""
    return float(worst_inputs(loop.with_gain(gain, dac_follows=False), amplitude(MAX_INPUT_DBFS), 61,
                              points=2001, edge_points=1000)[2])


@dataclass(frozen=True)
class SpanPoint:
    g: float
    code: int
    gain: float                 # k_r that the calibration measured
    true_gain: float
    fitted: dict                # (bits, kelvin) to dB
    raw: dict
    x3_peak: float              # at the highest k_r that the drift reaches

    @property
    def gain_error(self):
        return abs(self.gain / self.true_gain - 1)


def span_point(loop, trim, g, bits=(0, 10), kelvin=None, conversions=AIM_CONVERSIONS):
    kelvin = interval_kelvin() if kelvin is None else kelvin
    calibration = calibrate(chip(loop, g, trim), trim)
    true_gain = g / trim.factor(calibration.code)
    fitted, raw = {}, {}
    for bit_count in bits:
        for warming in (0.0, kelvin, -kelvin):
            key = (bit_count, warming)
            fitted[key], raw[key] = trimmed_sqnr(loop, drifted(true_gain, warming), calibration.gain, bit_count,
                                                 conversions=conversions)
    peak = x3_peak(loop, drifted(true_gain, kelvin))
    return SpanPoint(g, calibration.code, calibration.gain, true_gain, fitted, raw, peak)


def span_summary(points, kelvin):
    """Least fitted SQNR over the drift either way, least raw SQNR at calibration, for each bits;
    largest x3 peak and gain error after calibration; lowest and highest k_r that the drift
    reaches; over every point of a span run."""
    if not points:
        raise CalibrationError("the span run has no points")
    bits = sorted({key[0] for point in points for key in point.fitted})
    summary = {
        "least_fitted": {count: min(point.fitted[(count, warming)] for point in points for warming in (0.0, kelvin, -kelvin))
                         for count in bits},
        "least_raw": {count: min(point.raw[(count, 0.0)] for point in points) for count in bits},
        "largest_peak": max(point.x3_peak for point in points),
        "largest_gain_error": max(point.gain_error for point in points),
        "lowest_gain": min(drifted(point.true_gain, -kelvin) for point in points),
        "highest_gain": max(drifted(point.true_gain, kelvin) for point in points),
    }
    figures = [*summary["least_fitted"].values(), *summary["least_raw"].values(), summary["largest_peak"],
               summary["largest_gain_error"], summary["lowest_gain"], summary["highest_gain"]]
    if not all(math.isfinite(value) for value in figures):
        raise CalibrationError("a figure of the span run is not a number")
    return summary


def span_grid(trim, points=41, spread=None):
    """Evenly spread g over the span, with both ends and each g where the chosen code changes."""
    low, high = spread or span()
    changes = [CEILING * factor for factor in trim.factors() if low < CEILING * factor < high]
    edges = [value for change in changes for value in (change * (1 - 1e-6), change * (1 + 1e-6))]
    return np.unique(np.concatenate([np.linspace(low, high, points), edges]))


# CHOICES FROM THE MODEL
def floor_figures(loop, gain, bits=(0, 10), drift=DRIFT_ALLOWANCE, conversions=FLOOR_CONVERSIONS):
    """The aim's figures of a chip at k_r = gain: fitted SQNR with the filter kept from a calibration
    at gain / (1 - drift), before the die cooled, and raw SQNR with the filter at gain."""
    figures = {}
    for bit_count in bits:
        figures[("fitted", bit_count)] = trimmed_sqnr(loop, gain, gain / (1 - drift), bit_count, conversions=conversions)[0]
        figures[("raw", bit_count)] = trimmed_sqnr(loop, gain, gain, bit_count, conversions=conversions)[1]
    return figures


def gain_floor(loop, bits=(0, 10), loss=SQNR_LOSS_DB, step=FLOOR_STEP, least=FLOOR_LEAST, drift=DRIFT_ALLOWANCE,
               conversions=FLOOR_CONVERSIONS):
    """Lowest k_r, on a grid of step below 1, whose figures (floor_figures) all stay within loss of
    the same figures at k_r = 1 with an exact filter; the scan fails if it passes least."""
    nominal = floor_figures(loop, 1.0, bits, 0.0, conversions)
    gain = 1.0
    for _ in range(int(round((1 - least) / step)) + 1):
        lower = round(gain - step, 10)
        if lower < least:
            break
        figures = floor_figures(loop, lower, bits, drift, conversions)
        if any(figures[key] < nominal[key] - loss for key in nominal):
            return gain
        gain = lower
    raise CalibrationError(f"the SQNR stays within {loss} dB of nominal down to k_r = {least}, so the scan found no floor")


def overload_gain(loop, start=None, step=OVERLOAD_STEP, steps=OVERLOAD_STEPS, bound=FULL_SCALE / 2):
    """Last k_r, stepping up from the top of the band, whose x3 peak stays within UFS/2."""
    gain = band_top() if start is None else start
    if not x3_peak(loop, gain) <= bound:
        raise CalibrationError(f"x3 leaves UFS/2 already at k_r = {gain}")
    for _ in range(steps):
        following = round(gain + step, 10)
        if not x3_peak(loop, following) <= bound:
            return gain
        gain = following
    raise CalibrationError(f"x3 stays within UFS/2 for {steps} steps of {step} above the band, so no overload was found")


def write_record(trim, path=RECORD):
    record = {"note": NOTE, "step": trim.step, "taps": trim.taps, "nominal": trim.nominal}
    Path(path).write_text(json.dumps(record, indent=2) + "\n")


# REPORT
def main(argv=None):
    parser = argparse.ArgumentParser(prog=".venv/bin/python -m lualoopcells.model.calibration",
                                     description="Choose the R1 trim from the model and run its calibration over the span.")
    parser.add_argument("--write", action="store_true", help=f"write the chosen trim to {RECORD.name}")
    options = parser.parse_args(argv)
    try:
        return report(options.write)
    except ModelError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


def report(write=False):
    loop = design()
    low, high = span()
    kelvin = interval_kelvin()
    print(f"## Span\n\nR1 Cd from {1 / high:.3f} to {1 / low:.3f} of nominal, so g = Ts / (R1 Cd) from "
          f"{low:.4f} to {high:.4f} ({high / low:.3f}:1)\n")

    # FLOOR
    floor = gain_floor(loop)
    rows = []
    keys = [("fitted", 0), ("fitted", 10), ("raw", 0), ("raw", 10)]
    for gain in sorted({1.0, 0.95, floor, round(floor - FLOOR_STEP, 10), 0.9}, reverse=True):
        figures = floor_figures(loop, gain, drift=0.0 if gain == 1.0 else DRIFT_ALLOWANCE)
        rows.append([f"{gain:.3f}", *(f"{figures[key]:.2f}" for key in keys)])
    print(f"## Floor: SQNR at N = {AIM_CYCLES}, {AIM_DBFS:g} dBFS, {FLOOR_CONVERSIONS} conversions; fitted with the filter "
          f"kept from before a drift of {DRIFT_ALLOWANCE:.1%} down, raw with the chip's own k_r\n")
    print(markdown(["k_r", "fitted B=0 (dB)", "fitted B=10 (dB)", "raw B=0 (dB)", "raw B=10 (dB)"], rows))
    print(f"\nThe lowest k_r with every figure within {SQNR_LOSS_DB:g} dB of k_r = 1, in steps of {FLOOR_STEP}: {floor:.3f}\n")

    # DRIFT
    rows = []
    for share in sorted({0.0, DRIFT_ALLOWANCE / 2, DRIFT_ALLOWANCE, 2 * DRIFT_ALLOWANCE, 0.003, 0.01}):
        fitted, raw = trimmed_sqnr(loop, 1.0 + share, 1.0, 10, conversions=FLOOR_CONVERSIONS)
        rows.append([f"{share:.2%}", f"{share / abs(DRIFT_PER_K):.1f}", f"{fitted:.2f}", f"{raw:.2f}"])
    print("## Drift: a chip at k_r = 1 + drift whose filter keeps k_r = 1, B=10\n")
    print(markdown(["drift of k_r", "kelvin", "fitted SQNR (dB)", "raw SQNR (dB)"], rows))
    print(f"\nDrift allowance {DRIFT_ALLOWANCE:.2%}: recalibrate before the die moves by {kelvin:.3f} K. A slot every "
          f"{RECALIBRATION_CONVERSIONS} conversions of N = 25 ({RECALIBRATION_CONVERSIONS * CONVERSION_CYCLES / FS_HZ * 1e3:.1f} ms) "
          f"holds that for slews up to {tolerated_slew():.2f} K/s, and a slot every "
          f"{10 * RECALIBRATION_CONVERSIONS} up to {tolerated_slew(10 * RECALIBRATION_CONVERSIONS):.3f} K/s.\n")

    # LONGER INTERVAL
    doubled = 2 * DRIFT_ALLOWANCE
    doubled_floor = gain_floor(loop, drift=doubled)
    doubled_trim = choose_trim(doubled_floor, drift=doubled)[0]
    print(f"With twice the allowance ({doubled:.2%}, {interval_kelvin(doubled):.3f} K) the floor rises to "
          f"{doubled_floor:.3f} and the trim needs {doubled_trim.taps} taps.\n")

    # TRIM
    trim, (least, most) = choose_trim(floor)
    print(f"## Trim\n\n{trim.taps} taps, step {trim.step}, nominal code {trim.nominal}, power-on code {trim.power_on} "
          f"(the step may lie from {least:.4f} to {most:.4f}); factors "
          + ", ".join(f"{factor:.4f}" for factor in trim.factors()))
    fewer = fewest_taps_floor(trim.taps - 1)
    nominal = floor_figures(loop, 1.0, drift=0.0)
    figures = floor_figures(loop, fewer)
    short = ", ".join(f"{kind} B={bits} {figures[(kind, bits)]:.2f} dB against {nominal[(kind, bits)] - SQNR_LOSS_DB:.2f} dB"
                      for kind, bits in figures if figures[(kind, bits)] < nominal[(kind, bits)] - SQNR_LOSS_DB)
    print(f"With {trim.taps - 1} taps the lowest k_r after a drift down is {fewer:.4f} at best, against the floor "
          f"{floor:.3f}: {short or 'every figure still within the aim on this run'}.")
    recorded = load_trim()
    print(f"Record {RECORD.name}: {recorded.taps} taps, step {recorded.step}, nominal {recorded.nominal}"
          f"{'' if recorded == trim else ' (differs from the choice above)'}\n")
    if write:
        write_record(trim)
        print(f"wrote {RECORD}\n")

    # HEADROOM
    untrimmed = untrimmed_design()
    wide = design(gains=band_gains(top=WIDE_BAND_TOP))
    top = band_top()
    figures = {name: [trimmed_sqnr(model, 1.0, 1.0, bits, conversions=FLOOR_CONVERSIONS)[0] for bits in (0, 10)]
               for name, model in (("band", loop), ("untrimmed", untrimmed), ("wide", wide))}
    print(f"## Headroom\n\nThe states are scaled for k_r up to {top:.5f}. At k_r = 1 the fitted SQNR is "
          f"{figures['band'][0]:.2f} dB (B=0) and {figures['band'][1]:.2f} dB (B=10), against {figures['untrimmed'][0]:.2f} "
          f"and {figures['untrimmed'][1]:.2f} dB for the loop scaled at k_r = 1 alone, and {figures['wide'][0]:.2f} and "
          f"{figures['wide'][1]:.2f} dB for a loop scaled up to k_r = {WIDE_BAND_TOP}. x3 stays within UFS/2 up to "
          f"k_r = {overload_gain(loop):.3f} (steps of {OVERLOAD_STEP}); the loop scaled at k_r = 1 alone keeps it up to "
          f"{overload_gain(untrimmed, start=1.0):.3f}.\n")

    # START-UP AND SPAN
    rows = []
    points = [span_point(loop, trim, g) for g in span_grid(trim)]
    for point in points:
        rows.append([f"{point.g:.4f}", f"{point.g / trim.factor(trim.power_on):.3f}", point.code,
                     f"{point.true_gain:.4f}", f"{point.gain_error:.1e}",
                     *(f"{point.fitted[(bits, 0.0)]:.1f}" for bits in (0, 10)),
                     *(f"{min(point.fitted[(bits, warming)] for warming in (kelvin, -kelvin)):.1f}" for bits in (0, 10)),
                     *(f"{point.raw[(bits, 0.0)]:.1f}" for bits in (0, 10)),
                     f"{point.x3_peak:.3f}"])
    print(f"## Start-up and span: calibration from the power-on code, N = {FIRST_CYCLES}, then SQNR at N = {AIM_CYCLES}, "
          f"{AIM_DBFS:g} dBFS, {AIM_CONVERSIONS} conversions; drift of {kelvin:.3f} K either way\n")
    print(markdown(["g", "k_r at power-on", "code", "k_r", "gain error", "fitted B=0", "fitted B=10",
                    "fitted B=0, drift", "fitted B=10, drift", "raw B=0", "raw B=10", "x3 peak, drift up"], rows))
    nominal = floor_figures(loop, 1.0, drift=0.0, conversions=AIM_CONVERSIONS)
    summary = span_summary(points, kelvin)
    for bits in (0, 10):
        print(f"\nB={bits}: least fitted SQNR {summary['least_fitted'][bits]:.2f} dB (aim "
              f"{nominal[('fitted', bits)] - SQNR_LOSS_DB:.2f} dB), least raw SQNR at calibration "
              f"{summary['least_raw'][bits]:.2f} dB (aim {nominal[('raw', bits)] - SQNR_LOSS_DB:.2f} dB)")
    print(f"Largest gain error after calibration: {summary['largest_gain_error']:.2e}; "
          f"largest x3 peak with the drift: {summary['largest_peak']:.4f} of UFS/2; k_r from "
          f"{summary['lowest_gain']:.4f} to {summary['highest_gain']:.4f} with the drift")

    # RECALIBRATION
    rows = []
    # A chip at either end of the span is already at its hottest or coldest.
    for g, warmings in ((low, (kelvin, 10.0, 40.0)), (1.0, (kelvin, -kelvin, 10.0, -10.0)), (high, (-kelvin, -10.0, -40.0))):
        calibration = calibrate(chip(loop, g, trim), trim)
        for warming in warmings:
            again = recalibrate(chip(loop, g, trim, kelvin=warming), trim, calibration)
            true_gain = drifted(g / trim.factor(again.code), warming)
            rows.append([f"{g:.4f}", calibration.code, f"{warming:+.3f}", again.code, f"{again.gain:.5f}",
                         f"{abs(again.gain / true_gain - 1):.1e}"])
    print(f"\n## Recalibration: two pairs of N = {RECALIBRATION_CYCLES} conversions, B={CALIBRATION_BITS}, "
          f"from the code of the power-on calibration\n")
    print(markdown(["g", "code", "warmed by (K)", "code after", "k_r after", "gain error"], rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
