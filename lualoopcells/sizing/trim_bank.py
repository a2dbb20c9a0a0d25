import argparse
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

from .. import spice
from ..kit import KitError, kit_root
from ..netlist import render
from ..primitives.cells import SharedSource
from ..primitives.record import RecordError
from . import passives, reset_switch, trim_record
from .opamp.checks import Check, Exact, failure
from .opamp.rules import BUILD, SLOW
from .switches import RESET_SWITCH, TRIM_SWITCH

# REVIEW RULES
LEAKAGE_MAX = 10e-12            # A into sum from one off switch, slow corner
OFFSET_MAX = 1e-3               # V, all leakage on sum times R1, slow corner
DRIFT_SHARE = 0.01              # on-resistance over the swing, share of the shortest tap's step
FREQUENCY = 3.5e6               # Hz, near the op-amp's unity-gain frequency
GMIN = 1e-18                    # ngspice's default gmin alone reads about 0.8 pA
# An even count keeps vin off vcm, where the switch carries no current.
SWEEP_POINTS = 10
SIDES = ("low", "vcm", "high")  # tap voltage of an off switch: vcm - Vref, vcm, vcm + Vref
COLD = "cold"                   # ss devices at -40 C and 1.62 V, the least overdrive

# CANDIDATES
# Two fingers with sum on the inner diffusion. The smallest gate area that meets both rules is
# chosen, the narrower of two equal areas first.
FINGER_WIDTHS = (0.42, *(round(0.45 + 0.05 * step, 2) for step in range(22)))    # um, to 1.5
LENGTHS = (0.15, 0.18, 0.25)
FINGERS = 2

# The code that closes the most capacitance onto sum at the slow corner, found by
# .venv/bin/python -m lualoopcells.sizing.trim_bank. The loop rows *_worst_code run at it.
WORST_CODE = 6


# CANDIDATES
@dataclass(frozen=True)
class Candidate:
    w: float                # um, both fingers
    l: float
    fingers: int = FINGERS

    @property
    def area(self):
        return self.w * self.l

    @property
    def device(self):
        return SharedSource("M", "d", "g", "s", "b", self.w, self.l, self.fingers)

    @property
    def text(self):
        return f"{self.w:g}/{self.l:g} um, {self.fingers} fingers"


def candidates(switch=TRIM_SWITCH):
    """Every candidate in order of size, the record's own switch among them."""
    trim_record.check_switch(switch)
    found = {Candidate(round(FINGERS * width, 3), length) for width in FINGER_WIDTHS for length in LENGTHS}
    found.add(Candidate(float(switch["w"]), float(switch["l"]), switch["fingers"]))
    return sorted(found, key=lambda candidate: (candidate.area, candidate.w))


# LOOK-UP
@dataclass(frozen=True)
class Closed:
    ron: float              # ohm at vcm
    ron_least: float        # over the swing
    ron_most: float

    @property
    def drift(self):
        return self.ron_most - self.ron_least


@dataclass(frozen=True)
class Switch(Closed):
    candidate: Candidate = None
    leakage: float = math.nan   # A into sum, the worst tap voltage


@dataclass(frozen=True)
class Bank:
    corner: spice.Corner
    switches: tuple         # Switch of each candidate
    capacitance: dict       # F on sum at FREQUENCY, by code
    ron: dict               # Closed, the switch of each code
    total_leakage: float    # A into sum, nominal code and the reset switch
    step: float             # ohm, the shortest tap's step


def sweep(corner, vref=passives.VREF):
    """vin from vcm - Vref to vcm + Vref: start, stop and step of ngspice's dc. The stop lies half a
    step past vcm + Vref, because rounding would otherwise drop the last point."""
    vcm = corner.vdd / 2
    step = 2 * vref / (SWEEP_POINTS - 1)
    return vcm - vref, vcm + vref + step / 2, step


