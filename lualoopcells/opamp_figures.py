import argparse
import math
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import benches, spice
from .cells import integrator
from .corner_table import corner_table
from .kit import KitError, kit_root
from .model.report import markdown
from .primitives.record import RecordError
from .sizing.opamp.checks import Exact, checks, limits, worst
from .sizing.opamp.hand import band_share, integrator_load, size
from .sizing.opamp.lookups import MODELS, look_up
from .sizing.opamp.record import check, load_record
from .sizing.opamp.rules import IBIAS, SETS, SLOW, SizingError
from .sizing.trim_bank import WORST_CODE

OUT = spice.ROOT / "doc" / "opamp_figures.md"
RUNS = spice.ROOT / "build" / "opamp_figures"
CONFIG = spice.ROOT / "signoff" / "integrator.toml"
COMMAND = ".venv/bin/python -m lualoopcells.opamp_figures"
TITLE = "Op-amp figures"
WORKERS = 2
TIMEOUT = 300                   # s for one deck, against about 6 s for the loop deck

# BIASES
# The hand sizing's two sets and the benches' nominal bias
LOW, NOMINAL, HIGH = SETS["sized"], benches.IBIAS_A, SETS["supply"]
BIASES = (LOW, NOMINAL, HIGH)
DEVICES = (("M1, M2", "M1"), ("M3, M4", "M3"), ("M6", "M6"), ("M5", "M5"), ("M7", "M7"), ("M8", "M8"),
           ("MZ", "MZ"), ("M10", "M10"), ("M11", "M11"), ("M12", "M12"), ("M9", "M9"))

# FIGURES EACH BENCH MUST PRINT
FIGURES = {
    "loop": ("dc_gain_db", "ugf_hz", "pm_deg", "reset_ugf_hz", "reset_pm_deg", "dc_gain_gap_db", "ugf_gap",
             "pm_gap_deg", "trim_code"),
    "supply": ("idd_a", "trim_code"),
    "noise": ("r1_ohms", "vin_rms_v", "vin_rms_v_devices", "trim_code"),
    "step": ("slope_error", "out_min_v", "out_max_v", "sum_excursion_v", "settling_error", "m6_min_a",
             "mz_overdrive_min_v", "mz_triode_margin_min_v", "trim_code"),
}
METHOD_ROWS = (("dc_gain_methods", "dc_gain_gap_db"), ("unity_gain_frequency_methods", "ugf_gap"),
               ("phase_margin_methods", "pm_gap_deg"))


class FiguresError(RuntimeError):
    pass


# RUNS
@dataclass(frozen=True)
class Run:
    bench: str
    corner: str
    ibias: float
    code: int | None = None     # trim code, None for the nominal one

    @property
    def folder(self):
        name = benches.run_name(self.bench, self.corner, self.ibias)
        return name if self.code is None else f"{name}_code_{self.code}"


def bench_runs(corners):
    runs = []
    for corner in corners:
        runs += [Run("loop", corner, ibias) for ibias in BIASES]
        runs += [Run("loop", corner, ibias, WORST_CODE) for ibias in BIASES]
        runs += [Run("step", corner, LOW), Run("noise", corner, LOW), Run("noise", corner, NOMINAL),
                 Run("supply", corner, HIGH)]
    return runs


def read_figures(log, run, nominal_code):
    """The run's figures. A missing, repeated or non-finite figure, or another trim code, raises."""
    try:
        found = spice.figures(log, FIGURES[run.bench])
    except spice.SpiceError as error:
        raise FiguresError(f"{run.folder}: {error}") from None
    bad = [name for name, value in found.items() if not math.isfinite(value)]
    if bad:
        raise FiguresError(f"{run.folder}: {', '.join(bad)} not finite")
    code = nominal_code if run.code is None else run.code
    if found["trim_code"] != code:
        raise FiguresError(f"{run.folder}: ran at trim code {found['trim_code']:g}, not {code}")
    return found


