from . import record as checks
from .cells import Device, build
from .finger_row import TAP_REACH_UM, draw_row, farthest_from_tap, mirror_about_centre

CELL = "current_mirror"
PINS = ["g", "d5", "d7", "s", "b"]
FIELDS = ("unit_w", "l", "units")
DEVICES = {"M8": "g", "M5": "d5", "M7": "d7"}  # drain of each device; M8 is the diode


def check(record):
    checks.check_fields(CELL, record, FIELDS)
    unit_w = checks.on_grid(CELL, "unit_w", checks.length(CELL, "unit_w", record["unit_w"], checks.MIN_W_UM))
    l = checks.on_grid(CELL, "l", checks.length(CELL, "l", record["l"], checks.MIN_L_UM))
    units = record["units"]
    if not isinstance(units, dict):
        raise checks.RecordError(f"{CELL}: units must give a count for each of {', '.join(DEVICES)}")
    checks.check_fields(f"{CELL} units", units, tuple(DEVICES))
    counts = {name: checks.count(CELL, f"units.{name}", units[name]) for name in DEVICES}
    odd = [name for name, number in counts.items() if number % 2]
    if len(odd) > 1:
        raise checks.RecordError(
            f"{CELL}: {' and '.join(odd)} both have an odd unit count, so the row can't be symmetric about its centre")
    if farthest_from_tap(unit_w, below=3, above=1) > TAP_REACH_UM:
        raise checks.RecordError(f"{CELL}: units of {unit_w:g} um leave the middle of the diffusion more than 15 um from a tap")
    return unit_w, l, counts


def devices(record):
    unit_w, l, counts = check(record)
    mirror = [Device(name, DEVICES[name], "g", "s", "b", unit_w * counts[name], l, counts[name]) for name in DEVICES]
    return mirror + [Device("MD1", "b", "b", "b", "b", unit_w, l, 1), Device("MD2", "b", "b", "b", "b", unit_w, l, 1)]


def interleave(counts):
    """Spread the units of each device evenly over one half of the row, then mirror it.

    A device with an odd count keeps its last unit for the centre, so every device's centroid
    falls on the centre of the row.
    """
    halves = {name: number // 2 for name, number in counts.items()}
    total = sum(halves.values())
    placed = {name: 0 for name in counts}
    half = []
    for position in range(1, total + 1):
        name = max(counts, key=lambda key: (halves[key] * position / total - placed[key], -list(counts).index(key)))
        placed[name] += 1
        half.append(name)
    centre = [name for name, number in counts.items() if number % 2]
    return half + centre + half[::-1]


def slots(record):
    _, _, counts = check(record)
    row = [(name, "g", "s", DEVICES[name]) for name in interleave(counts)]
    return [("MD1", "b", "b", "b")] + row + [("MD2", "b", "b", "b")]


def draw(script, record):
    """Paint the mirror into a Magic script; returns the cell's bounding box in um.

    d7, the op-amp's output, takes the track nearest the row so that its strips cross no other
    net's track.
    """
    unit_w, l, _ = check(record)
    fingers = mirror_about_centre(slots(record))
    return draw_row(script, fingers, unit_w, l, below=["d7", "s", "d5"], above=["g"], body="b", pin_order=PINS)


def current_mirror(record, out_dir="build", kit=None):
    check(record)
    return build(CELL, PINS, devices(record), lambda script: draw(script, record), out_dir, kit)
