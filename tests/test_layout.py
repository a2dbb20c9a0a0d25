import re
from collections import defaultdict

import pytest

from lualoopcells.kit import find_kit
from lualoopcells.primitives import current_mirror as mirror_module
from lualoopcells.primitives import input_pair as pair_module
from lualoopcells.couplings import build_and_extract, couplings
from lualoopcells.primitives.magic import MagicScript
from lualoopcells.sizing.first_cells import CURRENT_MIRROR, INPUT_PAIR

GRID = 0.005
CHANNEL_DROP = 0.155    # the generator draws the channel this far below the device's centre
DIFFUSION_OUT = 0.29    # and each S/D diffusion this far past the gate edge

RECORDS = {
    "input_pair": (pair_module, INPUT_PAIR),
    "input_pair-short": (pair_module, dict(INPUT_PAIR, w=0.84, l=0.15, fingers=2)),
    "current_mirror": (mirror_module, CURRENT_MIRROR),
    "current_mirror-even": (mirror_module, dict(CURRENT_MIRROR, units={"M8": 2, "M5": 6, "M7": 14})),
    "current_mirror-short": (mirror_module, dict(CURRENT_MIRROR, unit_w=0.42, l=0.15)),
}


# GENERATED TCL
def parse_script(lines):
    """Painted boxes as (layer, x0, y0, x1, y1) and placed devices as (x, y, w, l), in um."""
    box = re.compile(r"box (-?[\d.]+)um (-?[\d.]+)um (-?[\d.]+)um (-?[\d.]+)um$")
    boxes, devices, last_box, params = [], [], None, None
    for line in lines:
        if match := box.match(line):
            last_box = tuple(float(value) for value in match.groups())
        elif line.startswith("paint "):
            boxes.append((line.split()[1], *last_box))
        elif line.startswith("magic::gencell"):
            words = line.split()[3:]
            params = dict(zip(words[::2], words[1::2]))
        elif line.startswith("place_centred"):
            x, y = (float(value) for value in line.split()[1:])
            devices.append((x, y, float(params["w"]), float(params["l"])))
    if not boxes or not devices:
        raise ValueError("the script paints nothing or places no device")
    return boxes, devices


def drawn(case):
    module, record = RECORDS[case]
    script = MagicScript(module.CELL)
    bounds = module.draw(script, record)
    return (*parse_script(script.lines), bounds)


def test_parser_refuses_an_empty_script():
    with pytest.raises(ValueError):
        parse_script(["box values 0 0 0 0"])


@pytest.mark.parametrize("case", RECORDS)
def test_no_metal1_over_a_channel(case):
    boxes, devices, _ = drawn(case)
    for x, y, w, l in devices:
        channel = (x - l / 2, y - CHANNEL_DROP - w / 2, x + l / 2, y - CHANNEL_DROP + w / 2)
        for layer, *rect in boxes:
            overlap_x = min(rect[2], channel[2]) - max(rect[0], channel[0])
            overlap_y = min(rect[3], channel[3]) - max(rect[1], channel[1])
            assert layer != "metal1" or overlap_x <= 1e-9 or overlap_y <= 1e-9, f"metal1 {rect} over the gate at x = {x}"


@pytest.mark.parametrize("case", RECORDS)
def test_row_ends_reach_equally_far(case):
    """Tracks, tap strips and end straps reach as far past the last finger as past the first."""
    boxes, devices, _ = drawn(case)
    first = min(x for x, *_ in devices)
    last = max(x for x, *_ in devices)
    l = devices[0][3]

    spanning = [rect for _, *rect in boxes if rect[0] < first and rect[2] > last]
    layers = {layer for layer, *rect in boxes if rect[0] < first and rect[2] > last}
    assert {"metal2", "psubdiff", "metal1"} <= layers
    for x0, _, x1, _ in spanning:
        assert abs((first - x0) - (x1 - last)) <= GRID + 1e-9, f"a box from {x0} to {x1} is off centre"

    edge = l / 2 + DIFFUSION_OUT
    left = sorted((round(first - x1, 3), round(first - x0, 3), y0, y1)
                  for layer, x0, y0, x1, y1 in boxes if x1 <= first - edge + 1e-9)
    right = sorted((round(x0 - last, 3), round(x1 - last, 3), y0, y1)
                   for layer, x0, y0, x1, y1 in boxes if x0 >= last + edge - 1e-9)
    assert left and len(left) == len(right)
    for mine, mirrored in zip(left, right):
        assert mine == pytest.approx(mirrored, abs=GRID + 1e-9)


