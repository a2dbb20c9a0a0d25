import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from lualoopcells.primitives import current_mirror as mirror_module
from lualoopcells.sizing.first_cells import CURRENT_MIRROR

STUDY = Path(__file__).resolve().parents[1] / "doc" / "studies" / "pair_gm_bias.spice"
REVIEW = Path(__file__).resolve().parents[1] / "doc" / "design_review.rst"
UGF_MIN_HZ = 3.2e6            # unity_gain_frequency row
OUTPUT_SWING_V = 0.45         # integrator output about vcm
IBIAS_A = 1.5e-6
IBIAS_LOW = 0.8               # ibias tolerance taken for the case: 20% low
COLUMNS = ("index", "sweep", "current", "gm", "gm_over_id", "vds", "ugf", "sink")


def parse_table(text):
    rows = []
    for line in text.splitlines():
        words = line.split()
        if len(words) == len(COLUMNS) and words[0].isdigit():
            rows.append(dict(zip(COLUMNS, map(float, words))))
    if len(rows) != 3:
        raise ValueError(f"expected 3 rows of the study's table, found {len(rows)}")
    return rows


@pytest.fixture(scope="module")
def study():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    environment = dict(os.environ, PDK=os.environ.get("PDK", "sky130A"))
    done = subprocess.run(["ngspice", "-b", str(STUDY)], capture_output=True, text=True, timeout=300,
                          env=environment, stdin=subprocess.DEVNULL)
    assert done.returncode == 0, done.stderr[-2000:]
    return parse_table(done.stdout)


def test_study_sweeps_the_bias(study):
    assert [row["current"] for row in study] == pytest.approx([2.4e-6, 3.0e-6, 3.6e-6], rel=1e-3)
    # gm/Id near the plan's 18/V at 125 C, so the pair is in weak inversion
    assert all(17.0 < row["gm_over_id"] < 19.5 for row in study)


def review_text():
    return " ".join(REVIEW.read_text().split())


def review_pair_table():
    """Rows of the design review's pair study table, header first, as lists of cells."""
    section = REVIEW.read_text().split("Pair gm against ibias", 1)[1].split("Review of the trim", 1)[0]
    rows = []
    for block in re.split(r"^\s*\* - ", section, flags=re.M)[1:]:
        lines = block.splitlines()
        rows.append([lines[0].strip()] + [line.strip()[2:] for line in lines[1:] if line.strip().startswith("- ")])
    return rows


def test_review_table_is_the_study(study):
    header, *rows = review_pair_table()
    assert header == ["ibias", "Pair current", "gm", "gm/Id", "VDS", "Projected UGF", "M7 sink"]
    assert rows == [[f"{row['current'] / 2 * 1e6:.1f} uA", f"{row['current'] * 1e6:.1f} uA", f"{row['gm'] * 1e6:.1f} uS",
                     f"{row['gm_over_id']:.1f} /V", f"{row['vds']:.3f} V", f"{row['ugf'] / 1e6:.2f} MHz",
                     f"{row['sink'] * 1e6:.1f} uA"] for row in study]


def test_review_describes_the_deck():
    deck = STUDY.read_text()
    vdd, vcm, vsg = map(float, re.search(r"^\.param vdd=(\S+) vcm=(\S+) vsg_mirror=(\S+)$", deck, re.M).groups())
    width, length, fingers = re.search(r"^xm1 drain gate tail 0 sky130_fd_pr__nfet_01v8 w=(\S+) l=(\S+) nf=(\d+)$",
                                       deck, re.M).groups()
    ugf = float(re.search(r"^let ugf = (\S+) \* gm / gm\[1\]$", deck, re.M)[1])
    sink = float(re.search(r"^let sink = (\S+) \* ", deck, re.M)[1])
    text = review_text()
    assert f"(nfet_01v8, W = {width} um, L = {length} um, four fingers)" in text and fingers == "4"
    assert (f"The gate is at vcm = {vcm:g} V, the drain at {vdd - vsg:.2f} V (VDD = {vdd:g} V less the mirror's "
            f"{vsg:g} V VSG)") in text
    assert f"The UGF column is {ugf / 1e6:g} MHz scaled by gm, and the sink column is {sink * 1e6:g} uA scaled" in text


def test_review_prose_is_the_study(study):
    low, nominal, high = study
    text = review_text()
    assert (f"gm falls to {low['gm'] / nominal['gm']:.3f} of nominal at {low['current'] * 1e6:g} uA, so the UGF "
            f"projects to {low['ugf'] / 1e6:.2f} MHz") in text
    assert f"It falls only {round((1 - high['gm_over_id'] / low['gm_over_id']) * 100)}% over the range" in text


def test_ugf_at_low_bias(tmp_path):
    """Second review, case 3: the loop bench on the integrator's schematic at the slow corner, ibias 20% low."""
    from lualoopcells import benches, spice

    log = benches.run_alone("loop", "slow", tmp_path, ibias=IBIAS_LOW * IBIAS_A)
    assert spice.figures(log, ["ugf_hz"])["ugf_hz"] >= UGF_MIN_HZ


