import argparse
import json
import math
import os
import re
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from fractions import Fraction
from functools import lru_cache
from pathlib import Path

from .. import spice
from ..cells import integrator, ota, schematic
from ..kit import default_kit_name
from ..primitives import current_mirror, input_pair
from . import passives
from .first_cells import CURRENT_MIRROR, INPUT_PAIR

# DESIGN CHOICES
# M3, M4 and M6 share one PMOS unit, and M6 has four times M4's units because M7 sinks twice
# the tail, so M6 runs at the mirror's current density and sits at M3's VSG.
LOAD_UNIT_W = 0.65
LOAD_L = 1.8
LOAD_UNITS = {"M3": 5, "M4": 5, "M6": 20}
CC_UNIT = 10.5                  # um, square cap_mim_m3_1 units in parallel
CC_UNITS = 4
RZ_OHMS = 36e3
NOTE = ("written by python -m lualoopcells.sizing.opamp --write from the design choices in "
        "lualoopcells/sizing/opamp.py")

# BIAS
IBIAS = 1.5e-6
IBIAS_TOLERANCE = 0.2
SETS = {"sized": IBIAS * (1 - IBIAS_TOLERANCE), "supply": IBIAS * (1 + IBIAS_TOLERANCE)}

# REVIEW RULES
HEADROOM_MIN = 0.18             # V of VDS on the pair
OFFSET_SIGMAS = 2.3
# ngspice drops the xhigh_po body's temperature coefficient, so the slow corner's phase margin
# is also taken with Rz 12% low, as silicon has it at 125 C.
RZ_SLOW = 0.88
SWING = 0.45                    # V about vcm at the integrator output
BAND = (10.0, 4000.0)           # Hz
NOISE_AGREEMENT = 0.25          # hand against .noise, share of the density in V^2/Hz
GAMMA = 2 / 3
SLOW, FAST = "slow", "fast"

# KIT
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
MODEL_FILE = "models_fet.spice"
GLOBAL_FILE = "models_global.spice"
CARD_FIELDS = ("toxe", "epsrox", "fnoimod", "noia", "noib", "noic", "ef", "em", "kf", "af", "lintnoi")
BOUNDS = ("lmin", "lmax", "wmin", "wmax")
FIGURES = ("id", "gm", "gds", "vgs", "vds", "vbs", "vth", "vdsat", "vgsteff", "weff", "leff",
           "cgg", "cgs", "cgd", "cdb", "capbd", "cgso", "cgdo")
POSITIVE = ("id", "gm", "gds", "vgs", "vds", "weff", "leff", "cgg", "capbd")
MODELS = {"M1": NFET, "M3": PFET, "M6": PFET, "M5": NFET, "M7": NFET, "M8": NFET}
NOISY = ("M1", "M3")            # the pair and the mirror load, whose noise reaches the input
SERVO = 1e12                    # V/A, leaves under 1 pA of current error
BUILD = Path(__file__).resolve().parents[2] / "build" / "sizing"
RECORD = ota.RECORD

# PHYSICS
CHARGE = 1.602176634e-19
BOLTZMANN = 1.380649e-23
EPSILON0 = 8.8541878128e-12
KELVIN = 273.15


class SizingError(RuntimeError):
    pass


# RECORD
def record():
    return {
        "note": NOTE,
        "load": {"unit_w": LOAD_UNIT_W, "l": LOAD_L, "units": dict(LOAD_UNITS)},
        "cc": {"unit_w": CC_UNIT, "unit_l": CC_UNIT, "units": CC_UNITS},
        "rz": {"ohms": RZ_OHMS, "length": passives.length_for(RZ_OHMS)},
    }


def record_text(values=None):
    """One line a field, as the committed ota.json is laid out."""
    values = record() if values is None else values
    lines = [f"  {json.dumps(name)}: {json.dumps(value)}" for name, value in values.items()]
    return "{\n" + ",\n".join(lines) + "\n}\n"


def devices():
    pair = {device.name: device for device in input_pair.devices(INPUT_PAIR)}
    mirror = {device.name: device for device in current_mirror.devices(CURRENT_MIRROR)}
    load = {device.name: device for device in ota.devices(record())}
    return {"M1": pair["M1"], "M3": load["M3"], "M6": load["M6"],
            "M5": mirror["M5"], "M7": mirror["M7"], "M8": mirror["M8"]}


# SPECIFICATION LIMITS
@dataclass(frozen=True)
class Limits:
    noise_max: float
    ugf_min: float
    pm_min: float
    supply_max: float
    offset_max: float


def limits(path=spice.LIMITS):
    try:
        rows = {row["name"]: row for row in tomllib.loads(Path(path).read_text()).get("spec", [])}
        return Limits(float(rows["input_noise"]["max"]), float(rows["unity_gain_frequency"]["min"]),
                      float(rows["phase_margin"]["min"]), float(rows["supply_current"]["max"]),
                      float(rows["mismatch_yield"]["at"]["offset_max_v"]))
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise SizingError(f"cannot read the op-amp's limits from {path}: {error!r}") from error