def run_bench(run, folder, trim):
    parameters = {"ibias": run.ibias}

    # The decks set their trim code from the table's nominal one, so a run at another code passes
    # that code as nominal. The deck prints the code it ran, which read_figures checks.
    if run.code is not None:
        parameters["trim"] = dict(trim, nominal=run.code)
    place = Path(folder) / run.folder
    log = spice.run(benches.alone(run.bench, run.corner, place, **parameters), place, timeout=TIMEOUT)
    return read_figures(log, run, trim["nominal"])


def hand_sizing(corner, kit, folder, record, load):
    lookup = look_up(corner, kit, Path(folder) / f"sizing_{corner.name}", record)
    return lookup, size(lookup, load, record)


# FORMATS
def microamps(ibias):
    return f"{ibias * 1e6:g}"


def fixed(value, scale=1.0, digits=1):
    return "" if value is None else f"{value * scale:.{digits}f}"


def where(corner, ibias):
    return f"{corner}, {microamps(ibias)} uA"


def with_unit(text, unit):
    return f"{text}%" if unit == "%" else f"{text} {unit}"


# HAND SIZING
@dataclass(frozen=True)
class Hand:
    lookups: dict           # by corner
    sizings: dict
    checks: list

    def loop(self):
        found = {}
        for corner, sizing in self.sizings.items():
            found[(corner, LOW)] = {"dc_gain_db": sizing.dc_gain_db, "ugf_hz": sizing.ugf, "pm_deg": sizing.pm}
            found[(corner, HIGH)] = {"ugf_hz": sizing.ugf_high, "pm_deg": sizing.pm_high}
        return found


def gm_over_id(name, point):
    # Mz carries no current, so it has no gm/Id.
    return None if name == "MZ" else point.gm_over_id


def device_table(corners, hand):
    rows = []
    for corner in corners:
        points = hand.lookups[corner].points
        for label, name in DEVICES:
            low, high = points["sized"][name], points["supply"][name]
            rows.append((corner, label, fixed(low.id, 1e6, 3), fixed(gm_over_id(name, low)), fixed(high.id, 1e6, 3),
                         fixed(gm_over_id(name, high))))
    low, high = microamps(LOW), microamps(HIGH)
    return markdown(("Corner", "Device", f"Id at {low} uA (uA)", f"gm/Id at {low} uA (1/V)", f"Id at {high} uA (uA)",
                     f"gm/Id at {high} uA (1/V)"), rows)


def hand_table(corners, hand):
    rows = []
    for corner in corners:
        sizing = hand.sizings[corner]
        rows.append((corner, fixed(sizing.pair_vds, digits=3), fixed(sizing.loop.first, 1e15), fixed(sizing.loop.out, 1e12, 2),
                     fixed(sizing.loop.cc, 1e12, 3), fixed(sizing.loop.rz, 1e-3), fixed(sizing.rz_gm6, digits=2),
                     fixed(sizing.systematic_offset, 1e3, 3), fixed(sizing.offset_sigma, 1e3, 2),
                     fixed(sizing.sink, 1e6, 2), fixed(sizing.sink_need, 1e6, 2)))
    return markdown(("Corner", "Pair VDS (V)", "First-stage node (fF)", "Output load (pF)", "Cc at the corner (pF)",
                     "Rz (kohm)", "Rz gm6", "Systematic offset (mV)", "Offset sigma (mV)", "M7 sink (uA)",
                     "Sink need (uA)"), rows)


def replica_table(corners, hand):
    rows = []
    for corner in corners:
        sizing = hand.sizings[corner]
        for group, ibias in SETS.items():
            replica, gm6 = sizing.replica[group], sizing.points[group]["M6"].gm
            rows.append((corner, microamps(ibias), fixed(replica.rz, 1e-3), fixed(replica.rz * gm6, digits=2),
                         fixed(replica.overdrive, digits=3), fixed(replica.sigma, 1e3, 2),
                         fixed(replica.overdrive_sigmas, digits=2), f"{replica.tracking * 1e3:+.2f}",
                         fixed(replica.feed, digits=3), fixed(replica.sink, digits=3)))
    return markdown(("Corner", "ibias (uA)", "Rz (kohm)", "Rz gm6", "Mz overdrive (V)", "Gate drive sigma (mV)",
                     "Overdrive (sigma)", "V(rep) - V(first) (mV)", "Feed headroom (V)", "Sink headroom (V)"), rows)


