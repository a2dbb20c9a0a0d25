import copy
import json
import math
from dataclasses import replace
from pathlib import Path

import pytest

from lualoopcells import spice
from lualoopcells.kit import kit_root
from lualoopcells.sizing import passives
from lualoopcells.sizing.opamp import cards, hand, lookups, report
from lualoopcells.sizing.opamp.cards import Card, Mim
from lualoopcells.sizing.opamp.checks import Limits, checks, corner_check, density_check, limits, worst
from lualoopcells.sizing.opamp.hand import Load, Loop
from lualoopcells.sizing.opamp.lookups import Lookup
from lualoopcells.sizing.opamp.record import RECORD, load_record, transistors
from lualoopcells.sizing.opamp.rules import OFFSET_SIGMAS, SizingError

CASES = Path(__file__).resolve().parent / "cases" / "opamp"
SLOW_LOG = CASES / "slow_operating_point.log"
SLOW = spice.Corner("slow", "ss", 1.62, 125.0, "high")
SPEC = Limits(noise_max=30e-6, ugf_min=3.2e6, pm_min=55.0, supply_max=30e-6, offset_max=5e-3)

# CARDS OF THE KIT'S BINS
PAIR_CARD = Card("nshort_model.3", toxe=4.148e-9, epsrox=3.9, fnoimod=1, noia=2.5e42, noib=0, noic=0, ef=0.84,
                 em=4.1e7, kf=0, af=1, lintnoi=-1e-7)
LOAD_CARD = Card("pshort_model.36", toxe=4.23e-9, epsrox=3.9, fnoimod=1, noia=1.5e42, noib=0, noic=0, ef=1.0,
                 em=4.1e7, kf=0, af=1, lintnoi=-2e-7)
INTEGRATOR = Load(c1_units=16, c1_unit=(10.0, 10.0), r1=2e6, r_load=2e6 / 3, wiring=1e-12, dac_peak=2e-6)


@pytest.fixture(scope="module")
def committed():
    return load_record()


@pytest.fixture
def record(committed):
    return copy.deepcopy(committed)


@pytest.fixture(scope="module")
def slow_lookup(committed):
    log = SLOW_LOG.read_text()
    return Lookup(SLOW, lookups.points(log), transistors(committed), {"M1": PAIR_CARD, "M3": LOAD_CARD},
                  {"M1": 3.356e-3, "M3": 5.856e-3}, Mim(2.23e-15, 0.245), {"M1": 852.4e-9, "M3": 2195e-9}, sheet=1.15)


@pytest.fixture(scope="module")
def slow_sizing(slow_lookup, committed):
    return hand.size(slow_lookup, INTEGRATOR, committed)


def corners_of(sizing, **changes):
    """The three corners from one sizing, with one corner's figures changed."""
    found = {name: replace(sizing, corner=replace(sizing.corner, name=name)) for name in ("typical", "slow", "fast")}
    for name, fields in changes.items():
        found[name] = replace(found[name], **fields)
    return found


def check(found, prefix):
    matches = [item for item in found if item.label.startswith(prefix)]
    assert len(matches) == 1, [item.label for item in found]
    return matches[0]


def write_record(folder, record):
    path = folder / "ota.json"
    path.write_text(json.dumps(record))
    return path


# RECORD
def test_committed_record_is_the_sizings_source(committed):
    assert RECORD.name == "ota.json" and RECORD.parent.name == "sizing"
    assert "make sizing judges this record" in committed["note"]
    assert committed["cc"]["units"] == 4 and committed["rz"]["ohms"] == 36e3


def test_quarter_compensation_fails_the_phase_margin(slow_lookup, slow_sizing, record):
    record["cc"]["units"] = 1
    quarter = hand.size(slow_lookup, INTEGRATOR, record)
    assert quarter.loop.cc == pytest.approx(slow_sizing.loop.cc / 4)
    assert quarter.pm_drifted < SPEC.pm_min < slow_sizing.pm_drifted
    assert not check(checks(corners_of(quarter), SPEC, record), "4 phase margin").passed


def test_phase_margin_label_and_loop_follow_the_records_rz(slow_lookup, record):
    record["rz"] = {"ohms": 30e3, "length": passives.length_for(30e3)}
    sizing = hand.size(slow_lookup, INTEGRATOR, record)
    assert sizing.loop.rz == pytest.approx(1.15 * 30e3)
    assert check(checks(corners_of(sizing), SPEC, record), "4 phase margin").label.startswith(
        "4 phase margin, Rz at 0.88 of 30 kohm")