# KIT FILES
def kit_root():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SizingError("PDK_ROOT is not set, so no kit can be found")
    return Path(pdk_root) / default_kit_name()


def included(header, name):
    """Path of the file the corner's library section includes under this name."""
    found = re.findall(rf"^\.include\s+(\S*/{re.escape(name)})\s*$", header, re.M)
    if len(found) != 1:
        raise SizingError(f"the corner's library section includes {name} {len(found)} times, not once")
    return Path(found[0])


@lru_cache(maxsize=8)
def model_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise SizingError(f"cannot read the kit's {path}: {error}") from error


@lru_cache(maxsize=8)
def subcircuit_cards(path, model):
    """Parameters of every .model card in the device's subcircuit, by card and lower-case name."""
    block = re.search(rf"^\.subckt\s+{re.escape(model)}\s.*?^\.ends\b", model_text(path), re.S | re.M)
    if block is None:
        raise SizingError(f"{path} has no subcircuit {model}")
    cards = {}
    for card in re.finditer(r"^\.model\s+(\S+)\s+[np]mos\s*$(.*?)(?=^\.model|^\.ends)", block[0], re.S | re.M | re.I):
        lines = [line.lstrip("+") for line in card[2].splitlines() if line.startswith("+")]
        cards[card[1]] = {key.lower(): value
                          for key, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", "\n".join(lines))}
    return cards


def number(text):
    try:
        return float(text)
    except (TypeError, ValueError):
        return math.nan


@dataclass(frozen=True)
class Card:
    name: str
    toxe: float
    epsrox: float
    fnoimod: float
    noia: float
    noib: float
    noic: float
    ef: float
    em: float
    kf: float
    af: float
    lintnoi: float

    @property
    def cox(self):
        return self.epsrox * EPSILON0 / self.toxe


def model_card(path, model, name):
    values = subcircuit_cards(path, model).get(name)
    if values is None:
        raise SizingError(f"{model} has no model card {name}")
    numbers = {}
    for field in CARD_FIELDS:
        if field not in values:
            raise SizingError(f"{model} bin {name} has no {field}")
        numbers[field] = number(values[field])
        if not math.isfinite(numbers[field]):
            raise SizingError(f"{model} bin {name}: {field} = {values[field]} is not a number")
    card = Card(name, **numbers)
    # The hand flicker figure is the unified model's NOIA term, which is all of it only when
    # NOIB and NOIC are zero.
    if card.fnoimod != 1 or card.noib != 0 or card.noic != 0:
        raise SizingError(f"{model} bin {name} has fnoimod {card.fnoimod:g}, NOIB {card.noib:g} and "
                          f"NOIC {card.noic:g}; the hand flicker figure needs 1, 0 and 0")
    return card


def bin_name(path, model, bounds):
    """Name of the card in the device's subcircuit with these bin bounds."""
    names = [name for name, values in subcircuit_cards(path, model).items()
             if all(math.isclose(number(values.get(key)), value, rel_tol=1e-9) for key, value in bounds.items())]
    if len(names) != 1:
        raise SizingError(f"{model} has {len(names)} bins with the bounds {bounds}, not one")
    return names[0]


def mismatch_coefficient(text, model):
    """sw_mm_vth0 of the model, V um."""
    found = re.findall(rf"\bsw_mm_vth0_{re.escape(model)}\s*=\s*([-+0-9.eE]+)", text)
    if len(found) != 1:
        raise SizingError(f"the kit gives sw_mm_vth0_{model} {len(found)} times, not once")
    return float(found[0])


def corner_parameter(text, name, factor):
    """A kit parameter written as {nominal+corner_factor*shift}, at this corner factor."""
    found = re.findall(rf"^\.param\s+{name}\s*=\s*\{{([-+0-9.eE]+)\+corner_factor\*([-+0-9.eE]+)\}}", text, re.M)
    if len(found) != 1:
        raise SizingError(f"the kit gives {name} as a nominal and a corner shift {len(found)} times, not once")
    nominal, shift = map(float, found[0])
    return nominal + factor * shift


# MIM AT THE CORNER
@dataclass(frozen=True)
class Mim:
    area: float             # F/um2
    growth: float           # um

    def capacitance(self, width, length):
        delta = self.growth - passives.MIM_GROWTH
        return passives.mim_capacitance(width + delta, length + delta) * self.area / passives.MIM_AREA


NOMINAL_MIM = Mim(passives.MIM_AREA, passives.MIM_GROWTH)


def corner_mim(header):
    factors = re.findall(r"^\.param\s+corner_factor\s*=\s*([-+0-9.eE]+)\s*$", header, re.M)
    files = re.findall(r"^\.include\s+\S*/(parameters_cap_\w+\.spice)\s*$", header, re.M)
    if len(factors) != 1 or len(files) != 1:
        raise SizingError("the corner's library section sets no single corner_factor and capacitor file")
    text, factor = model_text(included(header, files[0])), float(factors[0])
    return Mim(corner_parameter(text, "sw_cap_mim_ca", factor), corner_parameter(text, "sw_cap_mim_dw", factor) * 1e6)


def sheet_scale(header):
    """The corner's res_xhigh_po sheet over the nominal 2 kohm/sq; the heads are left out."""
    factors = re.findall(r"^\.param\s+corner_factor\s*=\s*([-+0-9.eE]+)\s*$", header, re.M)
    files = re.findall(r"^\.include\s+\S*/(parameters_res_\w+\.spice)\s*$", header, re.M)
    if len(factors) != 1 or len(files) != 1:
        raise SizingError("the corner's library section sets no single corner_factor and resistor file")
    text = model_text(included(header, files[0]))
    return corner_parameter(text, "sw_sky130_fd_pr__res_xhigh_po_rs", float(factors[0])) / passives.XHIGH_PO_SHEET


def cc_farads(mim=NOMINAL_MIM):
    return CC_UNITS * mim.capacitance(CC_UNIT, CC_UNIT)


# LOOK-UPS
@dataclass(frozen=True)
class Point:
    id: float
    gm: float
    gds: float
    vgs: float
    vds: float
    vbs: float
    vth: float
    vdsat: float
    vgsteff: float
    weff: float             # one finger
    leff: float
    cgg: float
    cgs: float
    cgd: float
    cdb: float
    capbd: float
    cgso: float
    cgdo: float

    @property
    def gm_over_id(self):
        return self.gm / self.id

    @property
    def gate(self):
        return self.cgg + self.cgso + self.cgdo

    @property
    def drain(self):
        return self.capbd + self.cgdo + abs(self.cgd)


def points(log, sets=tuple(SETS), names=tuple(MODELS)):
    """Operating points by set and device; a figure missing, garbled or of the wrong sign raises."""
    wanted = [f"{group}_{name.lower()}_{figure}" for group in sets for name in names for figure in FIGURES]
    values = spice.figures(log, wanted)
    found = {}
    for group in sets:
        found[group] = {}
        for name in names:
            figures = {figure: values[f"{group}_{name.lower()}_{figure}"] for figure in FIGURES}
            bad = [figure for figure in POSITIVE if not (math.isfinite(figures[figure]) and figures[figure] > 0)]
            if bad:
                raise spice.SpiceError(f"{name} at the {group} bias has {', '.join(bad)} not above 0")
            found[group][name] = Point(**figures)
    return found


def bounds(log, group, names=NOISY):
    """Bin bounds ngspice chose for each device, from showmod, which cuts the bin's name short."""
    found = {}
    for name in names:
        heads = list(re.finditer(rf"^\s*model\s+x{group}_{name.lower()}:.*$", log, re.M | re.I))
        if len(heads) != 1:
            raise spice.SpiceError(f"the log shows the model bin of {name} {len(heads)} times, not once")
        block = re.split(r"^\s*(?:BSIM|Note:)", log[heads[0].end():], maxsplit=1, flags=re.M)[0]
        values = dict(re.findall(r"^\s*(lmin|lmax|wmin|wmax)\s+(\S+)\s*$", block, re.M))
        try:
            found[name] = {key: float(values[key]) for key in BOUNDS}
        except (KeyError, ValueError):
            raise spice.SpiceError(f"the log's bin bounds of {name} are missing or garbled") from None
    return found


def lookup_deck(corner, header):
    return schematic.render("lookup/operating_point.sp.j2", corner=corner.name, header=header,
                            sets=[{"name": name, "ibias": ibias} for name, ibias in SETS.items()],
                            devices=devices(), models=MODELS, figures=FIGURES, bins=NOISY, servo=SERVO)


def noise_deck(corner, header, operating, frequency):
    geometry = devices()
    items = [{"name": name.lower(), "device": geometry[name], "model": MODELS[name],
              "polarity": 1 if MODELS[name] == NFET else -1, "vgs": point.vgs, "vds": point.vds, "vsb": -point.vbs}
             for name, point in operating.items()]
    return schematic.render("lookup/noise.sp.j2", corner=corner.name, header=header, items=items, frequency=frequency)


def noise_figures(log, operating, frequency):
    keys = [f"{name.lower()}_{figure}" for name in operating for figure in ("current", "frequency", "density")]
    values = spice.figures(log, keys)
    densities = {}
    for name, point in operating.items():
        current, found, density = (values[f"{name.lower()}_{figure}"] for figure in ("current", "frequency", "density"))
        # The look-up gives the intrinsic VGS and VDS, inside the series resistances, so held at
        # the terminals they give its current back to a fraction of a percent only.
        if not math.isclose(current, point.id, rel_tol=1e-2):
            raise spice.SpiceError(f"the noise look-up holds {name} at {current:g} A, not the {point.id:g} A looked up")
        if not math.isclose(found, frequency, rel_tol=1e-6) or not density > 0:
            raise spice.SpiceError(f"the noise look-up of {name} gives {density:g} V/sqrt(Hz) at {found:g} Hz, "
                                   f"not a density at {frequency:g} Hz")
        densities[name] = density
    return densities


def gate_noise(corner, kit, folder, operating, frequency=BAND[0]):
    """Gate-referred noise of each device at its looked-up operating point by .noise, V/sqrt(Hz)."""
    log = spice.run(noise_deck(corner, spice.header(corner, kit), operating, frequency), folder)
    return noise_figures(log, operating, frequency)


@dataclass(frozen=True)
class Lookup:
    corner: spice.Corner
    points: dict            # by set and device
    cards: dict             # flicker cards of NOISY
    mismatch: dict          # V um, by device
    mim: Mim
    noise: dict             # .noise density at BAND[0], V/sqrt(Hz)
    sheet: float = 1.0      # res_xhigh_po sheet over nominal


def look_up(corner, kit, folder):
    """Every look-up of one corner, each ngspice run in its own folder."""
    header = spice.header(corner, kit)
    log = spice.run(lookup_deck(corner, header), Path(folder) / "operating_point")
    found = points(log)
    models = included(header, MODEL_FILE)
    cards = {name: model_card(models, MODELS[name], bin_name(models, MODELS[name], edges))
             for name, edges in bounds(log, "sized").items()}
    coefficients = model_text(included(header, GLOBAL_FILE))
    mismatch = {name: mismatch_coefficient(coefficients, MODELS[name]) for name in NOISY}
    noisy = {name: found["sized"][name] for name in NOISY}
    noise = noise_figures(spice.run(noise_deck(corner, header, noisy, BAND[0]), Path(folder) / "noise"), noisy,
                          BAND[0])
    return Lookup(corner, found, cards, mismatch, corner_mim(header), noise, sheet_scale(header))


# NOISE BY HAND
def kelvin(corner):
    return corner.temp + KELVIN


def flicker_density(card, point, fingers, temperature, frequency):
    """Gate-referred flicker of one device, V^2/Hz, from the kit's NOIA and EF.

    In weak inversion the unified model's NOIA term referred to the gate is
    q^2 kT NOIA / (1e10 Cox^2 W L f^EF), with W = weff nf and L = leff - 2 lintnoi. The kit's
    .noise agrees to 20% from the pair in weak inversion to the mirror in moderate inversion.
    """
    width = point.weff * fingers
    length = point.leff - 2 * card.lintnoi
    return (CHARGE ** 2 * BOLTZMANN * temperature * card.noia
            / (1e10 * card.cox ** 2 * width * length * frequency ** card.ef))


def band_share(exponent, band=BAND):
    """Integral of f^-EF over the band, Hz: the factor on the 1 Hz density."""
    low, high = band
    if math.isclose(exponent, 1.0):
        return math.log(high / low)
    return (high ** (1 - exponent) - low ** (1 - exponent)) / (1 - exponent)


def thermal_density(point, temperature):
    return 4 * BOLTZMANN * temperature * GAMMA / point.gm


def gate_density(card, point, fingers, temperature, frequency):
    """Hand gate-referred noise, flicker and thermal, V^2/Hz."""
    return flicker_density(card, point, fingers, temperature, frequency) + thermal_density(point, temperature)


# LOOP BY HAND
@dataclass(frozen=True)
class Loop:
    gm1: float
    gm6: float
    cc: float
    rz: float
    first: float            # F at the first stage's output
    out: float              # F at the output, the load included
    beta: float
    mirror: float           # Hz, pole of the mirror's diode node, with its zero an octave above

    @property
    def gbw(self):
        return self.gm1 / (2 * math.pi * self.cc)

    @property
    def second_pole(self):
        return self.gm6 * self.cc / (self.first * self.out + self.cc * (self.first + self.out)) / (2 * math.pi)

    @property
    def third_pole(self):
        return 1 / (2 * math.pi * self.rz * self.first)

    @property
    def zero(self):
        """Hz; below 0 for a left-half-plane zero, which Rz above 1/gm6 gives."""
        return 1 / (2 * math.pi * self.cc * (1 / self.gm6 - self.rz))

    def gain(self, frequency):
        s = 2j * math.pi * frequency
        doublet = (1 + s / (4 * math.pi * self.mirror)) / (1 + s / (2 * math.pi * self.mirror))
        return (self.beta * self.gm1 / (s * self.cc) * (1 - s * self.cc * (1 / self.gm6 - self.rz)) * doublet
                / ((1 + s / (2 * math.pi * self.second_pole)) * (1 + s / (2 * math.pi * self.third_pole))))

    @property
    def ugf(self):
        """Falling 0 dB crossing, by bisection in log frequency within three decades of the GBW."""
        low, high = math.log(self.gbw / 1e3), math.log(self.gbw * 1e3)
        if not abs(self.gain(math.exp(low))) > 1 > abs(self.gain(math.exp(high))):
            raise SizingError("the hand loop gain does not fall through 0 dB within three decades of the GBW")
        for _ in range(60):
            middle = (low + high) / 2
            if abs(self.gain(math.exp(middle))) > 1:
                low = middle
            else:
                high = middle
        return math.exp((low + high) / 2)

    @property
    def phase_margin(self):
        frequency = self.ugf
        lead = math.atan(2 * math.pi * frequency * self.cc * (self.rz - 1 / self.gm6))
        lag = sum(math.atan(frequency / pole) for pole in (self.second_pole, self.third_pole, self.mirror))
        return math.degrees(math.pi / 2 + lead + math.atan(frequency / (2 * self.mirror)) - lag)


# HAND SIZING OF ONE CORNER
@dataclass(frozen=True)
class Load:
    c1_units: int
    c1_unit: tuple          # um, width and length
    r1: float
    r_load: float
    wiring: float
    dac_peak: float

    def c1(self, mim=NOMINAL_MIM):
        return self.c1_units * mim.capacitance(*self.c1_unit)


def integrator_load():
    values = integrator.values()
    c1 = values["c1"]
    ohms, wiring = values["load"]
    return Load(c1["units"], (c1["unit_w"], c1["unit_l"]), values["r1_ohms"], ohms, wiring, values["dac_peak"])


@dataclass(frozen=True)
class Sizing:
    corner: spice.Corner
    points: dict
    n1: float
    tail: float
    pair_vds: float
    output_low: float
    output_high: float
    loop: Loop
    c1: float
    c_sum: float
    ugf: float
    pm: float
    pm_drifted: float
    ugf_high: float         # at the supply set's ibias
    pm_high: float
    rz_gm6: float
    gain_first: float
    gain_second: float
    systematic_offset: float
    offset_sigma: float
    sink: float
    sink_need: float
    flicker_pair: float     # V rms over the band, both devices
    flicker_load: float
    thermal: float
    r1_noise: float
    noise_agreement: dict   # hand over .noise in V^2/Hz at BAND[0], by device
    supply: float

    @property
    def dc_gain_db(self):
        return 20 * math.log10(self.gain_first * self.gain_second)

    @property
    def opamp_noise(self):
        return math.sqrt(self.flicker_pair ** 2 + self.flicker_load ** 2 + self.thermal ** 2)

    @property
    def noise(self):
        return math.hypot(self.r1_noise, self.opamp_noise)

    @property
    def offset_bound(self):
        return abs(self.systematic_offset) + OFFSET_SIGMAS * self.offset_sigma

    @property
    def noise_deviation(self):
        return max(abs(ratio - 1) for ratio in self.noise_agreement.values())


def parallel(*ohms):
    return 1 / sum(1 / value for value in ohms)


def series(*farads):
    return 1 / sum(1 / value for value in farads)


def compensated(operating, cc, c1, wiring, rz):
    """The loop of the integrator around the op-amp at one set of operating points."""
    m1, m3, m6, m7 = (operating[name] for name in ("M1", "M3", "M6", "M7"))
    c_sum = m1.gate
    first = m1.drain + m3.drain + m6.gate
    out = wiring + series(c1, c_sum) + m6.drain + m7.drain
    mirror = m3.gm / (2 * math.pi * (m1.drain + m3.drain + 2 * m3.gate))
    return Loop(m1.gm, m6.gm, cc, rz, first, out, c1 / (c1 + c_sum), mirror)


def size(lookup, load, rz=RZ_OHMS):
    corner = lookup.corner
    sized, supply = lookup.points["sized"], lookup.points["supply"]
    m1, m3, m6, m7 = (sized[name] for name in ("M1", "M3", "M6", "M7"))
    geometry = devices()
    pair, mirror = geometry["M1"], geometry["M3"]

    # nodes
    n1 = corner.vdd - m3.vgs
    tail = corner.vdd / 2 - m1.vgs
    pair_vds = n1 - tail
    if abs(pair_vds - m1.vds) > 1e-3 or abs(tail + m1.vbs) > 1e-3:
        raise SizingError(f"{corner.name}: the pair's look-up sits at VDS {m1.vds:.4f} V and VSB {-m1.vbs:.4f} V, "
                          f"not at the {pair_vds:.4f} V and {tail:.4f} V its neighbours give")

    # loop
    # Rz follows the corner's sheet as ngspice has it. The drifted case takes silicon's Rz, where
    # the sheet and the temperature coefficient together leave 0.88 of nominal at 125 C.
    cc, c1 = cc_farads(lookup.mim), load.c1(lookup.mim)
    loop = compensated(sized, cc, c1, load.wiring, rz * lookup.sheet)
    drifted = compensated(sized, cc, c1, load.wiring, RZ_SLOW * rz)
    high = compensated(supply, cc, c1, load.wiring, rz * lookup.sheet)

    # gain and offset
    gain_first = m1.gm / (m1.gds + m3.gds)
    gain_second = m6.gm / (m6.gds + m7.gds + 1 / parallel(load.r_load, load.r1))
    sigma_pair = lookup.mismatch["M1"] / math.sqrt(pair.w * pair.l)
    sigma_mirror = lookup.mismatch["M3"] / math.sqrt(mirror.w * mirror.l)
    sigma = math.sqrt(2 * sigma_pair ** 2 + 2 * (sigma_mirror * m3.gm / m1.gm) ** 2)

    # noise
    temperature = kelvin(corner)
    width = BAND[1] - BAND[0]
    pair_card, mirror_card = lookup.cards["M1"], lookup.cards["M3"]
    pair_flicker = flicker_density(pair_card, m1, pair.nf, temperature, 1.0) * band_share(pair_card.ef)
    mirror_flicker = flicker_density(mirror_card, m3, mirror.nf, temperature, 1.0) * band_share(mirror_card.ef)
    thermal = 2 * width * (thermal_density(m1, temperature) + thermal_density(m3, temperature) * (m3.gm / m1.gm) ** 2)
    agreement = {name: gate_density(lookup.cards[name], sized[name], geometry[name].nf, temperature, BAND[0])
                 / density ** 2 for name, density in lookup.noise.items()}

    return Sizing(
        corner=corner, points=lookup.points, n1=n1, tail=tail, pair_vds=pair_vds,
        output_low=m7.vdsat, output_high=corner.vdd - m6.vdsat, loop=loop, c1=c1, c_sum=m1.gate,
        ugf=loop.ugf, pm=loop.phase_margin, pm_drifted=drifted.phase_margin, ugf_high=high.ugf,
        pm_high=high.phase_margin, rz_gm6=rz * lookup.sheet * m6.gm,
        gain_first=gain_first, gain_second=gain_second, systematic_offset=(m6.vgs - m3.vgs) / gain_first,
        offset_sigma=sigma, sink=m7.id, sink_need=2 * load.dac_peak + SWING / load.r_load,
        flicker_pair=math.sqrt(2 * pair_flicker), flicker_load=math.sqrt(2 * mirror_flicker) * m3.gm / m1.gm,
        thermal=math.sqrt(thermal), r1_noise=math.sqrt(4 * BOLTZMANN * temperature * load.r1 * width),
        noise_agreement=agreement, supply=SETS["supply"] + supply["M5"].id + supply["M7"].id)


# CHECKS
@dataclass(frozen=True)
class Check:
    label: str
    value: float
    limit: float
    maximum: bool           # the limit is a ceiling
    unit: str
    scale: float = 1.0
    where: str = ""

    @property
    def margin(self):
        return self.limit - self.value if self.maximum else self.value - self.limit

    @property
    def passed(self):
        return math.isfinite(self.value) and math.isfinite(self.limit) and self.margin >= 0

    def text(self):
        where = f" ({self.where})" if self.where else ""
        bound = "max" if self.maximum else "min"
        return (f"{'PASS' if self.passed else 'FAIL'}  {self.label}{where}: {self.value * self.scale:.4g} {self.unit}, "
                f"{bound} {self.limit * self.scale:.4g} {self.unit}, margin {self.margin * self.scale:.3g} {self.unit}")


@dataclass(frozen=True)
class Exact:
    label: str
    passed: bool
    detail: str

    def text(self):
        return f"{'PASS' if self.passed else 'FAIL'}  {self.label}: {self.detail}"


def failure(label, reason):
    return Exact(label, False, reason)


def worst(values, highest):
    """(corner, value) with the worst value: the highest when highest, else the lowest."""
    if not values:
        raise SizingError("no corner to pick from")
    pick = max if highest else min
    return pick(values.items(), key=lambda item: item[1])


def corner_check(label, values, limit, maximum, unit, scale=1.0):
    corner, value = worst(values, highest=maximum)
    return Check(label, value, limit, maximum, unit, scale, f"worst corner {corner}")


def density_check(load_units=LOAD_UNITS, mirror_units=CURRENT_MIRROR["units"]):
    ratio = Fraction(load_units["M6"], load_units["M4"])
    wanted = 2 * Fraction(mirror_units["M7"], mirror_units["M5"])
    return Exact("3 M6 at the mirror's current density", ratio == wanted,
                 f"M6/M4 units {ratio}, 2 M7/M5 units {wanted}, {'equal' if ratio == wanted else 'unequal'}")


def checks(sizings, spec, corners=("typical", SLOW, FAST)):
    """Every check over the corners' hand sizings; a corner without figures fails them all."""
    missing = [name for name in corners if name not in sizings]
    if missing or SLOW not in corners:
        return [failure("hand sizing", f"no figures at {', '.join(missing or [SLOW])}")]
    every = {name: sizings[name] for name in corners}
    slow = sizings[SLOW]
    sized, supply = SETS["sized"] * 1e6, SETS["supply"] * 1e6
    return [
        corner_check("1 input noise, 10 Hz to 4 kHz", {name: item.noise for name, item in every.items()},
                     spec.noise_max, True, "uV", 1e6),
        corner_check("1 hand gate noise density of M1 and M3 off .noise at 10 Hz",
                     {name: item.noise_deviation for name, item in every.items()}, NOISE_AGREEMENT, True, "%", 100),
        corner_check("2 pair headroom, VDS of M1 and M2", {name: item.pair_vds for name, item in every.items()},
                     HEADROOM_MIN, False, "V"),
        density_check(),
        Check(f"3 |systematic offset| + {OFFSET_SIGMAS:g} sigma", slow.offset_bound, spec.offset_max, True, "mV",
              1e3, SLOW),
        Check(f"4 phase margin, Rz at {RZ_SLOW:g} of {RZ_OHMS / 1e3:g} kohm, ibias {sized:g} uA", slow.pm_drifted,
              spec.pm_min, False, "deg", where=SLOW),
        corner_check(f"5 M7 sink over 2 DAC peaks and the load current, ibias {sized:g} uA",
                     {name: item.sink - item.sink_need for name, item in every.items()}, 0.0, False, "uA", 1e6),
        Check(f"loaded UGF, ibias {sized:g} uA", slow.ugf, spec.ugf_min, False, "MHz", 1e-6, SLOW),
        corner_check(f"supply current, ibias {supply:g} uA", {name: item.supply for name, item in every.items()},
                     spec.supply_max, True, "uA", 1e6),
    ]


# TABLE
def corner_table(sizing):
    corner, loop = sizing.corner, sizing.loop
    sized = sizing.points["sized"]
    lines = [f"{corner.name}: {corner.process}, {corner.vdd:g} V, {corner.temp:g} C, res and cap {corner.passives}; "
             f"ibias {SETS['sized'] * 1e6:g} uA, supply current at {SETS['supply'] * 1e6:g} uA",
             f"  {'device':<8}{'Id uA':>8}{'gm/Id 1/V':>11}{'gm uS':>9}{'|VGS| V':>9}{'|VDS| V':>9}{'vdsat V':>9}"]
    for label, name in (("M1, M2", "M1"), ("M3, M4", "M3"), ("M6", "M6"), ("M5", "M5"), ("M7", "M7"), ("M8", "M8")):
        point = sized[name]
        lines.append(f"  {label:<8}{point.id * 1e6:8.3f}{point.gm_over_id:11.2f}{point.gm * 1e6:9.2f}"
                     f"{point.vgs:9.3f}{point.vds:9.3f}{point.vdsat:9.3f}")
    vcm = corner.vdd / 2
    agreement = ", ".join(f"{name} {ratio:.3f}" for name, ratio in sizing.noise_agreement.items())
    rows = [
        ("nodes", f"n1 = VDD - VSG3 = {sizing.n1:.3f} V, tail = vcm - VGS1 = {sizing.tail:.3f} V"),
        ("pair headroom, VDS of M1", f"{sizing.pair_vds:.3f} V"),
        ("output range", f"{sizing.output_low:.3f} to {sizing.output_high:.3f} V, "
                         f"vcm +/- {SWING:g} V needs {vcm - SWING:.3f} to {vcm + SWING:.3f} V"),
        ("GBW = gm1/(2 pi Cc)", f"{loop.gbw / 1e6:.3f} MHz, Cc {loop.cc * 1e12:.4g} pF at this corner's MiM"),
        ("second pole", f"{loop.second_pole / 1e6:.3f} MHz"),
        ("third pole, Rz with the first-stage node",
         f"{loop.third_pole / 1e6:.1f} MHz, node {loop.first * 1e15:.1f} fF"),
        ("mirror pole, zero an octave above", f"{loop.mirror / 1e6:.1f} MHz"),
        ("zero 1/(Cc (1/gm6 - Rz))", f"{abs(loop.zero) / 1e6:.3f} MHz, {'LHP' if loop.zero < 0 else 'RHP'}"),
        ("feedback factor C1/(C1 + C sum)", f"{loop.beta:.3f}, C1 {sizing.c1 * 1e12:.3f} pF, "
                                            f"C sum {sizing.c_sum * 1e15:.1f} fF"),
        ("C_B at the output", f"{loop.out * 1e12:.3f} pF"),
        ("loaded UGF, phase margin", f"{sizing.ugf / 1e6:.3f} MHz, {sizing.pm:.1f} deg"),
        (f"phase margin, Rz at {RZ_SLOW:g}", f"{sizing.pm_drifted:.1f} deg"),
        (f"loaded UGF, phase margin at {SETS['supply'] * 1e6:g} uA", f"{sizing.ugf_high / 1e6:.3f} MHz, "
                                                                 f"{sizing.pm_high:.1f} deg"),
        ("Rz gm6, Rz at this corner's sheet", f"{sizing.rz_gm6:.3f}, Rz {sizing.loop.rz / 1e3:.1f} kohm"),
        ("DC gain", f"{sizing.dc_gain_db:.1f} dB, stages {20 * math.log10(sizing.gain_first):.1f} and "
                    f"{20 * math.log10(sizing.gain_second):.1f} dB"),
        ("systematic offset", f"{sizing.systematic_offset * 1e3:.3f} mV, "
                              f"VSG6 - VSG3 = {(sized['M6'].vgs - sized['M3'].vgs) * 1e3:.2f} mV"),
        ("offset sigma", f"{sizing.offset_sigma * 1e3:.3f} mV, |systematic| + {OFFSET_SIGMAS:g} sigma "
                         f"{sizing.offset_bound * 1e3:.3f} mV"),
        ("M7 sink", f"{sizing.sink * 1e6:.3f} uA, needs {sizing.sink_need * 1e6:.3f} uA"),
        ("input noise, 10 Hz to 4 kHz", f"pair flicker {sizing.flicker_pair * 1e6:.2f}, load flicker "
                                        f"{sizing.flicker_load * 1e6:.2f}, thermal {sizing.thermal * 1e6:.2f}, "
                                        f"op-amp {sizing.opamp_noise * 1e6:.2f}, R1 {sizing.r1_noise * 1e6:.2f}, "
                                        f"total {sizing.noise * 1e6:.2f} uV"),
        ("hand over .noise, V^2/Hz at 10 Hz", agreement),
        (f"supply current at {SETS['supply'] * 1e6:g} uA", f"{sizing.supply * 1e6:.3f} uA"),
    ]
    lines += [f"  {name:<42}{value}" for name, value in rows]
    return "\n".join(lines)


def card_table(lookup):
    return "\n".join(
        f"  {name} {MODELS[name]} bin {card.name}: fnoimod {card.fnoimod:g}, NOIA {card.noia:g}, NOIB {card.noib:g}, "
        f"NOIC {card.noic:g}, EF {card.ef:g}, EM {card.em:g}, KF {card.kf:g} (unused by fnoimod 1), "
        f"lintnoi {card.lintnoi:g}; sigma Vt {lookup.mismatch[name] * 1e3:g} mV um / sqrt(W L)"
        for name, card in lookup.cards.items())


# COMMAND
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lualoopcells.sizing.opamp",
                                     description="Hand sizing of the op-amp from one-device look-ups.")
    parser.add_argument("--write", action="store_true", help=f"write {RECORD.name} when every check passes")
    parser.add_argument("--out", default=str(BUILD), help="folder of the look-up runs")
    arguments = parser.parse_args(argv)
    start = time.monotonic()

    results, found = {}, []
    try:
        ota.check(record())
        spec = limits()
        corners = spice.corners()
        kit = kit_root()
        with ThreadPoolExecutor(max_workers=2) as pool:
            futures = {name: pool.submit(look_up, corner, kit, Path(arguments.out) / name)
                       for name, corner in corners.items()}
            load = integrator_load()
            for name, future in futures.items():
                try:
                    lookup = future.result()
                    results[name] = size(lookup, load)
                except (spice.SpiceError, SizingError, OSError, ValueError, ArithmeticError) as error:
                    found.append(failure(f"look-up at {name}", str(error)))
                    continue
                print(corner_table(results[name]))
                if name == SLOW:
                    print(card_table(lookup))
                print()
        found += checks(results, spec, tuple(corners))
    except Exception as error:
        found.append(failure("sizing", f"{type(error).__name__}: {error}"))

    print("CHECKS")
    for check in found:
        print(check.text())
    for name in (SLOW, FAST):
        if name in results:
            print(f"      Rz gm6 at {name}: {results[name].rz_gm6:.3f} at the corner's sheet")
    if SLOW in results:
        print(f"      Rz gm6 at {SLOW}, Rz at {RZ_SLOW:g} of nominal: {RZ_SLOW * RZ_OHMS * results[SLOW].loop.gm6:.3f}")
    passed = bool(found) and all(check.passed for check in found)

    if arguments.write:
        if passed:
            RECORD.write_text(record_text())
            print(f"wrote {RECORD}")
        else:
            print(f"{RECORD} not written: a check failed")
    print(f"wall time {time.monotonic() - start:.1f} s")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
