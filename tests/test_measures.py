import math
import shutil
from functools import partial
from pathlib import Path

import jinja2
import numpy as np
import pytest

from lualoopcells import benches, netlist, spice
from lualoopcells.kit import kit_root
from lualoopcells.netlist import TEMPLATES
from lualoopcells.sizing import passives
from lualoopcells.sizing.opamp import hand

CASES = Path(__file__).parent / "cases" / "benches"
CONFIG = Path(__file__).resolve().parents[1] / "signoff" / "integrator.toml"

# A 181/pi scale moves every margin below by 0.5 deg or more.
POINTS = 200                            # per decade, against the loop bench's 40 in crossing.sp.j2
UGF_REL = {40: 2e-3, 200: 2e-4}
PHASE_DEG = {40: 0.05, 200: 0.01}


def render_case(name, templates=TEMPLATES, **values):
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader([templates, CASES]), undefined=jinja2.StrictUndefined)
    return environment.get_template(name).render(**values)


def run_case(folder, name, templates=TEMPLATES, **values):
    return spice.run(render_case(name, templates, **values), folder)


def patched(folder, old, new):
    """A copy of the templates with one change in the measures."""
    shutil.copytree(TEMPLATES, folder)
    path = folder / "benches" / "measures.j2"
    text = path.read_text()
    assert text.count(old) == 1, f"{old!r} is not in the measures exactly once"
    path.write_text(text.replace(old, new))
    return folder


# MADE-UP RESPONSES
def bisect(response, low, high):
    falling = abs(response(low)) > 1
    for _ in range(200):
        middle = math.sqrt(low * high)
        if (abs(response(middle)) > 1) == falling:
            low = middle
        else:
            high = middle
    return low


def crossings(response, low, high):
    """Every unit-gain crossing of a made-up response as (frequency, falling)."""
    grid = np.geomspace(low, high, 4000)
    above = [abs(response(f)) > 1 for f in grid]
    return [(bisect(response, grid[i], grid[i + 1]), above[i]) for i in range(len(grid) - 1) if above[i] != above[i + 1]]


def crossing(response, low, high):
    """The falling 0 dB crossing of a made-up response between two frequencies."""
    return bisect(response, low, high)


def margin(response, f):
    return 180 + math.degrees(np.angle(response(f)))


def rising_first(gain, f_zero, f_pole1, f_pole2):
    def response(f):
        s = 2j * math.pi * f
        return gain * (s / (2 * math.pi * f_zero)) / (1 + s / (2 * math.pi * f_zero)) \
            / (1 + s / (2 * math.pi * f_pole1)) / (1 + s / (2 * math.pi * f_pole2))
    return response


def falling_first(gain, f_pole, f_high):
    def response(f):
        s = 2j * math.pi * f
        return gain / (1 + s / (2 * math.pi * f_pole)) + gain * (s / (2 * math.pi * f_high)) / (1 + s / (2 * math.pi * f_high))
    return response


def values_for(f_zero, f_pole1, f_pole2=None):
    c = 1e-9
    return {"c": c, "r_zero": 1 / (2 * math.pi * f_zero * c), "c_pole1": 1 / (2 * math.pi * f_pole1 * 1e3),
            "c_pole2": 1 / (2 * math.pi * (f_pole2 or 1) * 1e3)}


def farads(f_pole, ohms=1e3):
    return 1 / (2 * math.pi * f_pole * ohms)


# CHECKS
# Each check runs one made-up loop through the measures in a templates folder, so a planted fault
# can be run through the same check.
def check_rising_first(folder, templates, measure_name):
    # rises through 0 dB at 10 Hz, falls through it near 1 MHz
    gain, f_zero, f_pole1, f_pole2 = 1000, 10e3, 1e3, 2e6
    log = run_case(folder, "crossing.sp.j2", templates, order="rising_first", gain=gain, measure_name=measure_name,
                   **values_for(f_zero, f_pole1, f_pole2))
    found = spice.figures(log, ["ugf_hz", "pm_deg"])
    response = rising_first(gain, f_zero, f_pole1, f_pole2)
    expected = crossing(response, 1e3, 1e9)
    assert found["ugf_hz"] == pytest.approx(expected, rel=UGF_REL[40])
    assert found["pm_deg"] == pytest.approx(margin(response, expected), abs=PHASE_DEG[40])


