import argparse
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from . import benches, kit, netlist, spice
from .model.report import markdown
from .sizing.opamp.rules import IBIAS_TOLERANCE, SWING

OUT = spice.ROOT / "doc" / "corners.md"
RUNS = spice.ROOT / "build" / "corners"
COMMAND = "make corners"
MODULE = ".venv/bin/python -m lualoopcells.corners"
WORKERS = 2
TIMEOUT = 300                   # s for one deck of nine conditions, against about 3 s

# POINTS
BIASES = tuple(benches.IBIAS_A * (1 + sign * IBIAS_TOLERANCE) for sign in (-1, 0, 1))
OFFSETS = (-SWING, 0.0, SWING)  # V of the output about vcm
PASSIVES = spice.PASSIVE_CORNERS

# RES_XHIGH_PO DRIFT
RESISTOR = "sky130_fd_pr__res_xhigh_po_0p69"
FAMILY = "sky130_fd_pr__res_xhigh_po"
SHEET = "sw_sky130_fd_pr__res_xhigh_po_rs"
RESISTIVE_CELLS = ("trim_bank",)     # cells that must hold at least one res_xhigh_po_0p69
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class CornerError(spice.SpiceError):
    pass


@dataclass(frozen=True)
class Figure:
    name: str                   # as the deck prints it, before the condition's number
    row: str                    # of the specification
    label: str
    unit: str
    scale: float                # printed value over the figure
    aim: float


FIGURES = (
    Figure("dc_gain_db", "dc_gain", "DC gain", "dB", 1.0, 63.0),
    Figure("ugf_hz", "unity_gain_frequency", "Unity-gain frequency", "MHz", 1e-6, 3.5e6),
    Figure("pm_deg", "phase_margin", "Phase margin", "deg", 1.0, 60.0),
)


@dataclass(frozen=True)
class Condition:
    ibias: float
    offset: float


CONDITIONS = tuple(Condition(ibias, offset) for ibias in BIASES for offset in OFFSETS)


@dataclass(frozen=True)
class Deck:
    corner: spice.Corner        # of the specification, for the transistors, supply and temperature
    res: str
    cap: str

    @property
    def name(self):
        return f"{self.corner.name}_res_{self.res}_cap_{self.cap}"


@dataclass(frozen=True)
class Point:
    corner: str
    res: str
    cap: str
    ibias: float
    offset: float
    figures: dict


def decks(corners):
    return [Deck(corner, res, cap) for corner in corners.values() for res in PASSIVES for cap in PASSIVES]


# KIT CARD
@dataclass(frozen=True)
class Card:
    tc1: float                  # 1/K, the body's first-order term at no sheet
    tc1_sheet: float            # 1/K per ohm/sq of sheet
    tc2: float                  # 1/K2
    tnom: float                 # C
    length_loss: float          # um, leff = l - length_loss

    def factor(self, sheet, temp):
        """The body's resistance at temp over its value at tnom."""
        delta = temp - self.tnom
        return 1 + (self.tc1 + self.tc1_sheet * sheet) * delta + self.tc2 * delta ** 2


def once(pattern, text, what, flags=0):
    found = re.findall(pattern, text, flags)
    if len(found) != 1:
        raise CornerError(f"the kit gives {what} {len(found)} times, not once")
    return found[0]


