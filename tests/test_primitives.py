import copy
import re

import pytest

from lualoopcells.primitives import current_mirror as mirror_module
from lualoopcells.primitives import input_pair as pair_module
from lualoopcells.primitives.current_mirror import current_mirror
from lualoopcells.primitives.input_pair import input_pair
from lualoopcells.primitives.record import RecordError
from lualoopcells.primitives.cells import render_schematic
from lualoopcells.sizing.first_cells import CURRENT_MIRROR, INPUT_PAIR

MODULES = {"input_pair": (pair_module, INPUT_PAIR), "current_mirror": (mirror_module, CURRENT_MIRROR)}
DEVICE_LINE = re.compile(
    r"^X(?P<name>\w+) (?P<drain>\w+) (?P<gate>\w+) (?P<source>\w+) (?P<body>\w+) sky130_fd_pr__nfet_01v8 "
    r"W=(?P<w>[\d.e+-]+) L=(?P<l>[\d.e+-]+) nf=(?P<nf>\d+) "
    r"ad=(?P<ad>[\d.e+-]+) as=(?P<as>[\d.e+-]+) pd=(?P<pd>[\d.e+-]+) ps=(?P<ps>[\d.e+-]+) m=1$"
)


def parse_devices(netlist):
    devices = []
    for line in netlist.splitlines():
        if line.startswith("X"):
            match = DEVICE_LINE.match(line)
            assert match, f"unparsed device line: {line}"
            found = match.groupdict()
            devices.append((found["name"], found["drain"], found["gate"], found["source"], found["body"],
                            float(found["w"]), float(found["l"]), int(found["nf"]),
                            float(found["ad"]), float(found["as"]), float(found["pd"]), float(found["ps"])))
    return devices


def as_tuples(devices):
    """Devices as the netlist prints them, to six significant figures."""
    def printed(value):
        return float(f"{value:g}")

    return [(d.name, d.drain, d.gate, d.source, d.body, d.w, d.l, d.nf, printed(d.junction_area),
             printed(d.junction_area), printed(d.junction_perimeter), printed(d.junction_perimeter))
            for d in devices]


# SCHEMATIC AGAINST THE RECORD
@pytest.mark.parametrize("cell", MODULES)
def test_schematic_devices_equal_record(cell):
    module, record = MODULES[cell]
    devices = module.devices(record)
    netlist = render_schematic(cell, module.PINS, devices)
    assert parse_devices(netlist) == as_tuples(devices)
    assert f".subckt {cell} {' '.join(module.PINS)}" in netlist


def test_pair_record_sets_sizes():
    devices = {d.name: d for d in pair_module.devices(INPUT_PAIR)}
    assert (devices["M1"].w, devices["M1"].l, devices["M1"].nf) == (40.0, 2.0, 4)
    assert (devices["M2"].drain, devices["M2"].gate) == ("d2", "g2")
    # four fingers of 10 um, each S/D 0.29 um long: 40 * 0.29 and 2 * (40 + 4 * 0.29)
    assert devices["M1"].junction_area == pytest.approx(11.6)
    assert devices["M1"].junction_perimeter == pytest.approx(82.32)


def test_mirror_record_sets_sizing_ratios():
    # tail 2.5 ibias and sink 6 ibias, from the op-amp sizing
    devices = {d.name: d for d in mirror_module.devices(CURRENT_MIRROR)}
    assert devices["M5"].w / devices["M8"].w == pytest.approx(2.5)
    assert devices["M7"].w / devices["M8"].w == pytest.approx(6.0)
    assert len({d.w / d.nf for d in devices.values()}) == 1
    assert devices["M8"].drain == devices["M8"].gate == "g"


def test_parser_refuses_garbled_line():
    with pytest.raises(AssertionError):
        parse_devices("XM1 d1 g1 s b sky130_fd_pr__nfet_01v8 W=forty L=2 nf=4 m=1")


# ROW PATTERNS
def centroid(slots, name):
    places = [index for index, slot in enumerate(slots) if slot[0] == name]
    return sum(places) / len(places)