def check_falling_first(folder, templates):
    # falls through 0 dB near 1 kHz, rises through it again near 10 MHz
    gain, f_pole, f_high = 10, 100, 1e8
    log = run_case(folder, "crossing.sp.j2", templates, order="falling_first", gain=gain, measure_name="falling",
                   **values_for(f_high, f_pole))
    found = spice.figures(log, ["ugf_hz", "pm_deg"])
    response = falling_first(gain, f_pole, f_high)
    expected = crossing(response, 1, 1e5)
    assert found["ugf_hz"] == pytest.approx(expected, rel=UGF_REL[40])
    assert found["pm_deg"] == pytest.approx(margin(response, expected), abs=PHASE_DEG[40])


def check_last_rises(folder, templates):
    # The second measure takes the rising crossing near 10 MHz, so the gap between the two
    # measures shows a loop that crosses back up.
    gain, f_pole, f_high = 10, 100, 1e8
    log = run_case(folder, "crossing.sp.j2", templates, order="falling_first", gain=gain, measure_name="last",
                   **values_for(f_high, f_pole))
    found = spice.figures(log, ["ugf_hz"])
    response = falling_first(gain, f_pole, f_high)
    assert found["ugf_hz"] == pytest.approx(crossing(lambda f: 1 / response(f), 1e5, 1e9), rel=UGF_REL[40])


def check_pole_chain(folder, templates, measure_name, gain, poles):
    # gain / (1 + s/wp)^n crosses at wp sqrt(gain^(2/n) - 1), with n atan of that ratio of phase lag
    f_pole = 1e3
    log = run_case(folder, "pole_chain.sp.j2", templates, gain=gain, poles=poles, c_pole=farads(f_pole), points=POINTS,
                   measure_name=measure_name)
    found = spice.figures(log, ["ugf_hz", "pm_deg"])
    ratio = math.sqrt(gain ** (2 / poles) - 1)
    assert found["ugf_hz"] == pytest.approx(f_pole * ratio, rel=UGF_REL[POINTS])
    assert found["pm_deg"] == pytest.approx(180 - poles * math.degrees(math.atan(ratio)), abs=PHASE_DEG[POINTS])


def check_falls_twice(folder, templates, measure_name):
    gain_low, f_pole, gain_high, f_high = 10, 100, 10, 1e7

    def response(f):
        s = 2j * math.pi * f
        high = s / (2 * math.pi * f_high)
        return gain_low / (1 + s / (2 * math.pi * f_pole)) + gain_high * high / (1 + high) ** 2

    found_crossings = crossings(response, 1, 1e10)
    assert [falling for _, falling in found_crossings] == [True, False, True]
    expected = found_crossings[0 if measure_name == "falling" else -1][0]
    log = run_case(folder, "falls_twice.sp.j2", templates, gain_low=gain_low, c_pole=farads(f_pole), gain_high=gain_high,
                   c_high=farads(f_high), c_top=farads(f_high), points=POINTS, measure_name=measure_name)
    found = spice.figures(log, ["ugf_hz", "pm_deg"])
    assert found["ugf_hz"] == pytest.approx(expected, rel=UGF_REL[POINTS])
    assert found["pm_deg"] == pytest.approx(margin(response, expected), abs=PHASE_DEG[POINTS])


def check_tian(folder, templates):
    gain = 1000
    log = run_case(folder, "tian.sp.j2", templates, gain=gain)
    found = spice.figures(log, ["gain_at_1k", "gain_at_1meg", "phase_at_1meg"])

    # the driver's 1.1 kohm into 5k || 20k, then the 1/2 divider; the pole sees 1k || 4.1k
    dc = gain * 4e3 / 5.1e3 * 0.5
    pole = 1 / (2 * math.pi * (1e3 * 4.1e3 / 5.1e3) * 1e-9)
    expected = lambda f: dc / (1 + 1j * f / pole)
    assert found["gain_at_1k"] == pytest.approx(abs(expected(1e3)), rel=1e-4)
    assert found["gain_at_1meg"] == pytest.approx(abs(expected(1e6)), rel=1e-4)
    assert found["phase_at_1meg"] == pytest.approx(math.degrees(np.angle(expected(1e6))), abs=0.01)


# FALLING CROSSING
@pytest.mark.parametrize("measure_name", ["falling", "last"])
def test_rising_crossing_first_gives_the_falling_one(tmp_path, measure_name):
    check_rising_first(tmp_path, TEMPLATES, measure_name)


def test_falling_crossing_first_gives_the_falling_one(tmp_path):
    check_falling_first(tmp_path, TEMPLATES)