@pytest.mark.parametrize("case", RECORDS)
def test_bounding_box_is_the_tap_frame(case):
    boxes, _, bounds = drawn(case)
    taps = [rect for layer, *rect in boxes if layer == "psubdiff"]
    assert bounds == pytest.approx((min(r[0] for r in taps), min(r[1] for r in taps),
                                    max(r[2] for r in taps), max(r[3] for r in taps)), abs=1e-9)
    for layer, x0, y0, x1, y1 in boxes:
        assert bounds[0] <= x0 and bounds[1] <= y0 and x1 <= bounds[2] and y1 <= bounds[3], f"{layer} outside"


# EXTRACTED CELLS
DEVICE = re.compile(r"^X\S+ (\S+) (\S+) (\S+) (\S+) sky130_fd_pr__nfet_01v8 (.*)$")
SCHEMATIC_PARAMETERS = ("ad", "as", "pd", "ps")


def parameters(text):
    found = dict(word.split("=", 1) for word in text.split() if "=" in word)
    missing = [key for key in SCHEMATIC_PARAMETERS if key not in found]
    if missing:
        raise ValueError(f"no {', '.join(missing)} in: {text}")
    return {key: float(found[key]) for key in SCHEMATIC_PARAMETERS}


def junctions(netlist):
    """Junction area and perimeter on each net, summed over every drain and source on it."""
    totals = defaultdict(lambda: [0.0, 0.0])
    for line in netlist.splitlines():
        if line.startswith("X"):
            match = DEVICE.match(line)
            if not match:
                raise ValueError(f"unparsed device line: {line}")
            drain, _, source, _, words = match.groups()
            values = parameters(words)
            for net, side in ((drain, "d"), (source, "s")):
                totals[net][0] += values[f"a{side}"]
                totals[net][1] += values[f"p{side}"]
    if not totals:
        raise ValueError("the netlist has no nfet_01v8")
    return {net: tuple(value) for net, value in totals.items()}


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    """Schematic and extracted netlist of each project cell, built and extracted by Magic here."""
    kit = find_kit()
    return {cell: build_and_extract(cell, tmp_path_factory.mktemp(cell), kit)
            for cell in ("input_pair", "current_mirror")}


@pytest.mark.parametrize("cell", ["input_pair", "current_mirror"])
def test_schematic_junctions_equal_the_extracted_ones(extracted, cell):
    schematic, layout = extracted[cell]
    wanted, drawn_junctions = junctions(schematic), junctions(layout)
    assert set(wanted) == set(drawn_junctions)

    # Magic counts a diffusion twice where a device's drain and source share a net. Only the
    # dummies do, all on b, and their junctions carry no voltage.
    del wanted["b"], drawn_junctions["b"]
    for net, (area, perimeter) in wanted.items():
        assert area > 0 and perimeter > 0
        assert (area, perimeter) == pytest.approx(drawn_junctions[net], rel=1e-3), net


def test_junction_parser_refuses_garbled_lines():
    with pytest.raises(ValueError):
        junctions("XM1 d1 g1 s b sky130_fd_pr__nfet_01v8 W=40 L=2 nf=4 ad=11.6 as=11.6 pd=82.32 m=1")
    with pytest.raises(ValueError):
        junctions("* no devices\n")


def test_mirror_output_is_not_coupled_to_the_tail(extracted):
    # with d7 on the track nearest the row, C(d5, d7) is under 1 fF; d7 strips over the d5 track gave 11.1 fF
    coupling = couplings(extracted["current_mirror"][1])
    assert frozenset(("d5", "d7")) in coupling
    assert coupling[frozenset(("d5", "d7"))] <= 2e-15
