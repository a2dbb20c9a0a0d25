from ..primitives import record as checks
from ..primitives.cells import Device

CELL = "reset_switch"
FIELDS = ("w", "l", "fingers")


def check(record):
    checks.check_fields(CELL, record, FIELDS)
    fingers = checks.count(CELL, "fingers", record["fingers"])
    w = checks.on_grid(CELL, "w", checks.length(CELL, "w", record["w"], checks.MIN_W_UM * fingers))
    l = checks.on_grid(CELL, "l", checks.length(CELL, "l", record["l"], checks.MIN_L_UM))
    return w, l, fingers


def device(record):
    w, l, fingers = check(record)
    return Device("M1", "d", "g", "s", "b", w, l, fingers)
