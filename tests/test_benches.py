import math
from pathlib import Path

import jinja2
import numpy as np
import pytest

from lualoopcells import benches, spice
from lualoopcells.cells.schematic import TEMPLATES

CASES = Path(__file__).parent / "cases" / "benches"
ROWS = {"dc_gain_db": 60, "ugf_hz": 3.2e6, "pm_deg": 55}


def render_case(name, **values):
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader([TEMPLATES, CASES]), undefined=jinja2.StrictUndefined)
    return environment.get_template(name).render(**values)


def run_case(tmp_path, name, **values):
    return spice.run(render_case(name, **values), tmp_path)


# FALLING CROSSING
def crossing(response, low, high):
    """The falling 0 dB crossing of a made-up response between two frequencies, by bisection."""
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(response(middle)) > 1:
            low = middle
        else:
            high = middle
    return low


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


def test_rising_crossing_first_gives_the_falling_one(tmp_path):
    # rises through 0 dB at 10 Hz, falls through it near 1 MHz
    gain, f_zero, f_pole1, f_pole2 = 1000, 10e3, 1e3, 2e6
    log = run_case(tmp_path, "crossing.sp.j2", order="rising_first", gain=gain, **values_for(f_zero, f_pole1, f_pole2))
    found = spice.figures(log, ["ugf_hz", "pm_deg"])
    response = rising_first(gain, f_zero, f_pole1, f_pole2)
    expected = crossing(response, 1e3, 1e9)
    assert found["ugf_hz"] == pytest.approx(expected, rel=0.01)
    assert found["pm_deg"] == pytest.approx(180 + math.degrees(np.angle(response(expected))), abs=1.0)


def test_falling_crossing_first_gives_the_falling_one(tmp_path):
    # falls through 0 dB near 1 kHz, rises through it again near 10 MHz
    gain, f_pole, f_high = 10, 100, 1e8
    values = values_for(f_high, f_pole)
    log = run_case(tmp_path, "crossing.sp.j2", order="falling_first", gain=gain, **values)
    found = spice.figures(log, ["ugf_hz", "pm_deg"])
    response = falling_first(gain, f_pole, f_high)
    expected = crossing(response, 1, 1e5)
    assert found["ugf_hz"] == pytest.approx(expected, rel=0.01)
    assert found["pm_deg"] == pytest.approx(180 + math.degrees(np.angle(response(expected))), abs=1.0)


def test_tian_probe_gives_the_known_loop_gain(tmp_path):
    gain = 1000
    log = run_case(tmp_path, "tian.sp.j2", gain=gain)
    found = spice.figures(log, ["gain_at_1k", "gain_at_1meg", "phase_at_1meg"])

    # the driver's 1.1 kohm into 5k || 20k, then the 1/2 divider; the pole sees 1k || 4.1k
    dc = gain * 4e3 / 5.1e3 * 0.5
    pole = 1 / (2 * math.pi * (1e3 * 4.1e3 / 5.1e3) * 1e-9)
    expected = lambda f: dc / (1 + 1j * f / pole)
    assert found["gain_at_1k"] == pytest.approx(abs(expected(1e3)), rel=0.01)
    assert found["gain_at_1meg"] == pytest.approx(abs(expected(1e6)), rel=0.01)
    assert found["phase_at_1meg"] == pytest.approx(math.degrees(np.angle(expected(1e6))), abs=1.0)


# DECKS
@pytest.mark.parametrize("name", benches.BENCHES)
def test_signoff_decks_carry_no_models_or_temperature(name):
    deck = benches.render(name)
    assert ".lib" not in deck and ".temp" not in deck and ".include" not in deck
    assert "{vdd}" in deck and "ibias" in deck


def test_unknown_bench_is_refused():
    with pytest.raises(ValueError):
        benches.render("noise_floor")


def test_loop_bench_at_the_slow_corner(tmp_path):
    log = benches.run_alone("loop", "slow", tmp_path, ibias=1.5e-6)
    found = spice.figures(log, list(ROWS))
    assert found["dc_gain_db"] >= ROWS["dc_gain_db"]
    assert found["ugf_hz"] >= ROWS["ugf_hz"]
    assert found["pm_deg"] >= ROWS["pm_deg"]


def test_supply_is_printed_positive_and_near_the_mirror_sum(tmp_path):
    from lualoopcells.primitives import current_mirror
    from lualoopcells.sizing.first_cells import CURRENT_MIRROR

    ibias = 1.8e-6
    log = benches.run_alone("supply", "typical", tmp_path, ibias=ibias)
    idd = spice.figures(log, ["idd_a"])["idd_a"]
    widths = {device.name: device.w for device in current_mirror.devices(CURRENT_MIRROR)}
    by_hand = ibias * (1 + (widths["M5"] + widths["M7"]) / widths["M8"])
    assert idd == pytest.approx(by_hand, rel=0.05)