def test_sink_at_low_bias():
    from lualoopcells.model.design import design
    from lualoopcells.sizing.passives import first_load, integrator_values

    values = integrator_values(design())
    need = 2 * values.dac_peak + OUTPUT_SWING_V / first_load(values)[0]
    devices = {device.name: device for device in mirror_module.devices(CURRENT_MIRROR)}
    sink = IBIAS_LOW * IBIAS_A * devices["M7"].w / devices["M8"].w
    assert sink >= need


def test_table_parser_refuses_short_output():
    with pytest.raises(ValueError):
        parse_table("0\t2.4e-06\t2.4e-06\t4.38e-05\n")


def test_table_parser_refuses_garbled_number():
    line = "0 2.4e-06 2.4e-06 4.38e-05 18.2 0.268 3.07e+06 1.12e-05"
    garbled = "\n".join([line, line.replace("4.38e-05", "4.38e-0x"), line])
    with pytest.raises(ValueError):
        parse_table(garbled)


# MODEL CASES
def calibrated_gain(loop, trim, g):
    """k_r that a chip at g is left with after its power-on calibration, and the k_r it measured."""
    from lualoopcells.model.calibration import calibrate, chip

    result = calibrate(chip(loop, g, trim), trim)
    return g / trim.factor(result.code), result.gain


def test_full_scale_follows_dac_charge(loop, trim):
    """Second review, case 1: at g = 1.66, 1/(R C) at 1.66 of nominal, the input path and the
    integrators speed up, while the SCR DAC's charge Cd*Vref does not follow R, so a -3 dBFS input
    must still leave x3 inside +/-UFS/2. The R1 trim, set by its calibration, runs the chip."""
    from lualoopcells.model.calibration import drifted, interval_kelvin
    from lualoopcells.model.design import FULL_SCALE, MAX_INPUT_DBFS, amplitude
    from lualoopcells.model.simulate import convert, held_sine

    gain, _ = calibrated_gain(loop, trim, 1.66)
    spread = loop.with_gain(drifted(gain, interval_kelvin()), dac_follows=False)
    inputs = held_sine(amplitude(MAX_INPUT_DBFS), 2000, 0.37)
    assert np.abs(convert(spread, inputs, 61).states[:, :, 2]).max() <= FULL_SCALE / 2


def test_review_quotes_the_calibrated_gain_at_the_low_end(loop, trim):
    gain, _ = calibrated_gain(loop, trim, 0.66)
    assert f"the chip at g = 0.66 runs at k_r = {gain:.3f}" in review_text()


def test_untrimmed_loop_runs_away_with_the_dac_charge_fixed(loop):
    """The same case at the nominal code: why the trim exists."""
    from lualoopcells.model.design import FULL_SCALE, MAX_INPUT_DBFS, amplitude
    from lualoopcells.model.simulate import convert, held_sine

    spread = loop.with_gain(1.66, dac_follows=False)
    inputs = held_sine(amplitude(MAX_INPUT_DBFS), 2000, 0.37)
    assert np.abs(convert(spread, inputs, 61).states[:, :, 2]).max() > 100 * FULL_SCALE / 2


def test_extended_range_uses_measured_gain(loop, trim):
    """Second review, case 2: with every integrator at g = 0.66 of nominal gain, a stable corner of the
    span, the 10-bit extended-range SQNR with the filter the chip would use stays within one bit
    (6 dB) of the nominal figure. The chip runs at its calibrated code, and its filter takes the
    measured k_r as its gain and k_r squared as the residue weight."""
    from lualoopcells.model.check import sqnr_at
    from lualoopcells.model.design import amplitude
    from lualoopcells.model.filters import estimate
    from lualoopcells.model.measures import sqnr_db
    from lualoopcells.model.simulate import convert, held_sine

    nominal = sqnr_at(loop, 25, 10, conversions=2000)
    inputs = held_sine(amplitude(-6.0), 2000, 0.25)
    gain, measured = calibrated_gain(loop, trim, 0.66)
    slow = convert(loop.with_gain(gain, dac_follows=False), inputs, 25)
    on_chip = sqnr_db(estimate(loop, slow, 10, gain=measured, residue_weight=measured**2), inputs, amplitude(-6.0))
    assert on_chip >= nominal - 6.0


def test_untrimmed_filter_loses_the_extended_range(loop):
    """Every integrator at g = 0.66 with the nominal filter: why the filter needs the chip's gain."""
    from lualoopcells.model.check import sqnr_at
    from lualoopcells.model.design import amplitude
    from lualoopcells.model.filters import estimate
    from lualoopcells.model.measures import sqnr_db
    from lualoopcells.model.simulate import convert, held_sine

    nominal = sqnr_at(loop, 25, 10, conversions=2000)
    inputs = held_sine(amplitude(-6.0), 2000, 0.25)
    slow = convert(loop.with_gain(0.66), inputs, 25)
    assert sqnr_db(estimate(loop, slow, 10), inputs, amplitude(-6.0)) < nominal - 40.0