def test_last_crossing_differs_where_the_loop_rises_again(tmp_path):
    check_last_rises(tmp_path, TEMPLATES)


def test_tian_probe_gives_the_known_loop_gain(tmp_path):
    check_tian(tmp_path, TEMPLATES)


@pytest.mark.parametrize("measure_name", ["falling", "last"])
def test_falling_twice_gives_the_first_or_the_last(tmp_path, measure_name):
    check_falls_twice(tmp_path, TEMPLATES, measure_name)


# KNOWN PHASE
# Margins of 90, 27, 11 and -7 deg. The last has its phase past -180 deg, which wraps to a lead.
@pytest.mark.parametrize("measure_name", ["falling", "last"])
@pytest.mark.parametrize("gain, poles", [(1000, 1), (4, 3), (100, 2), (10, 3)])
def test_margin_of_a_pole_chain(tmp_path, measure_name, gain, poles):
    check_pole_chain(tmp_path, TEMPLATES, measure_name, gain, poles)


# PLANTED FAULTS
WRAPPED_SCALE = ("180/pi*ph(", "181/pi*ph(")
FAULTS = {
    "wrapped_scale": (WRAPPED_SCALE, partial(check_pole_chain, measure_name="last", gain=100, poles=2)),
    "unwrapped_scale": (("*180/pi\n", "*181/pi\n"), partial(check_pole_chain, measure_name="falling", gain=100, poles=2)),
    "rising_for_falling": (("fall=1", "rise=1"), partial(check_rising_first, measure_name="falling")),
    "last_falling_for_first": (("fall=1", "fall=last"), partial(check_falls_twice, measure_name="falling")),
    "first_for_last": (("cross=last", "cross=1"), partial(check_rising_first, measure_name="last")),
    "falling_for_last": (("cross=last", "fall=last"), check_last_rises),
    "margin_sign": (("180 + {{ name }}_phase_deg", "180 - {{ name }}_phase_deg"), check_falling_first),
    "wrapped_margin_sign": (("180+{{ name }}_wrapped_deg", "180-{{ name }}_wrapped_deg"),
                            partial(check_pole_chain, measure_name="last", gain=4, poles=3)),
    "lead_left_wrapped": (("-360*(", "+0*("), partial(check_pole_chain, measure_name="last", gain=10, poles=3)),
    "tian_sign": (("= -1/(1-1/", "= 1/(1-1/"), check_tian),
}


@pytest.mark.parametrize("fault", FAULTS)
def test_planted_fault_fails_its_check(tmp_path, fault):
    (old, new), check = FAULTS[fault]
    templates = patched(tmp_path / "templates", old, new)
    with pytest.raises(AssertionError):
        check(tmp_path / "run", templates)


def test_wrapped_scale_fault_fails_the_methods_row(tmp_path, monkeypatch):
    # The slow corner has the least phase lag at the crossing, so the scale moves its margin least.
    monkeypatch.setattr(netlist, "TEMPLATES", patched(tmp_path / "templates", *WRAPPED_SCALE))
    log = benches.run_alone("loop", "slow", tmp_path / "bench")
    gap = spice.figures(log, ["pm_gap_deg"])["pm_gap_deg"]
    assert gap > spice.spec_row("phase_margin_methods", CONFIG)["max"]


# RESISTOR NOISE
def test_lone_resistor_noise_is_its_4ktr(tmp_path):
    length = 634.0
    log = spice.run(render_case("lone_resistor.sp.j2", header=spice.header(spice.corners()["typical"], kit_root()), length=length,
                                band=benches.BAND), tmp_path)
    found = spice.figures(log, ["lone_ohms", "vin_rms_v", "vin_rms_v_devices"])
    ohms = passives.resistance(length)
    assert found["lone_ohms"] == pytest.approx(ohms, rel=0.01)
    by_hand = math.sqrt(4 * hand.BOLTZMANN * 300.15 * ohms * (benches.BAND[1] - benches.BAND[0]))
    assert found["vin_rms_v"] == pytest.approx(by_hand, rel=0.02)
    # the heads alone, which ngspice does give noise
    assert found["vin_rms_v_devices"] < 0.05 * by_hand


# BROKEN INPUT
def test_a_loop_that_never_crosses_is_an_error(tmp_path):
    with pytest.raises(spice.SpiceError):
        check_pole_chain(tmp_path, TEMPLATES, "falling", 0.5, 1)


