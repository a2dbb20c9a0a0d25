import json
from pathlib import Path

from ...primitives import current_mirror, input_pair
from ...primitives import record as checks
from ...primitives.cells import Device
from ..first_cells import CURRENT_MIRROR, INPUT_PAIR

CELL = "ota"
RECORD = Path(__file__).resolve().parents[1] / "ota.json"
FIELDS = ("note", "load", "cc", "nulling", "sink")

# PMOS of one unit, drain and gate; sources and bodies at vdd
LOAD = {"M3": ("diode", "diode"), "M4": ("first", "diode"), "M6": ("out", "first"),
        "M11": ("rep", "rep"), "M12": ("vz", "diode")}
# NMOS of the nulling unit, drain, gate and source; bodies at vss
NULLING = {"MZ": ("first", "vz", "zero"), "M10": ("vz", "vz", "rep")}
NULLING_MODELS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt")
MIN_PFET_W_UM = 0.42


def load_record(path=RECORD):
    try:
        return json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise checks.RecordError(f"{CELL}: cannot read the sizing record {path}: {error}") from error


def check(record):
    checks.check_fields(CELL, record, FIELDS)
    load, cc, nulling, sink = record["load"], record["cc"], record["nulling"], record["sink"]
    for name, part, fields in (("load", load, ("unit_w", "l", "units")), ("cc", cc, ("unit_w", "unit_l", "units")),
                               ("nulling", nulling, ("model", "unit_w", "l", "units")), ("sink", sink, ("units",))):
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

    if nulling["model"] not in NULLING_MODELS:
        raise checks.RecordError(f"{CELL}: nulling.model must be one of {', '.join(NULLING_MODELS)}, "
                                 f"not {nulling['model']!r}")
    nulling_w = checks.on_grid(CELL, "nulling.unit_w", checks.length(CELL, "nulling.unit_w", nulling["unit_w"],
                                                                     checks.MIN_W_UM))
    nulling_l = checks.on_grid(CELL, "nulling.l", checks.length(CELL, "nulling.l", nulling["l"], checks.MIN_L_UM))
    if not isinstance(nulling["units"], dict):
        raise checks.RecordError(f"{CELL}: nulling.units must give a count for each of {', '.join(NULLING)}")
    checks.check_fields(f"{CELL} nulling.units", nulling["units"], tuple(NULLING))
    nulling_counts = {name: checks.count(CELL, f"nulling.units.{name}", nulling["units"][name]) for name in NULLING}
    return {"unit_w": unit_w, "l": l, "counts": counts, "cc": (cc_w, cc_l, cc_units),
            "nulling": (nulling["model"], nulling_w, nulling_l, nulling_counts),
            "sink": checks.count(CELL, "sink.units", sink["units"])}


def devices(record):
    """The PMOS load, second stage, replica and feed."""
    sizes = check(record)
    return [Device(name, drain, gate, "vdd", "vdd", sizes["unit_w"] * sizes["counts"][name], sizes["l"],
                   sizes["counts"][name]) for name, (drain, gate) in LOAD.items()]


def nulling_devices(record):
    """Mz and the diode M10 that sets its gate, of one NMOS unit."""
    _, unit_w, l, counts = check(record)["nulling"]
    return [Device(name, drain, gate, source, "vss", unit_w * counts[name], l, counts[name])
            for name, (drain, gate, source) in NULLING.items()]


def sink_device(record):
    """M9, the replica's sink, of the bias mirror's unit with its gate on M8's."""
    units = check(record)["sink"]
    return Device("M9", "rep", "ibias", "vss", "vss", CURRENT_MIRROR["unit_w"] * units, CURRENT_MIRROR["l"], units)


def transistors(record):
    """One device of each kind in the op-amp, by the name the look-ups give it."""
    pair = {device.name: device for device in input_pair.devices(INPUT_PAIR)}
    mirror = {device.name: device for device in current_mirror.devices(CURRENT_MIRROR)}
    load = {device.name: device for device in devices(record)}
    nulling = {device.name: device for device in nulling_devices(record)}
    return {"M1": pair["M1"], "M3": load["M3"], "M6": load["M6"],
            "M5": mirror["M5"], "M7": mirror["M7"], "M8": mirror["M8"],
            "MZ": nulling["MZ"], "M10": nulling["M10"], "M11": load["M11"], "M12": load["M12"],
            "M9": sink_device(record)}