def test_density_check_follows_the_record(slow_sizing, record):
    assert check(checks(corners_of(slow_sizing), SPEC, record), "3 M6 at").passed
    record["load"]["units"]["M6"] = 24
    found = check(checks(corners_of(slow_sizing), SPEC, record), "3 M6 at")
    assert not found.passed and "M6/M4 units 24/5" in found.detail


def test_look_up_of_other_devices_is_refused(slow_lookup, record):
    record["load"]["units"]["M6"] = 24
    with pytest.raises(SizingError, match="other device sizes"):
        hand.size(slow_lookup, INTEGRATOR, record)


@pytest.mark.parametrize("text", ["{", '{"note": "x"}', ""])
def test_garbled_record_fails_the_command_before_any_run(tmp_path, capsys, text):
    path = tmp_path / "ota.json"
    path.write_text(text)
    assert report.main(["--record", str(path), "--out", str(tmp_path / "runs")]) == 1
    printed = capsys.readouterr().out
    assert "FAIL  sizing: RecordError: ota:" in printed and "PASS" not in printed
    assert not (tmp_path / "runs").exists()


def test_missing_record_fails_the_command(tmp_path, capsys):
    assert report.main(["--record", str(tmp_path / "missing.json"), "--out", str(tmp_path)]) == 1
    assert "FAIL  sizing: RecordError: ota: cannot read the sizing record" in capsys.readouterr().out


def test_sheet_of_the_corner():
    corner = spice.corners()["slow"]
    header = spice.header(corner, kit_root())
    assert cards.sheet_scale(header) == pytest.approx(1.15)
    assert cards.sheet_scale(spice.header(spice.corners()["fast"], kit_root())) == pytest.approx(0.85)
    with pytest.raises(SizingError):
        cards.sheet_scale(header.replace("parameters_res_high", "parameters_res_missing"))
    with pytest.raises(SizingError):
        cards.sheet_scale(header.replace(".param corner_factor=1", ""))


def test_compensation_capacitor(committed, record):
    assert hand.cc_farads(committed) == pytest.approx(0.907e-12, rel=1e-3)
    assert hand.cc_farads(committed, Mim(2.23e-15, 0.245)) == pytest.approx(4 * 2.23e-15 * 10.745 ** 2, rel=1e-9)
    record["cc"]["units"] = 1
    assert hand.cc_farads(record) == pytest.approx(hand.cc_farads(committed) / 4, rel=1e-12)


# WORST CORNER
@pytest.mark.parametrize("values", [{"slow": 1.0, "fast": 2.0}, {"fast": 2.0, "slow": 1.0}])
def test_worst_picks_by_value_in_both_orders(values):
    assert worst(values, highest=True) == ("fast", 2.0)
    assert worst(values, highest=False) == ("slow", 1.0)
    assert corner_check("x", values, 1.5, True, "V").where == "worst corner fast"
    assert corner_check("x", values, 1.5, False, "V").where == "worst corner slow"


def test_worst_of_nothing_fails():
    with pytest.raises(SizingError, match="nothing to pick"):
        worst({}, highest=True)


# LOOK-UP LOGS
def test_slow_log_reads(slow_lookup):
    pair = slow_lookup.points["sized"]["M1"]
    assert pair.id == pytest.approx(1.436e-6, rel=1e-3)
    assert lookups.bounds(SLOW_LOG.read_text(), "sized") == {
        "M1": {"lmin": 2e-6, "lmax": 4e-6, "wmin": 7e-6, "wmax": 1.01e-3},
        "M3": {"lmin": 1e-6, "lmax": 2e-6, "wmin": 5.5e-7, "wmax": 1e-6}}


@pytest.mark.parametrize("old, new", [
    ("sized_m1_gm = 2.6710474701e-05", "sized_m1_gm = 1.2e-0x"),
    ("sized_m1_gm = 2.6710474701e-05", ""),
    ("sized_m1_gm = 2.6710474701e-05", "sized_m1_gm = 1.2e-"),
    ("sized_m1_gm = 2.6710474701e-05", "sized_m1_gm = -2.6710474701e-05"),
    ("sized_m1_gm = 2.6710474701e-05", "sized_m1_gm = 2.6710474701e-05\nsized_m1_gm = 2.6710474701e-05"),
])
def test_garbled_or_missing_figure_raises(old, new):
    log = SLOW_LOG.read_text()
    assert old in log
    with pytest.raises(spice.SpiceError):
        lookups.points(log.replace(old, new))


