from ..primitives import record as checks
from ..primitives.cells import Device

CELL = "reset_switch"
FIELDS = ("model", "w", "l", "fingers")
MODELS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt")


def check(record):
    checks.check_fields(CELL, record, FIELDS)
    if record["model"] not in MODELS:
        raise checks.RecordError(f"{CELL}: model must be one of {', '.join(MODELS)}, not {record['model']!r}")
    fingers = checks.count(CELL, "fingers", record["fingers"])
    w = checks.on_grid(CELL, "w", checks.length(CELL, "w", record["w"], checks.MIN_W_UM * fingers))
    l = checks.on_grid(CELL, "l", checks.length(CELL, "l", record["l"], checks.MIN_L_UM))
    return record["model"], w, l, fingers


def parts(record):
    """What the cell's template takes: the device and its model."""
    model, w, l, fingers = check(record)
    return {"device": Device("M1", "d", "g", "s", "b", w, l, fingers), "model": model}


def device(record):
    return parts(record)["device"]