def hand_noise_table(corners, hand):
    rows = [(corner, *(fixed(value, 1e6) for value in (sizing.flicker_pair, sizing.flicker_load, sizing.thermal,
                                                        sizing.opamp_noise, sizing.r1_noise, sizing.noise)))
            for corner in corners for sizing in [hand.sizings[corner]]]
    return markdown(("Corner", "Pair flicker (uV)", "Load flicker (uV)", "Thermal (uV)", "Op-amp (uV)", "R1 (uV)",
                     "Total (uV)"), rows)


def kit_table(hand, corner=SLOW):
    lookup = hand.lookups[corner]
    rows = [(name, MODELS[name], card.name, f"{card.noia:g}", f"{card.ef:g}", f"{band_share(card.ef):.1f}",
             f"{lookup.mismatch[name] * 1e3:g}") for name, card in lookup.cards.items()]
    return markdown(("Device", "Model", "Bin", "NOIA", "EF", "Band over 1 Hz density (Hz)",
                     "Mismatch coefficient (mV um)"), rows)


def check_table(hand):
    rows = []
    for item in hand.checks:
        result = "PASS" if item.passed else "FAIL"
        label = item.label.replace("|", "\\|")
        if isinstance(item, Exact):
            rows.append((label, item.detail, "", "", result))
        else:
            rows.append((label, with_unit(f"{item.value * item.scale:.3g}", item.unit),
                         item.where.removeprefix("worst corner "), with_unit(f"{item.limit * item.scale:.3g}", item.unit),
                         result))
    return markdown(("Check", "Worst figure", "Corner", "Limit", "Result"), rows)


# BENCH TABLES
def loop_table(corners, bench, hand_loop):
    rows = []
    for corner in corners:
        for ibias in BIASES:
            found = bench[Run("loop", corner, ibias)]
            mine = hand_loop.get((corner, ibias), {})
            rows.append((corner, microamps(ibias),
                         fixed(mine.get("dc_gain_db")), fixed(found["dc_gain_db"]),
                         fixed(mine.get("ugf_hz"), 1e-6, 2), fixed(found["ugf_hz"], 1e-6, 2),
                         fixed(mine.get("pm_deg")), fixed(found["pm_deg"])))
    return markdown(("Corner", "ibias (uA)", "DC gain, hand (dB)", "DC gain, bench (dB)", "UGF, hand (MHz)",
                     "UGF, bench (MHz)", "Phase margin, hand (deg)", "Phase margin, bench (deg)"), rows)


def reset_table(corners, bench):
    rows = [(corner, microamps(ibias), fixed(found["reset_ugf_hz"], 1e-6, 2), fixed(found["reset_pm_deg"]))
            for corner in corners for ibias in BIASES for found in [bench[Run("loop", corner, ibias)]]]
    return markdown(("Corner", "ibias (uA)", "UGF (MHz)", "Phase margin (deg)"), rows)


def code_table(corners, bench):
    rows = [(corner, microamps(ibias), fixed(found["dc_gain_db"]), fixed(found["ugf_hz"], 1e-6, 2),
             fixed(found["pm_deg"]))
            for corner in corners for ibias in BIASES for found in [bench[Run("loop", corner, ibias, WORST_CODE)]]]
    return markdown(("Corner", "ibias (uA)", "DC gain (dB)", "UGF (MHz)", "Phase margin (deg)"), rows)


def supply_table(corners, bench, hand):
    rows = [(corner, fixed(hand.sizings[corner].supply, 1e6, 2), fixed(bench[Run("supply", corner, HIGH)]["idd_a"], 1e6, 2))
            for corner in corners]
    return markdown(("Corner", "Hand (uA)", "Bench (uA)"), rows)


def r1_noise(found):
    """R1's part of the total, which the deck adds to the devices' noise in quadrature."""
    total, devices = found["vin_rms_v"], found["vin_rms_v_devices"]
    if not 0 < devices <= total:
        raise FiguresError(f"the noise bench gives a total of {total:g} V against {devices:g} V from the devices")
    return math.sqrt(total ** 2 - devices ** 2)