@pytest.mark.parametrize("old, new", [("wmax                 1e-06", "wmax                 1e-0x"),
                                      ("model xsized_m3:pshort_mode", "")])
def test_garbled_or_missing_bin_raises(old, new):
    log = SLOW_LOG.read_text()
    assert old in log
    with pytest.raises(spice.SpiceError):
        lookups.bounds(log.replace(old, new), "sized")


def test_noise_log_reads_and_refuses_a_wrong_bias(slow_lookup):
    operating = {"M1": slow_lookup.points["sized"]["M1"]}
    log = "m1_current = 1.4366e-06\nm1_frequency = 1.0e+01\nm1_density = 8.52e-07\n"
    assert lookups.noise_figures(log, operating, 10.0) == {"M1": 8.52e-07}
    with pytest.raises(spice.SpiceError):
        lookups.noise_figures(log.replace("1.4366e-06", "1.5e-06"), operating, 10.0)
    with pytest.raises(spice.SpiceError):
        lookups.noise_figures(log.replace("m1_density = 8.52e-07\n", ""), operating, 10.0)


def test_pair_off_its_neighbours_raises(slow_lookup, committed):
    points = dict(slow_lookup.points)
    points["sized"] = dict(points["sized"], M1=replace(points["sized"]["M1"], vds=0.30))
    with pytest.raises(SizingError):
        hand.size(replace(slow_lookup, points=points), INTEGRATOR, committed)


# KIT FILES
MODELS = """\
.subckt  sky130_fd_pr__nfet_01v8  d g s b  mult=1
.model nshort_model.1 nmos
+ lmin = 1E-6 lmax = 2E-6 wmin = 7E-6 wmax = 1.01E-3
+ toxe = 4.148E-9 epsrox = 3.9 fnoimod = 1 noia = 2.5E42 noib = 0 noic = 0
+ ef = 0.84 em = 4.1E7 kf = 0 af = 1 lintnoi = -1E-7 wint = {2.1859E-8+sw_activecd}
.model nshort_model.2 nmos
+ lmin = 2E-6 lmax = 4E-6 wmin = 7E-6 wmax = 1.01E-3
+ toxe = 4.148E-9 epsrox = 3.9 fnoimod = 1 noia = 2.5E42 noib = 0 noic = 0
+ ef = 0.84 em = 4.1E7 kf = 0 af = 1 lintnoi = -1E-7
.model nshort_model.3 nmos
+ lmin = 4E-6 lmax = 8E-6 wmin = 7E-6 wmax = 1.01E-3
+ toxe = 4.148E-9 epsrox = 3.9 fnoimod = 1 noia = 2.5E42 noib = 1E20 noic = 0
+ ef = 0.84 em = 4.1E7 kf = 0 af = 1 lintnoi = -1E-7
.model nshort_model.4 nmos
+ lmin = 8E-6 lmax = 2E-5 wmin = 7E-6 wmax = 1.01E-3
+ toxe = {sw_tox} epsrox = 3.9 fnoimod = 1 noia = 2.5E42 noib = 0 noic = 0
+ ef = 0.84 em = 4.1E7 kf = 0 af = 1
.ends sky130_fd_pr__nfet_01v8
"""


def test_card_by_bounds(tmp_path):
    path = tmp_path / "models_fet.spice"
    path.write_text(MODELS)
    name = cards.bin_name(path, cards.NFET, {"lmin": 2e-6, "lmax": 4e-6, "wmin": 7e-6, "wmax": 1.01e-3})
    assert name == "nshort_model.2"
    assert cards.model_card(path, cards.NFET, name) == replace(PAIR_CARD, name="nshort_model.2")
    with pytest.raises(SizingError):
        cards.bin_name(path, cards.NFET, {"lmin": 3e-6, "lmax": 4e-6, "wmin": 7e-6, "wmax": 1.01e-3})


@pytest.mark.parametrize("name", ["nshort_model.3", "nshort_model.4", "nshort_model.9"])
def test_card_outside_the_hand_figure_raises(tmp_path, name):
    path = tmp_path / "models_fet.spice"
    path.write_text(MODELS)
    with pytest.raises(SizingError):
        cards.model_card(path, cards.NFET, name)


