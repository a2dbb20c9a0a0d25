from . import record as checks
from .cells import Device, build
from .finger_row import TAP_REACH_UM, draw_row, farthest_from_tap, mirror_about_centre

CELL = "input_pair"
PINS = ["d1", "d2", "g1", "g2", "s", "b"]
FIELDS = ("w", "l", "fingers")


def check(record):
    checks.check_fields(CELL, record, FIELDS)
    w = checks.length(CELL, "w", record["w"], checks.MIN_W_UM)
    l = checks.on_grid(CELL, "l", checks.length(CELL, "l", record["l"], checks.MIN_L_UM))
    fingers = checks.count(CELL, "fingers", record["fingers"], least=2)
    if fingers % 2:
        raise checks.RecordError(f"{CELL}: fingers = {fingers} breaks the ABBA pattern, which needs an even count per device")
    finger_w = checks.on_grid(CELL, "w / fingers", w / fingers)
    if finger_w < checks.MIN_W_UM - 1e-9:
        raise checks.RecordError(f"{CELL}: each finger is {finger_w:g} um wide, below the kit's minimum of {checks.MIN_W_UM} um")
    if farthest_from_tap(finger_w, below=3, above=2) > TAP_REACH_UM:
        raise checks.RecordError(f"{CELL}: fingers of {finger_w:g} um leave the middle of the diffusion more than 15 um from a tap; use more fingers")
    return finger_w, l, fingers


def devices(record):
    finger_w, l, fingers = check(record)
    return [
        Device("M1", "d1", "g1", "s", "b", finger_w * fingers, l, fingers),
        Device("M2", "d2", "g2", "s", "b", finger_w * fingers, l, fingers),
        Device("MD1", "b", "b", "b", "b", finger_w, l, 1),
        Device("MD2", "b", "b", "b", "b", finger_w, l, 1),
    ]


def slots(record):
    """ABBA repeated, with a dummy at each end."""
    _, _, fingers = check(record)
    pattern = ["M1", "M2", "M2", "M1"] * (fingers // 2)
    nets = {"M1": ("g1", "s", "d1"), "M2": ("g2", "s", "d2")}
    middle = [(name, *nets[name]) for name in pattern]
    return [("MD1", "b", "b", "b")] + middle + [("MD2", "b", "b", "b")]


def draw(script, record):
    """Paint the pair into a Magic script; returns the cell's bounding box in um."""
    finger_w, l, _ = check(record)
    fingers = mirror_about_centre(slots(record))
    return draw_row(script, fingers, finger_w, l, below=["s", "d1", "d2"], above=["g1", "g2"], body="b", pin_order=PINS)


def input_pair(record, out_dir="build", kit=None):
    check(record)
    return build(CELL, PINS, devices(record), lambda script: draw(script, record), out_dir, kit)