def noise_table(corners, bench, hand):
    rows = []
    for corner in corners:
        for ibias in (LOW, NOMINAL):
            found = bench[Run("noise", corner, ibias)]
            by_hand = hand.sizings[corner].noise if ibias == LOW else None
            rows.append((corner, microamps(ibias), fixed(found["r1_ohms"], 1e-6, 2), fixed(r1_noise(found), 1e6),
                         fixed(found["vin_rms_v_devices"], 1e6), fixed(found["vin_rms_v"], 1e6), fixed(by_hand, 1e6)))
    return markdown(("Corner", "ibias (uA)", "R1 read (Mohm)", "R1 noise (uV)", "Devices (uV)", "Total (uV)",
                     "Hand total (uV)"), rows)


def step_table(corners, bench):
    rows = []
    for corner in corners:
        found = bench[Run("step", corner, LOW)]
        rows.append((corner, f"{found['slope_error'] * 100:+.1f}", fixed(found["out_min_v"], digits=3),
                     fixed(found["out_max_v"], digits=3), fixed(found["sum_excursion_v"], 1e3),
                     f"{found['settling_error']:.1e}", fixed(found["m6_min_a"], 1e6, 2),
                     fixed(found["mz_overdrive_min_v"], digits=3), fixed(found["mz_triode_margin_min_v"], digits=3)))
    return markdown(("Corner", "Slope error (%)", "Output low (V)", "Output high (V)", "sum excursion (mV)",
                     "Settling error", "M6 least (uA)", "Mz overdrive least (V)", "Mz margin to saturation least (V)"),
                    rows)


def gap_text(name, value):
    return with_unit(f"{value * 100:.4f}", "%") if name == "ugf_gap" else f"{value:.4f}"


def methods_table(corners, bench):
    rows = [(corner, microamps(ibias), *(gap_text(name, found[name]).rstrip("%") for _, name in METHOD_ROWS))
            for corner in corners for ibias in BIASES for found in [bench[Run("loop", corner, ibias)]]]
    return markdown(("Corner", "ibias (uA)", "DC gain gap (dB)", "UGF gap (%)", "Phase margin gap (deg)"), rows)


def method_rows(limits, corners, bench):
    """Each methods row's limit, its worst gap at the biases it runs at, and the worst at any bias."""
    rows = []
    for row, name in METHOD_ROWS:
        unit = "%" if name == "ugf_gap" else ("dB" if name.endswith("_db") else "deg")
        scale = 100 if name == "ugf_gap" else 1
        gaps = {(corner, ibias): bench[Run("loop", corner, ibias)][name] for corner in corners for ibias in BIASES}
        runs_at = limits[row]["ibias"]
        (row_corner, row_bias), row_gap = worst({key: gap for key, gap in gaps.items() if key[1] in runs_at}, True)
        (any_corner, any_bias), any_gap = worst(gaps, True)
        rows.append((f"`{row}`", with_unit(f"{limits[row]['max'] * scale:g}", unit),
                     ", ".join(microamps(ibias) for ibias in runs_at), with_unit(gap_text(name, row_gap).rstrip("%"), unit),
                     where(row_corner, row_bias), with_unit(gap_text(name, any_gap).rstrip("%"), unit),
                     where(any_corner, any_bias)))
    return markdown(("Row", "Limit", "Runs at ibias (uA)", "Worst where it runs", "Corner and ibias",
                     "Worst at any bias", "Corner and ibias, any bias"), rows)


def worst_table(corners, bench):
    picks = (
        ("DC gain", None, "dc_gain_db", 1, 1, "dB"),
        ("UGF", None, "ugf_hz", 1e-6, 2, "MHz"),
        ("phase margin", None, "pm_deg", 1, 1, "deg"),
        ("phase margin, reset switch closed", None, "reset_pm_deg", 1, 1, "deg"),
        (f"UGF at code {WORST_CODE}", WORST_CODE, "ugf_hz", 1e-6, 2, "MHz"),
        (f"phase margin at code {WORST_CODE}", WORST_CODE, "pm_deg", 1, 1, "deg"),
    )
    rows = []
    for label, code, figure, scale, digits, unit in picks:
        values = {(corner, ibias): bench[Run("loop", corner, ibias, code)][figure] for corner in corners for ibias in BIASES}
        (corner, ibias), value = worst(values, highest=False)
        rows.append((label, with_unit(fixed(value, scale, digits), unit), corner, microamps(ibias)))
    return markdown(("Figure", "Least", "Corner", "ibias (uA)"), rows)