def test_kit_coefficients():
    text = ("+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-03 ;  Nmos VT\n"
            "+ sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt = 9.9e-03\n")
    assert cards.mismatch_coefficient(text, cards.NFET) == 3.356e-3
    with pytest.raises(SizingError):
        cards.mismatch_coefficient(text, cards.PFET)
    cap = ".param sw_cap_mim_ca = {2e-15+corner_factor*2.3e-16} + process_mc_factor*MC_PR_SWITCH\n"
    assert cards.corner_parameter(cap, "sw_cap_mim_ca", 1.0) == pytest.approx(2.23e-15)


def test_limits_from_the_specification(tmp_path):
    assert limits() == SPEC
    broken = tmp_path / "limits.toml"
    broken.write_text('[[spec]]\nname = "input_noise"\nmax = 30e-6\n')
    with pytest.raises(SizingError):
        limits(broken)


# HAND FIGURES
def test_band_share():
    assert hand.band_share(0.84) == pytest.approx(14.5, rel=0.01)
    assert hand.band_share(1.0) == pytest.approx(math.log(400))


def test_flicker_density_by_hand(slow_lookup):
    pair = slow_lookup.points["sized"]["M1"]
    cox = 3.9 * 8.8541878128e-12 / 4.148e-9
    area = 4 * pair.weff * (pair.leff + 2e-7)
    expected = (1.602176634e-19 ** 2 * 1.380649e-23 * 398.15 * 2.5e42) / (1e10 * cox ** 2 * area * 10 ** 0.84)
    assert hand.flicker_density(PAIR_CARD, pair, 4, 398.15, 10.0) == pytest.approx(expected, rel=1e-12)


def test_loop_without_a_crossing_raises():
    loop = Loop(gm1=30e-6, gm6=60e-6, cc=1e-12, rz=36e3, first=150e-15, out=1.3e-12, beta=1e-9, mirror=30e6)
    with pytest.raises(SizingError):
        loop.ugf


def test_zero_turns_left_with_rz_above_one_over_gm6():
    loop = Loop(gm1=30e-6, gm6=60e-6, cc=1e-12, rz=36e3, first=150e-15, out=1.3e-12, beta=0.9, mirror=30e6)
    assert loop.zero < 0
    assert replace(loop, rz=10e3).zero > 0
    assert replace(loop, rz=10e3).phase_margin < loop.phase_margin
    assert abs(loop.gain(loop.ugf)) == pytest.approx(1, rel=1e-9)


def test_slow_hand_figures(slow_sizing):
    assert slow_sizing.pair_vds == pytest.approx(0.377, abs=2e-3)
    assert slow_sizing.dc_gain_db == pytest.approx(66.3, abs=0.3)
    assert slow_sizing.ugf == pytest.approx(3.53e6, rel=0.02)
    assert slow_sizing.loop.rz == pytest.approx(1.15 * 36e3)
    assert slow_sizing.pm_drifted < slow_sizing.pm
    assert slow_sizing.supply == pytest.approx(15.44e-6, rel=0.01)


# CHECKS
def test_all_pass_at_the_slow_figures(slow_sizing, committed):
    assert all(item.passed for item in checks(corners_of(slow_sizing), SPEC, committed))


def test_missing_corner_fails(slow_sizing, committed):
    found = corners_of(slow_sizing)
    del found["fast"]
    result = checks(found, SPEC, committed)
    assert result and not any(item.passed for item in result)


def noise_case(sizing, total):
    return {"r1_noise": math.sqrt(total ** 2 - sizing.opamp_noise ** 2)}


