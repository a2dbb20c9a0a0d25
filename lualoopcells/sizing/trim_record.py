from ..model import calibration
from ..primitives import record as checks
from ..primitives.cells import SharedSource
from . import passives
from .switches import TRIM_SWITCH

CELL = "trim_bank"
RECORD = calibration.RECORD
SWITCH_FIELDS = ("w", "l", "fingers")
MODEL = "sky130_fd_pr__nfet_01v8"
XHIGH_PO_MIN_LENGTH = 0.5       # um, lmin of the kit's res_xhigh_po_0p69 generator


# RECORDS
def load_record(path=RECORD):
    try:
        return calibration.read_trim_record(path)
    except calibration.CalibrationError as error:
        raise checks.RecordError(f"{CELL}: {error}") from None


def check(record):
    """(step, taps, nominal) of the trim record, read as the model reads it."""
    try:
        trim = calibration.trim_from(record)
    except calibration.CalibrationError as error:
        raise checks.RecordError(f"{CELL}: {error}") from None
    return trim.step, trim.taps, trim.nominal


def check_switch(record=TRIM_SWITCH):
    name = f"{CELL} switch"
    checks.check_fields(name, record, SWITCH_FIELDS)
    fingers = checks.count(name, "fingers", record["fingers"], least=2)
    if fingers % 2:
        raise checks.RecordError(f"{name}: fingers = {fingers} is odd, so sum cannot take only inner diffusions")
    w = checks.on_grid(name, "w", checks.length(name, "w", record["w"], checks.MIN_W_UM * fingers))
    checks.on_grid(name, "w per finger", w / fingers)
    l = checks.on_grid(name, "l", checks.length(name, "l", record["l"], checks.MIN_L_UM))
    return w, l, fingers


def check_records(record=None, switch=TRIM_SWITCH):
    """Both records, the trim read from its file unless given; a bad one raises RecordError."""
    check_switch(switch)
    lengths(load_record() if record is None else record)


# STRING
def targets(record, r1=passives.R1):
    """Resistance from vin to each tap, ohm."""
    step, taps, nominal = check(record)
    return [r1 * step ** (tap - nominal) for tap in range(taps)]


def lengths(record, r1=passives.R1):
    """Body length of each segment, um. Each segment takes what its tap still lacks after the
    rounding of the ones before, so the grid error never adds up along the string."""
    found, reached = [], 0.0
    for tap, target in enumerate(targets(record, r1)):
        try:
            length = passives.length_for(target - reached)
        except passives.SizingError as error:
            raise checks.RecordError(f"{CELL}: segment {tap} cannot be drawn: {error}") from None
        if length < XHIGH_PO_MIN_LENGTH:
            raise checks.RecordError(f"{CELL}: segment {tap} would be {length} um long, under the kit's "
                                     f"{XHIGH_PO_MIN_LENGTH} um")
        found.append(length)
        reached += passives.resistance(length)
    return found


def tap_resistances(segment_lengths):
    """Resistance from vin to each tap by the kit's expression, ohm."""
    found, reached = [], 0.0
    for length in segment_lengths:
        reached += passives.resistance(length)
        found.append(reached)
    return found


def lines(record):
    return [f"trim{tap}" for tap in range(check(record)[1])]


def pins(record):
    return ["vin", "sum", *lines(record), "vss"]


# SWITCHES
def switches(record, switch=TRIM_SWITCH):
    w, l, fingers = check_switch(switch)
    return [SharedSource(f"M{tap}", f"tap{tap}", line, "sum", "vss", w, l, fingers)
            for tap, line in enumerate(lines(record))]


def values(record=None, r1=passives.R1):
    """What the integrator and the benches need of the bank."""
    record = load_record() if record is None else record
    segment_lengths = lengths(record, r1)
    return {"record": record, "lines": lines(record), "nominal": check(record)[2], "lengths": segment_lengths,
            "ohms": tap_resistances(segment_lengths)}


def parts(record=None, switch=TRIM_SWITCH, r1=passives.R1):
    """What the bank's netlist template takes: pins, string segments and switches."""
    record = load_record() if record is None else record
    nodes = ["vin", *(f"tap{tap}" for tap in range(len(lines(record))))]
    segments = [{"plus": plus, "minus": minus, "length": length}
                for plus, minus, length in zip(nodes, nodes[1:], lengths(record, r1))]
    return {"pins": pins(record), "nominal": check(record)[2], "segments": segments,
            "switches": switches(record, switch), "model": MODEL}