# SPECIFICATION
def method_limits(config=CONFIG):
    """Limit and biases of each methods row. A row without a bias runs at the bench's nominal one."""
    found = {}
    for row, _ in METHOD_ROWS:
        entry = spice.spec_row(row, config)
        try:
            bias = entry.get("at", {}).get("ibias", NOMINAL)
            found[row] = {"max": float(entry["max"]),
                          "ibias": tuple(float(value) for value in (bias if isinstance(bias, list) else [bias]))}
        except (AttributeError, KeyError, TypeError, ValueError) as error:
            raise FiguresError(f"the {row} row of {config} gives no usable limit or bias: {error!r}") from None
    return found


# DOCUMENT
def document(corners, bench, hand, limits):
    names = tuple(corners)
    low, nominal, high = (microamps(ibias) for ibias in BIASES)
    parts = [
        f"This file is generated by `{COMMAND}` (`make opamp-figures`) and must not be edited by hand.",
        f"# {TITLE}",
        "The hand figures come from the op-amp's hand sizing of its committed record, the same as `make sizing`. "
        "The bench figures come from the loop, supply, noise and step benches run alone on the schematics, one "
        f"run a folder, at the nominal trim code unless a table names code {WORST_CODE}. Both run at every "
        "corner of the specification.",
        corner_table(),
        "## Devices",
        f"Drain current and gm/Id of each device from the hand sizing's look-ups, at ibias {low} and {high} uA. "
        "Mz sits at VDS = 0 and carries no current, so it has no gm/Id.",
        device_table(names, hand),
        "## Hand figures by corner",
        f"The hand sizing at ibias {low} uA. Rz is 1/gds of Mz at the corner, from the look-up.",
        hand_table(names, hand),
        "## Replica",
        "Rz is 1/gds of Mz, the overdrive is VGS - Vth of Mz against the sigma of its gate drive error from the "
        "four matched pairs, V(rep) - V(first) is the replica's tracking error, and the feed's and the sink's "
        f"headroom are |VDS| - |vdsat| of M12 and VDS - vdsat of M9, all from the hand sizing at ibias {low} and "
        f"{high} uA.",
        replica_table(names, hand),
        "## Loop",
        f"The loop bench at ibias {low}, {nominal} and {high} uA, with the hand model beside it. The hand "
        f"sizing gives the dc gain at {low} uA only, and no figure at {nominal} uA.",
        loop_table(names, bench, hand.loop()),
        "## Reset mode",
        "The loop bench's copy with the reset switch closed across C1.",
        reset_table(names, bench),
        "## Worst trim code",
        f"The loop bench at code {WORST_CODE}, the trim code with the most capacitance on sum.",
        code_table(names, bench),
        "## Supply current",
        f"Current from vdd, the bias branch included, at ibias {high} uA.",
        supply_table(names, bench, hand),
        "## Noise",
        "Input-referred noise from 10 Hz to 4 kHz. R1 read is its resistance at the operating point, and R1 "
        f"noise is its 4kTR over the band, which the bench adds to the devices' noise. The hand total is at {low} uA.",
        noise_table(names, bench, hand),
        "## Hand noise",
        f"The hand sum at ibias {low} uA, with R1 at its nominal value.",
        hand_noise_table(names, hand),
        "## Kit",
        f"Flicker cards of the pair's and the load's bins at the {SLOW} corner, and the kit's mismatch coefficients.",
        kit_table(hand),
        "## Step",
        f"The step bench at ibias {low} uA. The slope error is the ramp against 1/(R1 C1) of the records. Mz's "
        "overdrive is VGS - Vth and its margin to saturation is VGS - Vth - |VDS|, each the least over the input "
        "step and the DAC pulses.",
        step_table(names, bench),
        "## Second methods",
        "Gaps between the loop bench's two methods by corner and bias.",
        methods_table(names, bench),
        "## Methods rows",
        "Each methods row of the sign-off configuration with its limit, its worst gap at the bias it runs at and "
        "the worst gap at any bias.",
        method_rows(limits, names, bench),
        "## Least over corners and biases",
        worst_table(names, bench),
        "## Sizing checks",
        "The hand sizing's checks, each at its worst corner.",
        check_table(hand),
    ]
    return "\n\n".join(parts) + "\n"