@pytest.mark.parametrize("fingers", [2, 4, 6])
def test_pair_row_is_common_centroid(fingers):
    record = dict(INPUT_PAIR, fingers=fingers, w=10.0 * fingers)
    slots = pair_module.slots(record)
    assert slots[0][0] == "MD1" and slots[-1][0] == "MD2"
    assert centroid(slots, "M1") == centroid(slots, "M2") == (len(slots) - 1) / 2
    names = "".join("A" if slot[0] == "M1" else "B" for slot in slots[1:-1])
    assert names == "ABBA" * (fingers // 2)


@pytest.mark.parametrize("units", [
    {"M8": 3, "M5": 12, "M7": 28},
    {"M8": 28, "M5": 12, "M7": 3},
    {"M8": 2, "M5": 6, "M7": 14},
    {"M8": 14, "M5": 6, "M7": 1},
])
def test_mirror_row_centroids_meet_at_centre(units):
    record = dict(CURRENT_MIRROR, units=units)
    slots = mirror_module.slots(record)
    middle = (len(slots) - 1) / 2
    for name, number in units.items():
        assert sum(slot[0] == name for slot in slots) == number
        assert centroid(slots, name) == pytest.approx(middle)


def test_mirror_units_are_spread():
    slots = mirror_module.slots(CURRENT_MIRROR)
    row = [slot[0] for slot in slots[1:-1]]
    runs = max(len(run.group()) for run in re.finditer(r"(M7)+", "".join(row)))
    assert runs <= 2 * 3


# BAD RECORDS
def without(record, field):
    changed = copy.deepcopy(record)
    del changed[field]
    return changed


BAD_PAIRS = {
    "finger_narrow": (dict(INPUT_PAIR, w=4 * 0.415), "below the kit's minimum of 0.42"),
    "w_narrow": (dict(INPUT_PAIR, w=0.41, fingers=2), "below the kit's minimum of 0.42"),
    "l_short": (dict(INPUT_PAIR, l=0.145), "l = 0.145 um is below the kit's minimum of 0.15"),
    "fingers_odd": (dict(INPUT_PAIR, fingers=3, w=30.0), "breaks the ABBA pattern"),
    "fingers_one": (dict(INPUT_PAIR, fingers=1, w=10.0), "fingers = 1 is below 2"),
    "missing_w": (without(INPUT_PAIR, "w"), "missing w"),
    "missing_fingers": (without(INPUT_PAIR, "fingers"), "missing fingers"),
    "unknown_field": (dict(INPUT_PAIR, nf=4), "unknown fields nf"),
    "garbled_w": (dict(INPUT_PAIR, w="forty"), "w must be a number"),
    "garbled_fingers": (dict(INPUT_PAIR, fingers=4.0), "fingers must be a whole number"),
    "not_a_table": ([40, 2, 4], "must be a table"),
    "finger_far_from_tap": (dict(INPUT_PAIR, w=2 * 22.7, fingers=2), "more than 15 um from a tap"),
}

BAD_MIRRORS = {
    "unit_narrow": (dict(CURRENT_MIRROR, unit_w=0.415), "unit_w = 0.415 um is below the kit's minimum of 0.42"),
    "l_short": (dict(CURRENT_MIRROR, l=0.145), "l = 0.145 um is below the kit's minimum of 0.15"),
    "two_odd": (dict(CURRENT_MIRROR, units={"M8": 3, "M5": 11, "M7": 28}), "M8 and M5 both have an odd unit count"),
    "zero_units": (dict(CURRENT_MIRROR, units={"M8": 0, "M5": 12, "M7": 28}), "units.M8 = 0 is below 1"),
    "missing_units": (without(CURRENT_MIRROR, "units"), "missing units"),
    "missing_device": (dict(CURRENT_MIRROR, units={"M8": 3, "M5": 12}), "missing M7"),
    "garbled_l": (dict(CURRENT_MIRROR, l=None), "l must be a number"),
    "off_grid": (dict(CURRENT_MIRROR, unit_w=0.5012), "not a multiple of 0.005"),
    "unit_far_from_tap": (dict(CURRENT_MIRROR, unit_w=23.7), "more than 15 um from a tap"),
}


BAD_RECORDS = {**{f"input_pair-{case}": (input_pair, *value) for case, value in BAD_PAIRS.items()},
               **{f"current_mirror-{case}": (current_mirror, *value) for case, value in BAD_MIRRORS.items()}}


@pytest.mark.parametrize("case", BAD_RECORDS)
def test_bad_record(case, tmp_path):
    primitive, record, message = BAD_RECORDS[case]
    with pytest.raises(RecordError, match=re.escape(message)):
        primitive(record, tmp_path)
    assert list(tmp_path.iterdir()) == []


def test_records_at_the_limits_pass():
    pair = dict(INPUT_PAIR, w=4 * 0.42, l=0.15)
    assert pair_module.check(pair) == (0.42, 0.15, 4)
    mirror = dict(CURRENT_MIRROR, unit_w=0.42, l=0.15)
    assert mirror_module.check(mirror)[:2] == (0.42, 0.15)
    assert pair_module.check(dict(INPUT_PAIR, w=2 * 22.6, fingers=2))[0] == pytest.approx(22.6)
    assert mirror_module.check(dict(CURRENT_MIRROR, unit_w=23.6))[0] == pytest.approx(23.6)


# LAYOUT
def test_build_writes_both_views(tmp_path):
    views = input_pair(INPUT_PAIR, tmp_path)
    assert views.gds.stat().st_size > 1000
    assert parse_devices(views.spice.read_text()) == as_tuples(pair_module.devices(INPUT_PAIR))
