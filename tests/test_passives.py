import math
import os
import re
import shutil
import subprocess
from dataclasses import replace
from types import SimpleNamespace

import pytest

from lualoopcells.sizing import passives
from lualoopcells.sizing.passives import (LOAD_MIN, TS, VREF, SizingError, check_load, first_load,
                                          integrator_values, length_for, mim_capacitance, resistance,
                                          units_for)


@pytest.fixture(scope="module")
def values(loop):
    return integrator_values(loop)


# INTEGRATORS
def test_clock_period():
    assert TS == pytest.approx(3.125e-6, rel=1e-12)


def test_first_time_constant(loop, values):
    assert values.r[0] == 2e6
    assert values.r[0] * values.c[0] == pytest.approx(TS / abs(loop.b1 * loop.c[0]), rel=1e-12)
    assert values.c[0] == pytest.approx(3.234e-12, rel=1e-3)
    assert length_for(values.r[0]) == 634.0


def test_shaped_time_constants(loop, values):
    assert values.r[1:] == (2e6, 2e6)
    for index in (1, 2):
        assert values.r[index] * values.c[index] == pytest.approx(TS / abs(loop.c[index]), rel=1e-12)


# SUMMER
def test_summer_weights_and_sides(loop, values):
    weights = dict(zip(("Rff1", "Rff2", "Rff3", "Rffu"), (*loop.d, loop.b4)))
    assert values.summer_resistor("Rff1").ohms == pytest.approx(1e6, rel=1e-12)
    for name, weight in weights.items():
        resistor = values.summer_resistor(name)
        assert values.rs / resistor.ohms == pytest.approx(abs(weight), rel=1e-12)
        assert resistor.side == ("+" if weight > 0 else "-")
    assert [values.summer_resistor(name).side for name in weights] == ["-", "+", "-", "+"]


def test_summer_sides_see_equal_conductance(values):
    conductance = {"+": 0.0, "-": 0.0}
    for resistor in values.summer:
        conductance[resistor.side] += 1 / resistor.ohms
    assert conductance["+"] == pytest.approx(conductance["-"], rel=1e-12)


# FIRST INTEGRATOR LOAD
def test_load_rule_passes_at_the_limit():
    assert check_load(300e3) == 300e3


@pytest.mark.parametrize("ohms", [300e3 * (1 - 1e-9), 150e3, 0.0, float("nan")])
def test_load_rule_fails_below_the_limit(ohms):
    with pytest.raises(SizingError, match="load"):
        check_load(ohms)


def test_first_load(values):
    ohms, farads = first_load(values)
    assert ohms == pytest.approx(2e6 * 1e6 / 3e6, rel=1e-12)
    assert farads == 1e-12
    assert check_load(ohms) >= LOAD_MIN


def test_small_next_resistor_breaks_the_load(loop):
    # 400 kohm parallel 1 Mohm is 286 kohm
    values = integrator_values(loop, r=(2e6, 400e3, 2e6))
    with pytest.raises(SizingError):
        check_load(first_load(values)[0])


# SCR DAC
def test_dac_charge_and_peak(loop, values):
    assert values.dac_c == pytest.approx(TS / values.r[0], rel=1e-12)
    assert values.dac_c * VREF == pytest.approx(VREF * TS / values.r[0], rel=1e-12)
    assert values.dac_r * values.dac_c == pytest.approx(loop.tau * TS, rel=1e-12)
    assert values.dac_peak == pytest.approx(10 * VREF / values.r[0], rel=1e-12)
    assert values.dac_peak == pytest.approx(2e-6, rel=1e-12)
    assert values.dac_c == pytest.approx(1.5625e-12, rel=1e-12)
    assert values.dac_r == pytest.approx(200e3, rel=1e-12)
    assert length_for(values.dac_r) == 63.4


# BAD INPUTS
@pytest.mark.parametrize("r, message", [
    ((0.0, 2e6, 2e6), "R1 must be above 0"),
    ((1e6, -2e6, 2e6), "R2 must be above 0"),
    ((1e6, 2e6, float("nan")), "R3 must be a finite number"),
    ((1e6, 2e6), "three integrator resistors"),
])
def test_bad_resistor_fails(loop, r, message):
    with pytest.raises(SizingError, match=message):
        integrator_values(loop, r=r)


