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


@pytest.mark.parametrize("measure_name", ["falling", "last"])
def test_rising_crossing_first_gives_the_falling_one(tmp_path, measure_name):
    # rises through 0 dB at 10 Hz, falls through it near 1 MHz
    gain, f_zero, f_pole1, f_pole2 = 1000, 10e3, 1e3, 2e6
    log = run_case(tmp_path, "crossing.sp.j2", order="rising_first", gain=gain, measure_name=measure_name,
                   **values_for(f_zero, f_pole1, f_pole2))
    found = spice.figures(log, ["ugf_hz", "pm_deg"])
    response = rising_first(gain, f_zero, f_pole1, f_pole2)
    expected = crossing(response, 1e3, 1e9)
    assert found["ugf_hz"] == pytest.approx(expected, rel=0.01)
    assert found["pm_deg"] == pytest.approx(180 + math.degrees(np.angle(response(expected))), abs=1.0)


def test_falling_crossing_first_gives_the_falling_one(tmp_path):
    # falls through 0 dB near 1 kHz, rises through it again near 10 MHz
    gain, f_pole, f_high = 10, 100, 1e8
    values = values_for(f_high, f_pole)
    log = run_case(tmp_path, "crossing.sp.j2", order="falling_first", gain=gain, measure_name="falling", **values)
    found = spice.figures(log, ["ugf_hz", "pm_deg"])
    response = falling_first(gain, f_pole, f_high)
    expected = crossing(response, 1, 1e5)
    assert found["ugf_hz"] == pytest.approx(expected, rel=0.01)
    assert found["pm_deg"] == pytest.approx(180 + math.degrees(np.angle(response(expected))), abs=1.0)


def test_last_crossing_differs_where_the_loop_rises_again(tmp_path):
    # The second measure takes the rising crossing near 10 MHz, so the gap between the two
    # measures shows a loop that crosses back up.
    gain, f_pole, f_high = 10, 100, 1e8
    log = run_case(tmp_path, "crossing.sp.j2", order="falling_first", gain=gain, measure_name="last",
                   **values_for(f_high, f_pole))
    found = spice.figures(log, ["ugf_hz"])
    response = falling_first(gain, f_pole, f_high)
    assert found["ugf_hz"] == pytest.approx(crossing(lambda f: 1 / response(f), 1e5, 1e9), rel=0.01)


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


# NOISE
def header_at(corner_name):
    from lualoopcells.sizing import opamp
    return spice.header(spice.corners()[corner_name], opamp.kit_root())


def test_lone_resistor_noise_is_its_4ktr(tmp_path):
    from lualoopcells.sizing import opamp, passives

    length = 634.0
    log = spice.run(render_case("lone_resistor.sp.j2", header=header_at("typical"), length=length,
                                band=benches.BAND), tmp_path)
    found = spice.figures(log, ["lone_ohms", "vin_rms_v", "vin_rms_v_devices"])
    ohms = passives.resistance(length)
    assert found["lone_ohms"] == pytest.approx(ohms, rel=0.01)
    by_hand = math.sqrt(4 * opamp.BOLTZMANN * 300.15 * ohms * (benches.BAND[1] - benches.BAND[0]))
    assert found["vin_rms_v"] == pytest.approx(by_hand, rel=0.02)
    # the heads alone, which ngspice does give noise
    assert found["vin_rms_v_devices"] < 0.05 * by_hand


def test_noise_bench_against_the_hand_sum(tmp_path):
    from lualoopcells.sizing import opamp

    corner = spice.corners()[opamp.SLOW]
    sizing = opamp.size(opamp.look_up(corner, opamp.kit_root(), tmp_path / "lookup"), opamp.integrator_load())
    log = benches.run_alone("noise", opamp.SLOW, tmp_path / "bench")
    found = spice.figures(log, ["vin_rms_v", "vin_rms_v_devices", "r1_ohms"])
    assert found["vin_rms_v"] == pytest.approx(sizing.noise, rel=0.2)
    assert found["vin_rms_v_devices"] == pytest.approx(sizing.opamp_noise, rel=0.2)


