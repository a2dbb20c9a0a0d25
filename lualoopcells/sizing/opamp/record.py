import json
from pathlib import Path

from ...primitives import current_mirror, input_pair
from ...primitives import record as checks
from ...primitives.cells import Device
from .. import passives
from ..first_cells import CURRENT_MIRROR, INPUT_PAIR

CELL = "ota"
RECORD = Path(__file__).resolve().parents[1] / "ota.json"
FIELDS = ("note", "load", "cc", "rz")

# drain, gate of each PMOS; sources and bodies at vdd
LOAD = {"M3": ("diode", "diode"), "M4": ("first", "diode"), "M6": ("out", "first")}
MIN_PFET_W_UM = 0.42


def load_record(path=RECORD):
    try:
        return json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise checks.RecordError(f"{CELL}: cannot read the sizing record {path}: {error}") from error


def check(record):
    checks.check_fields(CELL, record, FIELDS)
    load, cc, rz = record["load"], record["cc"], record["rz"]
    for name, part, fields in (("load", load, ("unit_w", "l", "units")), ("cc", cc, ("unit_w", "unit_l", "units")),
                               ("rz", rz, ("ohms", "length"))):
        if not isinstance(part, dict):
            raise checks.RecordError(f"{CELL}: {name} must be a table")
        checks.check_fields(f"{CELL} {name}", part, fields)

    unit_w = checks.on_grid(CELL, "load.unit_w", checks.length(CELL, "load.unit_w", load["unit_w"], MIN_PFET_W_UM))
    l = checks.on_grid(CELL, "load.l", checks.length(CELL, "load.l", load["l"], checks.MIN_L_UM))
    if not isinstance(load["units"], dict):
        raise checks.RecordError(f"{CELL}: load.units must give a count for each of {', '.join(LOAD)}")
    checks.check_fields(f"{CELL} load.units", load["units"], tuple(LOAD))
    counts = {name: checks.count(CELL, f"load.units.{name}", load["units"][name]) for name in LOAD}
    if counts["M3"] != counts["M4"]:
        raise checks.RecordError(f"{CELL}: the mirror load needs as many units in M3 as in M4")

    cc_w = checks.on_grid(CELL, "cc.unit_w", checks.length(CELL, "cc.unit_w", cc["unit_w"], 2.0))
    cc_l = checks.on_grid(CELL, "cc.unit_l", checks.length(CELL, "cc.unit_l", cc["unit_l"], 2.0))
    cc_units = checks.count(CELL, "cc.units", cc["units"])

    try:
        ohms = passives.positive("rz.ohms", rz["ohms"])
        length = passives.positive("rz.length", rz["length"])
    except passives.SizingError as error:
        raise checks.RecordError(f"{CELL}: {error}") from None
    if length != passives.length_for(ohms):
        raise checks.RecordError(f"{CELL}: rz.length {length} um does not give {ohms:g} ohm; "
                                 f"the kit's expression gives {passives.length_for(ohms)} um")
    return {"unit_w": unit_w, "l": l, "counts": counts, "cc": (cc_w, cc_l, cc_units), "rz": (ohms, length)}


def devices(record):
    """The PMOS load and second stage."""
    sizes = check(record)
    return [Device(name, drain, gate, "vdd", "vdd", sizes["unit_w"] * sizes["counts"][name], sizes["l"],
                   sizes["counts"][name]) for name, (drain, gate) in LOAD.items()]


def transistors(record):
    """One device of each kind in the op-amp, by the name the look-ups give it."""
    pair = {device.name: device for device in input_pair.devices(INPUT_PAIR)}
    mirror = {device.name: device for device in current_mirror.devices(CURRENT_MIRROR)}
    load = {device.name: device for device in devices(record)}
    return {"M1": pair["M1"], "M3": load["M3"], "M6": load["M6"],
            "M5": mirror["M5"], "M7": mirror["M7"], "M8": mirror["M8"]}