def test_bad_feedforward_resistor_fails(loop):
    with pytest.raises(SizingError, match="Rff1 must be above 0"):
        integrator_values(loop, rff1=-1e6)


@pytest.mark.parametrize("change, message", [
    ({"c": (-0.48, -0.47)}, "c1 to c3, found 2"),
    ({"b4": None}, "b4 is missing"),
    ({"d": (-1.45, float("nan"), -1.05)}, "d2 must be a finite number"),
    ({"c": (-0.48, 0.0, -0.19)}, "c2 is zero"),
    ({"tau": 0.0}, "tau must be above 0"),
])
def test_bad_coefficient_fails(loop, change, message):
    with pytest.raises(SizingError, match=message):
        integrator_values(replace(loop, **change))


def test_loop_without_feedforward_fails(loop):
    partial = SimpleNamespace(a1=loop.a1, b1=loop.b1, c=loop.c, b4=loop.b4, tau=loop.tau)
    with pytest.raises(SizingError, match="no d1 to d3"):
        integrator_values(partial)


@pytest.mark.parametrize("ohms", [0.0, -1e6, float("nan"), 100.0])
def test_length_for_refuses_bad_resistance(ohms):
    with pytest.raises(SizingError):
        length_for(ohms)


@pytest.mark.parametrize("farads", [0.0, -1e-12, float("nan")])
def test_units_for_refuses_bad_capacitance(farads):
    with pytest.raises(SizingError):
        units_for(farads, 10.0, 10.0)


# KIT EXPRESSIONS
def test_one_megohm_is_about_317_um():
    length = length_for(1e6)
    assert length == pytest.approx(317.0, abs=0.5)
    assert round(length / 0.005) * 0.005 == pytest.approx(length, abs=1e-9)
    # half a grid step of body is 8 ohm
    assert resistance(length) == pytest.approx(1e6, abs=8.0)


def test_unit_count(values):
    unit = mim_capacitance(10.0, 10.0)
    assert unit == pytest.approx(2e-15 * 10.15 * 10.15, rel=1e-12)
    count = units_for(values.c[0], 10.0, 10.0)
    assert isinstance(count, int)
    assert abs(count * unit - values.c[0]) <= unit / 2


def test_table_names_no_path(capsys):
    passives.main()
    text = capsys.readouterr().out
    lines = text.strip().splitlines()
    assert lines[0] == "| Component | Value | Kit realisation |"
    assert len(lines) == 17
    assert not re.search(r"(^|[\s(])/[A-Za-z]", text)


# NGSPICE
DECK = """Lone res_xhigh_po_0p69 and one cap_mim_m3_1 unit
.lib $PDK_ROOT/$PDK/libs.tech/combined/sky130.lib.spice tt
.temp 27

* RESISTOR
ires 0 top 100n
xres top 0 0 sky130_fd_pr__res_xhigh_po_0p69 l={length}

* CAPACITOR
vcap plate 0 dc 0 ac 1
xcap plate 0 sky130_fd_pr__cap_mim_m3_1 w={width} l={width}

.control
set num_threads=1
op
let resistance = v(top) / 100n
echo "resistance = $&resistance"
ac lin 1 1meg 1meg
let capacitance = mag(i(vcap)) / (2 * pi * 1meg)
echo "capacitance = $&capacitance"
.endc

.end
"""


def figure(text, name):
    found = re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"expected one '{name} = ' line from ngspice, found {len(found)}")
    return float(found[0])


@pytest.fixture(scope="module")
def spice(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    deck = tmp_path_factory.mktemp("passives") / "passives.spice"
    deck.write_text(DECK.format(length=length_for(1e6), width=10))
    environment = dict(os.environ, PDK=os.environ.get("PDK", "sky130A"))
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=120,
                          env=environment, stdin=subprocess.DEVNULL, cwd=deck.parent)
    assert done.returncode == 0, done.stderr[-2000:]
    return done.stdout


def test_resistor_against_ngspice(spice):
    simulated = figure(spice, "resistance")
    assert math.isfinite(simulated)
    assert simulated == pytest.approx(resistance(length_for(1e6)), rel=0.01)


def test_capacitor_against_ngspice(spice):
    assert figure(spice, "capacitance") == pytest.approx(mim_capacitance(10.0, 10.0), rel=0.01)


def test_figure_parser_refuses_missing_line():
    with pytest.raises(ValueError):
        figure("capacitance = 2.06e-13\n", "resistance")
