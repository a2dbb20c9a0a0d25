import math
import re
from dataclasses import dataclass
from pathlib import Path

from ... import spice
from ...netlist import render
from .cards import (GLOBAL_FILE, MODEL_FILE, NFET, PFET, Mim, bin_name, corner_mim, included, mismatch_coefficient,
                    model_card, model_text)
from .record import check, load_record, transistors
from .rules import BAND, SETS

BOUNDS = ("lmin", "lmax", "wmin", "wmax")
FIGURES = ("id", "gm", "gds", "vgs", "vds", "vbs", "vth", "vdsat", "vgsteff", "weff", "leff",
           "cgg", "cgs", "cgd", "cdb", "capbd", "cgso", "cgdo")
POSITIVE = ("id", "gm", "gds", "vgs", "vds", "weff", "leff", "cgg", "capbd")
# Mz sits at VDS = 0 and carries no current, so its id, gm and vds are left free.
NULLING_POSITIVE = ("gds", "vgs", "weff", "leff", "cgg", "capbd")
MODELS = {"M1": NFET, "M3": PFET, "M6": PFET, "M5": NFET, "M7": NFET, "M8": NFET, "M11": PFET, "M12": PFET, "M9": NFET}
NULLING = ("MZ", "M10")         # of the record's nulling model
DEVICES = ("M1", "M3", "M6", "M5", "M7", "M8", "MZ", "M10", "M11", "M12", "M9")
NODES = ("rep", "vz", "first")
NOISY = ("M1", "M3")            # the pair and the mirror load, whose noise reaches the input
SERVO = 1e12                    # V/A, leaves under 1 pA of current error


# OPERATING POINTS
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


def models(record):
    """Model of each looked-up device, Mz and M10 from the record."""
    model = check(record)["nulling"][0]
    return {name: model if name in NULLING else MODELS[name] for name in DEVICES}


def points(log, sets=tuple(SETS), names=DEVICES):
    """Operating points by set and device; a figure missing, garbled or of the wrong sign raises."""
    wanted = [f"{group}_{name.lower()}_{figure}" for group in sets for name in names for figure in FIGURES]
    values = spice.figures(log, wanted)
    found = {}
    for group in sets:
        found[group] = {}
        for name in names:
            figures = {figure: values[f"{group}_{name.lower()}_{figure}"] for figure in FIGURES}
            positive = NULLING_POSITIVE if name == "MZ" else POSITIVE
            bad = [figure for figure in positive if not (math.isfinite(figures[figure]) and figures[figure] > 0)]
            if bad:
                reason = ", so it gives no nulling resistance" if name == "MZ" else ""
                raise spice.SpiceError(f"{name} at the {group} bias has {', '.join(bad)} not above 0{reason}")
            found[group][name] = Point(**figures)
    return found


def nodes(log, sets=tuple(SETS)):
    """Replica node voltages by set, V."""
    values = spice.figures(log, [f"{group}_v_{node}" for group in sets for node in NODES])
    return {group: {node: values[f"{group}_v_{node}"] for node in NODES} for group in sets}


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


# DECKS
def lookup_deck(corner, header, devices, models):
    return render("lookup/operating_point.sp.j2", corner=corner.name, header=header,
                  sets=[{"name": name, "ibias": ibias} for name, ibias in SETS.items()],
                  devices=devices, models=models, figures=FIGURES, bins=NOISY, servo=SERVO)


def noise_deck(corner, header, devices, operating, frequency):
    items = [{"name": name.lower(), "device": devices[name], "model": MODELS[name],
              "polarity": 1 if MODELS[name] == NFET else -1, "vgs": point.vgs, "vds": point.vds, "vsb": -point.vbs}
             for name, point in operating.items()]
    return render("lookup/noise.sp.j2", corner=corner.name, header=header, items=items, frequency=frequency)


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


def gate_noise(corner, kit, folder, devices, operating, frequency=BAND[0]):
    """Gate-referred noise of each device at its looked-up operating point by .noise, V/sqrt(Hz)."""
    log = spice.run(noise_deck(corner, spice.header(corner, kit), devices, operating, frequency), folder)
    return noise_figures(log, operating, frequency)


# ONE CORNER
@dataclass(frozen=True)
class Lookup:
    corner: spice.Corner
    points: dict            # by set and device
    nodes: dict             # V of rep, vz and first, by set
    devices: dict           # as the decks place them
    models: dict
    cards: dict             # flicker cards of NOISY
    mismatch: dict          # V um, by device
    mim: Mim
    noise: dict             # .noise density at BAND[0], V/sqrt(Hz)


def look_up(corner, kit, folder, record=None):
    """Every look-up of one corner at the record's sizes, each ngspice run in its own folder."""
    record = load_record() if record is None else record
    devices, kinds = transistors(record), models(record)
    header = spice.header(corner, kit)
    log = spice.run(lookup_deck(corner, header, devices, kinds), Path(folder) / "operating_point")
    found = points(log)
    model_file = included(header, MODEL_FILE)
    cards = {name: model_card(model_file, MODELS[name], bin_name(model_file, MODELS[name], edges))
             for name, edges in bounds(log, "sized").items()}
    coefficients = model_text(included(header, GLOBAL_FILE))
    mismatch = {name: mismatch_coefficient(coefficients, model) for name, model in kinds.items()}
    noisy = {name: found["sized"][name] for name in NOISY}
    noise = noise_figures(spice.run(noise_deck(corner, header, devices, noisy, BAND[0]), Path(folder) / "noise"),
                          noisy, BAND[0])
    return Lookup(corner, found, nodes(log), devices, kinds, cards, mismatch, corner_mim(header), noise)
