import math
import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from .. import passives
from .rules import SizingError

# KIT
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
MODEL_FILE = "models_fet.spice"
GLOBAL_FILE = "models_global.spice"
CARD_FIELDS = ("toxe", "epsrox", "fnoimod", "noia", "noib", "noic", "ef", "em", "kf", "af", "lintnoi")
EPSILON0 = 8.8541878128e-12


# KIT FILES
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
    found = re.findall(rf"\bsw_mm_vth0_{re.escape(model)}\s*=\s*([^\s;]+)", text)
    if len(found) != 1:
        raise SizingError(f"the kit gives sw_mm_vth0_{model} {len(found)} times, not once")
    value = number(found[0])
    if not (math.isfinite(value) and value > 0):
        raise SizingError(f"the kit's sw_mm_vth0_{model} = {found[0]} is not a number above 0")
    return value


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