def deck(corner, header, record, found, switch=TRIM_SWITCH):
    _, taps, nominal = trim_record.check(record)
    # the same cell netlists the build writes
    cells = (render("trim_bank.spice.j2", **trim_record.parts(record, switch))
             + render("reset_switch.spice.j2", **reset_switch.parts(RESET_SWITCH)))
    return render("lookup/trim_bank.sp.j2", corner=corner.name, header=header, cells=cells, gmin=GMIN,
                  vref=passives.VREF, candidates=[candidate.device for candidate in found], sides=SIDES,
                  shortest=trim_record.lengths(record)[0], codes=list(range(taps)), nominal=nominal,
                  frequency=FREQUENCY, sweep=sweep(corner), middle=SWEEP_POINTS // 2, model=trim_record.MODEL)


def names(found, taps):
    wanted = ["total_leakage", "frequency_found", "sweep_points"]
    for index in range(len(found)):
        wanted += [f"c{index}_{side}_leakage" for side in SIDES]
        wanted += [f"c{index}_ron_{figure}" for figure in ("least", "most", "vcm")]
    for code in range(taps):
        wanted += [f"code{code}_capacitance"] + [f"code{code}_ron_{figure}" for figure in ("least", "most", "vcm")]
    return wanted


def positive(values, name, zero=False):
    value = values[name]
    if not (math.isfinite(value) and (value >= 0 if zero else value > 0)):
        raise spice.SpiceError(f"{name} = {value:g} is not {'0 or more' if zero else 'above 0'}")
    return value


def read(log, corner, record, found):
    """The bank's figures from the look-up's log; a figure missing or garbled raises, and so does a
    leakage below 0 or any other figure not above 0. Cold junctions leak nothing that ngspice resolves."""
    step, taps, _ = trim_record.check(record)
    values = spice.figures(log, names(found, taps))
    if values["sweep_points"] != SWEEP_POINTS:
        raise spice.SpiceError(f"the sweep of vin has {values['sweep_points']:g} points, not {SWEEP_POINTS}")
    if not math.isclose(values["frequency_found"], FREQUENCY, rel_tol=1e-9):
        raise spice.SpiceError(f"the capacitance is read at {values['frequency_found']:g} Hz, not {FREQUENCY:g} Hz")

    def resistance(prefix):
        least, most, vcm = (positive(values, f"{prefix}_ron_{figure}") for figure in ("least", "most", "vcm"))
        if not least <= vcm <= most:
            raise spice.SpiceError(f"{prefix}: on-resistance {vcm:g} ohm at vcm lies outside {least:g} to {most:g} ohm")
        return vcm, least, most

    switches = []
    for index, candidate in enumerate(found):
        leakage = max(positive(values, f"c{index}_{side}_leakage", zero=True) for side in SIDES)
        switches.append(Switch(*resistance(f"c{index}"), candidate, leakage))
    ron = {code: Closed(*resistance(f"code{code}")) for code in range(taps)}
    capacitance = {code: positive(values, f"code{code}_capacitance") for code in range(taps)}
    shortest = trim_record.tap_resistances(trim_record.lengths(record))[0]
    total = positive(values, "total_leakage", zero=True)
    return Bank(corner, tuple(switches), capacitance, ron, total, shortest * (step - 1))


def look_up(corner, kit, folder, record=None, switch=TRIM_SWITCH):
    record = trim_record.load_record() if record is None else record
    found = candidates(switch)
    log = spice.run(deck(corner, spice.header(corner, kit), record, found, switch), folder)
    return read(log, corner, record, found)


def cold(corners):
    return replace(corners[SLOW], name=COLD, temp=-40.0)


# CHOICES
def worst_code(capacitance):
    """The code with the most capacitance on sum; the lower code of a tie."""
    if not capacitance:
        raise ValueError("no code to pick from")
    return max(sorted(capacitance), key=lambda code: capacitance[code])


def meets(switch, step):
    return switch.leakage < LEAKAGE_MAX and switch.drift <= DRIFT_SHARE * step


def smallest(bank):
    """The first candidate, in order of size, that meets both rules, or None."""
    return next((switch for switch in bank.switches if meets(switch, bank.step)), None)


def chosen(bank, switch=TRIM_SWITCH):
    record = Candidate(float(switch["w"]), float(switch["l"]), switch["fingers"])
    matches = [found for found in bank.switches if found.candidate == record]
    if len(matches) != 1:
        raise ValueError(f"the look-up has {len(matches)} figures of the recorded switch, not one")
    return matches[0]


def checks(bank, switch=TRIM_SWITCH, worst=WORST_CODE, r1=passives.R1):
    """The review checks of the bank at the slow corner."""
    mine = chosen(bank, switch)
    best = smallest(bank)
    found = worst_code(bank.capacitance)
    return [
        Check("one switch's leakage into sum", mine.leakage, LEAKAGE_MAX, True, "pA", 1e12, bank.corner.name),
        Check("on-resistance drift over the swing, shortest tap", mine.drift, DRIFT_SHARE * bank.step, True, "ohm",
              where=bank.corner.name),
        Check("leakage on sum times R1, nominal code and reset switch", bank.total_leakage * r1, OFFSET_MAX, True,
              "mV", 1e3, bank.corner.name),
        Exact("TRIM_SWITCH is the smallest switch that meets both",
              best is not None and best.candidate == mine.candidate,
              f"recorded {mine.candidate.text}, smallest {best.candidate.text if best else 'none'}"),
        Exact("WORST_CODE has the most capacitance on sum", found == worst,
              f"recorded {worst}, found {found} ({bank.capacitance[found] * 1e15:.1f} fF)"),
    ]


# TABLES
def switch_row(switch, step):
    return (f"  {switch.candidate.text:<24}{switch.leakage * 1e12:9.2f}{switch.ron / 1e3:10.2f}"
            f"{switch.drift:11.1f}{switch.drift / step * 100:9.2f}%  {'meets' if meets(switch, step) else 'fails'}")


def candidate_table(bank, switch=TRIM_SWITCH):
    """Every candidate up to the recorded switch or the smallest that meets both rules, whichever
    comes later, so that each smaller one shows why it fails."""
    best = smallest(bank)
    last = max(chosen(bank, switch), best or bank.switches[-1], key=bank.switches.index)
    rows = [f"{bank.corner.name}: {bank.corner.process}, {bank.corner.vdd:g} V, {bank.corner.temp:g} C; "
            f"step of the shortest tap {bank.step / 1e3:.2f} kohm, drift allowed {DRIFT_SHARE * bank.step:.0f} ohm",
            f"  {'switch':<24}{'leak pA':>9}{'Ron kohm':>10}{'drift ohm':>11}{'of step':>10}"]
    for found in bank.switches:
        rows.append(switch_row(found, bank.step))
        if found is last:
            break
    return "\n".join(rows)


def code_table(bank, record, r1=passives.R1):
    ohms = trim_record.tap_resistances(trim_record.lengths(record, r1))
    rows = [f"  {'code':<6}{'tap kohm':>10}{'Ron kohm':>10}{'drift ohm':>11}{'C on sum fF':>13}"]
    for code, capacitance in bank.capacitance.items():
        closed = bank.ron[code]
        rows.append(f"  {code:<6}{ohms[code] / 1e3:10.2f}{closed.ron / 1e3:10.2f}{closed.drift:11.1f}"
                    f"{capacitance * 1e15:13.1f}")
    return "\n".join(rows)


def worst_text(bank):
    code = worst_code(bank.capacitance)
    return (f"worst code {code} at {bank.corner.name}: Ron {bank.ron[code].ron / 1e3:.2f} kohm at vcm, "
            f"{bank.capacitance[code] * 1e15:.1f} fF on sum at {FREQUENCY / 1e6:g} MHz")


# COMMAND
def main(argv=None):
    parser = argparse.ArgumentParser(prog=".venv/bin/python -m lualoopcells.sizing.trim_bank",
                                     description="Look-ups of the R1 trim bank's switch at the slow corner and cold.")
    parser.add_argument("--out", default=str(BUILD / "trim_bank"), help="folder of the look-up runs")
    arguments = parser.parse_args(argv)
    start = time.monotonic()

    found = []
    try:
        record = trim_record.load_record()
        corners = spice.corners()
        runs = {SLOW: corners[SLOW], COLD: cold(corners)}
        kit = kit_root()
        with ThreadPoolExecutor(max_workers=2) as pool:
            futures = {name: pool.submit(look_up, corner, kit, Path(arguments.out) / name, record)
                       for name, corner in runs.items()}
            banks = {name: future.result() for name, future in futures.items()}

        slow, cold_bank = banks[SLOW], banks[COLD]
        print(candidate_table(slow))
        print(code_table(slow, record))
        print(worst_text(slow))
        print(f"leakage on sum, nominal code and reset switch: {slow.total_leakage * 1e12:.1f} pA, "
              f"{slow.total_leakage * passives.R1 * 1e3:.3f} mV through R1")
        print()
        print(f"for information, {cold_bank.corner.process} at {cold_bank.corner.temp:g} C and "
              f"{cold_bank.corner.vdd:g} V")
        print(f"  {'switch':<24}{'leak pA':>9}{'Ron kohm':>10}{'drift ohm':>11}{'of step':>10}")
        print(switch_row(chosen(cold_bank), cold_bank.step))
        print(code_table(cold_bank, record))
        print(worst_text(cold_bank))
        print()
        found += checks(slow)
    except (spice.SpiceError, RecordError, passives.SizingError, KitError, OSError, ValueError) as error:
        found.append(failure("look-up", f"{type(error).__name__}: {error}"))

    print("CHECKS")
    for check in found:
        print(check.text())
    print(f"wall time {time.monotonic() - start:.1f} s")
    return 0 if found and all(check.passed for check in found) else 1


if __name__ == "__main__":
    sys.exit(main())