# READING THE GENERATED FILE
def cells_of(line):
    inner = line.strip().removeprefix("|").removesuffix("|")
    return [cell.strip().replace("\\|", "|") for cell in re.split(r"(?<!\\)\|", inner)]


def read_table(text, section):
    """Rows of the first table under '## section', as dicts by column. A missing or ragged table raises."""
    found = re.search(rf"^## {re.escape(section)}[ \t]*$(.*?)(?=^## |\Z)", text, re.S | re.M)
    if found is None:
        raise FiguresError(f"no section {section}")
    lines = []
    for line in found[1].strip().splitlines():
        if line.startswith("|"):
            lines.append(line)
        elif lines:
            break
    if len(lines) < 3 or not re.fullmatch(r"\|(---\|)+", lines[1]):
        raise FiguresError(f"section {section} holds no table")
    header = cells_of(lines[0])
    rows = []
    for line in lines[2:]:
        cells = cells_of(line)
        if len(cells) != len(header):
            raise FiguresError(f"section {section}: the row {line!r} has {len(cells)} cells, not {len(header)}")
        rows.append(dict(zip(header, cells)))
    return rows


# COMMAND
def run_all(corners, folder, workers=WORKERS):
    """Hand sizing and benches at every corner, at most `workers` ngspice runs at a time."""
    if not math.isclose(IBIAS, NOMINAL):
        raise FiguresError(f"the hand sizing's nominal ibias {IBIAS:g} A is not the benches' {NOMINAL:g} A")
    record = load_record()
    check(record)
    kit, load = kit_root(), integrator_load()
    trim = integrator.values()["trim"]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        sizing = {name: pool.submit(hand_sizing, corner, kit, folder, record, load) for name, corner in corners.items()}
        runs = {run: pool.submit(run_bench, run, folder, trim) for run in bench_runs(corners)}
        done = {name: future.result() for name, future in sizing.items()}
        bench = {run: future.result() for run, future in runs.items()}
    lookups = {name: lookup for name, (lookup, _) in done.items()}
    sizings = {name: sizing for name, (_, sizing) in done.items()}
    return bench, Hand(lookups, sizings, checks(sizings, limits(), record, tuple(corners)))


def main(argv=None):
    parser = argparse.ArgumentParser(prog=".venv/bin/python -m lualoopcells.opamp_figures",
                                     description="Run the op-amp's hand sizing and its benches at every corner and "
                                                 "bias, and write the tables that the op-amp note quotes.")
    parser.add_argument("--out", default=str(OUT), help="generated file (default: %(default)s)")
    parser.add_argument("--runs", default=str(RUNS), help="folder of the run folders (default: %(default)s)")
    options = parser.parse_args(argv)
    start = time.monotonic()

    try:
        corners = spice.corners()
        limits_found = method_limits()
        bench, hand = run_all(corners, Path(options.runs))
        text = document(corners, bench, hand, limits_found)
    except (FiguresError, SizingError, RecordError, KitError, spice.SpiceError, OSError, ValueError,
            ArithmeticError) as error:
        print(f"error: {error}", file=sys.stderr)
        print(f"{options.out} not written", file=sys.stderr)
        return 1

    Path(options.out).write_text(text)
    failed = [item.label for item in hand.checks if not item.passed]
    print(f"wrote {options.out}: {len(bench)} bench runs and the hand sizing at {len(corners)} corners, "
          f"wall time {time.monotonic() - start:.1f} s")
    if failed:
        print(f"the hand sizing fails {', '.join(failed)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