# STEP
def test_step_ramp_follows_r1_c1_of_the_records(tmp_path):
    log = benches.run_alone("step", "typical", tmp_path)
    assert abs(spice.figures(log, ["slope_error"])["slope_error"]) < 0.01


def test_m6_stays_on_through_the_dac_pulse_with_ibias_low(tmp_path):
    log = benches.run_alone("step", "slow", tmp_path, ibias=1.2e-6)
    found = spice.figures(log, ["m6_min_a", "sum_excursion_v", "settling_error"])
    assert found["m6_min_a"] > 1e-6
    assert found["sum_excursion_v"] < 0.05
    assert found["settling_error"] < 1e-3


def test_signoff_step_deck_reads_no_inner_device():
    assert "@m" not in benches.render("step")


# SUPPLY
def test_supply_is_the_sum_of_its_branches(tmp_path):
    ibias = 1.5e-6
    branches = " + ".join(f"abs(@m.xdut.xamp.{name}.msky130_fd_pr__pfet_01v8[id])" for name in ("xm3", "xm4", "xm6"))
    deck = benches.alone("supply", "typical", tmp_path, ibias=ibias)
    deck = deck.replace(".endc", f'let branches = {branches} + {ibias:g}\necho "branches_a = $&branches"\n.endc')
    found = spice.figures(spice.run(deck, tmp_path), ["idd_a", "branches_a"])
    assert found["branches_a"] == pytest.approx(found["idd_a"], rel=0.005)


# MISMATCH
@pytest.fixture(scope="module")
def mismatch_figures(tmp_path_factory):
    log = benches.run_alone("mismatch", "slow", tmp_path_factory.mktemp("mismatch"))
    return spice.figures(log, ["dc_gain_db", "ugf_hz", "offset_v", "sample_pass"])


def test_mismatch_deck_passes_the_nominal_op_amp(mismatch_figures):
    assert mismatch_figures["sample_pass"] == 1
    assert abs(mismatch_figures["offset_v"]) < 1e-3


@pytest.mark.parametrize("limit, step, expected", [
    ("gain_min_db", 0.01, 0), ("gain_min_db", -0.01, 1),
    ("ugf_min_hz", 1e4, 0), ("ugf_min_hz", -1e4, 1),
    ("offset_max_v", -1e-6, 0), ("offset_max_v", 1e-6, 1),
])
def test_mismatch_pass_just_past_each_limit(tmp_path, mismatch_figures, limit, step, expected):
    measured = {"gain_min_db": mismatch_figures["dc_gain_db"], "ugf_min_hz": mismatch_figures["ugf_hz"],
                "offset_max_v": abs(mismatch_figures["offset_v"])}
    limits = dict(benches.mismatch_limits(), **{limit: measured[limit] + step})
    log = benches.run_alone("mismatch", "slow", tmp_path, limits=limits)
    assert spice.figures(log, ["sample_pass"])["sample_pass"] == expected


def test_mismatch_limits_come_from_the_row(tmp_path):
    assert benches.mismatch_limits() == {"gain_min_db": 60, "ugf_min_hz": 3.2e6, "offset_max_v": 5e-3}
    broken = tmp_path / "limits.toml"
    broken.write_text('[[spec]]\nname = "mismatch_yield"\nmin = 0.95\n')
    with pytest.raises(spice.SpiceError):
        benches.mismatch_limits(broken)
    broken.write_text("[[spec]\n")
    with pytest.raises(spice.SpiceError):
        benches.mismatch_limits(broken)
    row = '[[spec]]\nname = "mismatch_yield"\nat = { gain_min_db = 60, ugf_min_hz = 3.2e6, offset_max_v = 5e-3 }\n'
    broken.write_text(row + row)
    with pytest.raises(spice.SpiceError):
        benches.mismatch_limits(broken)