@lru_cache(maxsize=4)
def read_kit(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise CornerError(f"cannot read the kit's {path}: {error}") from error


def card(text):
    """The res_xhigh_po body's temperature terms and length loss from the kit's resistor models."""
    block = once(rf"^\.subckt\s+{FAMILY}\s.*?^\.ends\b", text, f"the subcircuit {FAMILY}", re.S | re.M)
    length_loss = once(rf"\bleff\s*=\s*\{{\s*l\s*-\s*({NUMBER})\s*\}}", block, "leff = l - loss")
    model = once(r"^\.model\s+resbody\s+r\b.*$", block, "the resbody model", re.M)
    tc1, sign, tc1_sheet = once(rf"\btc1\s*=\s*\{{\s*({NUMBER})\s*([-+])\s*({NUMBER})\s*\*\s*{SHEET}\s*\}}",
                                model, "the body's tc1")
    tc2 = once(rf"\btc2\s*=\s*({NUMBER})(?!\S)", model, "the body's tc2")
    tnom = once(rf"\btnom\s*=\s*({NUMBER})(?!\S)", model, "the body's tnom")
    return Card(float(tc1), float(sign + tc1_sheet), float(tc2), float(tnom), float(length_loss))


def included(models, name):
    return Path(once(rf"^\.include\s+(\S*/{re.escape(name)})\s*$", models, f"an include of {name}", re.M))


def sheet(models):
    """The res_xhigh_po sheet, ohm/sq, of the resistor file that the models include."""
    factor = once(rf"^\.param\s+corner_factor\s*=\s*({NUMBER})\s*$", models, "corner_factor", re.M)
    path = included(models, once(r"^\.include\s+\S*/(parameters_res_\w+\.spice)\s*$", models,
                                 "a resistor parameter file", re.M))
    nominal, shift = once(rf"^\.param\s+{SHEET}\s*=\s*\{{({NUMBER})\+corner_factor\*({NUMBER})\}}",
                          read_kit(path), SHEET, re.M)
    return float(nominal) + float(factor) * float(shift)


def drift(models, temp):
    """The body factor at temp for the resistor corner that the models load, and the card."""
    found = card(read_kit(included(models, "models_resistors.spice")))
    return found.factor(sheet(models), temp), found


# LENGTH REWRITE
def drifted_line(line, found, factor):
    words = line.split()
    models = [word for word in words if FAMILY in word]
    if models != [RESISTOR] or not words[0].lower().startswith("x"):
        raise CornerError(f"only instances of {RESISTOR} can drift, not {line.strip()!r}")
    lengths = re.findall(r"(?<=\s)[Ll]=(\S+)", line)
    if len(lengths) != 1:
        raise CornerError(f"{line.strip()!r} gives L {len(lengths)} times, not once")
    try:
        length = float(lengths[0])
    except ValueError:
        raise CornerError(f"{line.strip()!r}: L={lengths[0]} is not a number") from None
    if not length > found.length_loss:
        raise CornerError(f"{line.strip()!r} leaves no body")
    drawn = found.length_loss + (length - found.length_loss) * factor
    return re.sub(r"(?<=\s)([Ll])=\S+", lambda match: f"{match[1]}={drawn:.9g}", line)


def drifted(text, found, factor, expected=True):
    """The text with every res_xhigh_po_0p69 body scaled by factor, and how many were."""
    lines, count = [], 0
    for line in text.split("\n"):
        if FAMILY in line and not line.lstrip().startswith("*"):
            line = drifted_line(line, found, factor)
            count += 1
        lines.append(line)
    if expected and not count:
        raise CornerError(f"no {RESISTOR} found where the drift must apply")
    return "\n".join(lines), count


# DECKS
def deck_texts(deck, folder, kit_root, table, schematics):
    """Cell files and deck of one (MOS, res, cap) corner, every res_xhigh_po drifted to its temperature."""
    models = spice.corner_models(deck.corner.process, deck.res, deck.cap, kit_root)
    factor, found = drift(models, deck.corner.temp)
    texts = {}
    for cell, text in schematics.items():
        texts[folder / f"{cell}.spice"] = drifted(text, found, factor, cell in RESISTIVE_CELLS)[0]
    includes = "\n".join(f".include {path.resolve()}" for path in texts)
    header = f"{models}\n.temp {deck.corner.temp:g}\n.param vdd={deck.corner.vdd:g}\n{includes}"
    text = netlist.render("benches/corners.sp.j2", header=header, conditions=CONDITIONS,
                          **benches.values(table))
    return texts, drifted(text, found, factor)[0]


def figure_names():
    return [f"{figure.name}{index}" for index in range(1, len(CONDITIONS) + 1) for figure in FIGURES]


def points(log, deck):
    """The deck's nine points. A figure missing, printed twice or not a number raises."""
    found = spice.figures(log, figure_names())
    return [Point(deck.corner.name, deck.res, deck.cap, condition.ibias, condition.offset,
                  {figure.name: found[f"{figure.name}{index}"] for figure in FIGURES})
            for index, condition in enumerate(CONDITIONS, 1)]


def run_deck(folder, texts, deck_text, deck):
    folder.mkdir(parents=True, exist_ok=True)
    for path, text in texts.items():
        path.write_text(text)
    return points(spice.run(deck_text, folder, timeout=TIMEOUT), deck)


def run_all(corners, runs, jobs, kit_root):
    """Every point, and the error of each deck that failed, by deck."""
    table = benches.integrator_table()
    schematics = benches.schematics(table)
    prepared = [(deck, runs / deck.name, *deck_texts(deck, runs / deck.name, kit_root, table, schematics))
                for deck in decks(corners)]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {deck.name: pool.submit(run_deck, folder, texts, text, deck)
                   for deck, folder, texts, text in prepared}
    found, failed = [], {}
    for name, future in futures.items():
        try:
            found += future.result()
        except spice.SpiceError as error:
            failed[name] = str(error)
    return found, failed


# WORST AND LIMITS
def limits(path=spice.LIMITS):
    """The least value of each figure, from its row of the specification."""
    found = {}
    for figure in FIGURES:
        row = spice.spec_row(figure.row, path)
        if row.get("figure") != f"loop.{figure.name}" or "min" not in row:
            raise CornerError(f"the row {figure.row} of {path} gives no least loop.{figure.name}")
        found[figure.name] = float(row["min"])
    return found


def worst(found, name):
    if not found:
        raise CornerError("no point to pick the worst from")
    return min(found, key=lambda point: point.figures[name])


def verdict(value, limit, aim):
    if not value >= limit:
        return "fails the limit"
    return "misses the aim" if value < aim else "passes"


def failures(found, least):
    """Figures whose worst value is below the limit."""
    return [figure.name for figure in FIGURES
            if not worst(found, figure.name).figures[figure.name] >= least[figure.name]]


# TABLES
def value_text(figure, value):
    return f"{value * figure.scale:.4g}"


def passive_text(name):
    return {"nom": "nominal"}.get(name, name)


def offset_text(offset):
    return "vcm" if offset == 0 else f"vcm {'+' if offset > 0 else '-'} {abs(offset):g} V"


def where(point, corner=True):
    parts = [point.corner] if corner else []
    parts += [f"res {passive_text(point.res)}", f"cap {passive_text(point.cap)}", f"{point.ibias * 1e6:g} uA"]
    return ", ".join(parts)


def worst_table(found, least):
    rows = []
    for figure in FIGURES:
        point = worst(found, figure.name)
        value = point.figures[figure.name]
        limit = least[figure.name]
        rows.append((f"{figure.label} ({figure.unit})", value_text(figure, value), value_text(figure, limit),
                     value_text(figure, figure.aim), verdict(value, limit, figure.aim), where(point),
                     offset_text(point.offset)))
    return markdown(("Figure", "Worst", "Limit", "Aim", "Result", "Where", "Output"), rows)


def level_table(found, least):
    rows = []
    for offset in OFFSETS:
        level = [point for point in found if point.offset == offset]
        for figure in FIGURES:
            point = worst(level, figure.name)
            value = point.figures[figure.name]
            rows.append((offset_text(offset), f"{figure.label} ({figure.unit})", value_text(figure, value),
                         verdict(value, least[figure.name], figure.aim), where(point)))
    return markdown(("Output", "Figure", "Worst", "Result", "Where"), rows)


def corner_table(found, corners):
    rows = []
    for corner in corners:
        for offset in OFFSETS:
            group = [point for point in found if point.corner == corner and point.offset == offset]
            cells = []
            for figure in FIGURES:
                point = worst(group, figure.name)
                cells += [value_text(figure, point.figures[figure.name]), where(point, corner=False)]
            rows.append((corner, offset_text(offset), *cells))
    header = ["Corner", "Output"]
    for figure in FIGURES:
        header += [f"{figure.label} ({figure.unit})", "Where"]
    return markdown(header, rows)


def drift_table(corners, kit_root):
    rows = []
    for corner in corners.values():
        factors = [drift(spice.corner_models(corner.process, res, "nom", kit_root), corner.temp)[0] for res in PASSIVES]
        rows.append((corner.name, f"{corner.temp:g}", *(f"{factor:.4f}" for factor in factors)))
    return markdown(("Corner", "Temperature (C)", *(f"Res {passive_text(res)}" for res in PASSIVES)), rows)


def document(found, least, corners, kit_root):
    *lower, highest = (f"{ibias * 1e6:g}" for ibias in BIASES)
    return f"""This file is generated by `{COMMAND}` (`{MODULE}`) and must not be edited by hand.

# Loop figures over the corners

The loop bench's integrator and its unity-feedback copy run at {len(found) // len(OFFSETS)} points, each with the output
held at three levels. The points are the specification's transistor corners, each with the
resistor and MiM capacitor corners low, nominal and high taken apart, and ibias at
{", ".join(lower)} and {highest} uA. The output is held at vcm and {SWING:g} V either side of it.
The unity-gain frequency is the first falling crossing of the integrate-mode loop gain from the
Tian probe at the op-amp output, and the phase margin is read there. The dc gain is the
unity-feedback copy's loop gain at 1 Hz.

ngspice drops the temperature coefficient of the res_xhigh_po body, so the body of every
res_xhigh_po_0p69 in the cells and the decks is scaled by the kit's
f(T) = 1 + tc1 (T - tnom) + tc2 (T - tnom)^2, at the corner's temperature and the resistor
corner's sheet. The heads keep their own coefficient, which ngspice applies. The factors are:

{drift_table(corners, kit_root)}

## Worst figures

A figure below its limit fails the run. An aim is a target with margin and is only reported.

{worst_table(found, least)}

## By corner and output level

{corner_table(found, corners)}
"""


# COMMAND
def parser():
    command = argparse.ArgumentParser(prog=MODULE, description="Run the integrator's loop over the transistor, "
                                      "resistor and capacitor corners, bias and output level, print the worst "
                                      "figures and rewrite the corner note.")
    command.add_argument("--jobs", type=int, default=WORKERS, help="ngspice runs at a time (default: %(default)s)")
    command.add_argument("--out", default=str(OUT), help="generated note (default: %(default)s)")
    command.add_argument("--runs", default=str(RUNS), help="folder of the run folders (default: %(default)s)")
    return command


def main(argv=None):
    options = parser().parse_args(argv)
    if options.jobs < 1:
        print(f"error: --jobs {options.jobs} runs nothing", file=sys.stderr)
        return 1
    start = time.monotonic()

    try:
        corners = spice.corners()
        least = limits()
        kit_root = kit.kit_root()
        found, failed = run_all(corners, Path(options.runs), options.jobs, kit_root)
        if failed:
            for name, error in failed.items():
                print(f"error: {name}: {error}", file=sys.stderr)
            print(f"{len(failed)} of {len(decks(corners))} decks failed; {options.out} not written", file=sys.stderr)
            return 1
        text = document(found, least, corners, kit_root)
    except (kit.KitError, spice.SpiceError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"{len(found) // len(OFFSETS)} points at {len(OFFSETS)} output levels\n")
    print(worst_table(found, least))
    print()
    print(level_table(found, least))
    Path(options.out).write_text(text)
    print(f"\nwrote {options.out}, wall time {time.monotonic() - start:.1f} s")
    missed = failures(found, least)
    if missed:
        print(f"below the limit: {', '.join(missed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