@pytest.mark.parametrize("corner", ["typical", "fast"])
@pytest.mark.parametrize("prefix, fields, passed", [
    ("1 input noise", lambda sizing: noise_case(sizing, 30.01e-6), False),
    ("1 input noise", lambda sizing: noise_case(sizing, 29.99e-6), True),
    ("1 hand gate noise", lambda sizing: {"noise_agreement": {"M1": 1.26, "M3": 1.0}}, False),
    ("1 hand gate noise", lambda sizing: {"noise_agreement": {"M1": 1.0, "M3": 0.74}}, False),
    ("1 hand gate noise", lambda sizing: {"noise_agreement": {"M1": 1.24, "M3": 0.76}}, True),
    ("2 pair headroom", lambda sizing: {"pair_vds": 0.1799}, False),
    ("2 pair headroom", lambda sizing: {"pair_vds": 0.1801}, True),
    ("5 M7 sink", lambda sizing: {"sink": sizing.sink_need - 1e-9}, False),
    ("5 M7 sink", lambda sizing: {"sink": sizing.sink_need + 1e-9}, True),
    ("supply current", lambda sizing: {"supply": 30.01e-6}, False),
    ("supply current", lambda sizing: {"supply": 29.99e-6}, True),
])
def test_corner_checks_at_their_limits(slow_sizing, committed, corner, prefix, fields, passed):
    result = check(checks(corners_of(slow_sizing, **{corner: fields(slow_sizing)}), SPEC, committed), prefix)
    assert result.passed is passed
    if not passed:
        assert result.where == f"worst corner {corner}"


def offset_case(sizing, bound):
    return {"systematic_offset": bound - OFFSET_SIGMAS * sizing.offset_sigma}


@pytest.mark.parametrize("prefix, fields, passed", [
    ("3 |systematic offset|", lambda sizing: offset_case(sizing, 5.001e-3), False),
    ("3 |systematic offset|", lambda sizing: offset_case(sizing, 4.999e-3), True),
    ("4 phase margin", lambda sizing: {"pm_drifted": 54.9}, False),
    ("4 phase margin", lambda sizing: {"pm_drifted": 55.1}, True),
    ("loaded UGF", lambda sizing: {"ugf": 3.199e6}, False),
    ("loaded UGF", lambda sizing: {"ugf": 3.201e6}, True),
])
def test_slow_checks_at_their_limits(slow_sizing, committed, prefix, fields, passed):
    assert check(checks(corners_of(slow_sizing, slow=fields(slow_sizing)), SPEC, committed), prefix).passed is passed
    assert check(checks(corners_of(slow_sizing, fast=fields(slow_sizing)), SPEC, committed), prefix).passed


def test_density_needs_the_exact_ratio():
    assert density_check({"M3": 5, "M4": 5, "M6": 20}, {"M8": 4, "M5": 10, "M7": 20}).passed
    assert not density_check({"M3": 5, "M4": 5, "M6": 21}, {"M8": 4, "M5": 10, "M7": 20}).passed
    assert not density_check({"M3": 5, "M4": 5, "M6": 20}, {"M8": 4, "M5": 10, "M7": 21}).passed


def test_failed_look_ups_fail_the_command(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert report.main(["--out", str(tmp_path)]) == 1
    printed = capsys.readouterr().out
    assert "FAIL  look-up at slow" in printed and "PASS" not in printed


def test_unset_kit_fails_the_command(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert report.main(["--out", str(tmp_path)]) == 1
    printed = capsys.readouterr().out
    assert "FAIL  sizing: KitError: PDK_ROOT is not set" in printed and "PASS" not in printed


def test_missing_ngspice_fails_the_command(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert report.main(["--out", str(tmp_path)]) == 1
    assert "ngspice is not on PATH" in capsys.readouterr().out


# NGSPICE
def test_hand_flicker_against_noise_analysis(tmp_path):
    corner = spice.corners()["slow"]
    lookup = lookups.look_up(corner, kit_root(), tmp_path / "slow")
    pair = lookup.points["sized"]["M1"]
    density = lookups.gate_noise(corner, kit_root(), tmp_path / "noise", lookup.devices, {"M1": pair}, 100.0)["M1"]
    by_hand = hand.gate_density(lookup.cards["M1"], pair, 4, hand.kelvin(corner), 100.0)
    assert by_hand == pytest.approx(density ** 2, rel=0.25)
    assert hand.flicker_density(lookup.cards["M1"], pair, 4, hand.kelvin(corner), 100.0) > 0.9 * by_hand


def test_whole_sizing(tmp_path, capsys):
    assert report.main(["--out", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "FAIL" not in printed
    assert printed.count("PASS") == 9
    assert (tmp_path / "slow" / "noise" / "deck.log").is_file()


def test_whole_sizing_of_a_quarter_compensation(tmp_path, capsys, record):
    record["cc"]["units"] = 1
    assert report.main(["--record", str(write_record(tmp_path, record)), "--out", str(tmp_path / "runs")]) == 1
    printed = capsys.readouterr().out
    assert printed.count("FAIL") == 1 and "FAIL  4 phase margin" in printed
