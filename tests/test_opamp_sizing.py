import math
from dataclasses import replace
from pathlib import Path

import pytest

from lualoopcells import spice
from lualoopcells.cells import ota
from lualoopcells.sizing import opamp, passives
from lualoopcells.sizing.opamp import (Card, Limits, Load, Lookup, Loop, Mim, SizingError, checks,
                                       corner_check, density_check, worst)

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
def slow_lookup():
    log = SLOW_LOG.read_text()
    return Lookup(SLOW, opamp.points(log), {"M1": PAIR_CARD, "M3": LOAD_CARD}, {"M1": 3.356e-3, "M3": 5.856e-3},
                  Mim(2.23e-15, 0.245), {"M1": 852.4e-9, "M3": 2195e-9}, sheet=1.15)


@pytest.fixture(scope="module")
def slow_sizing(slow_lookup):
    return opamp.size(slow_lookup, INTEGRATOR)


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


# RECORD
def test_record_is_the_committed_file():
    assert opamp.record_text() == ota.RECORD.read_text()
    assert ota.check(opamp.record())["rz"] == (opamp.RZ_OHMS, passives.length_for(opamp.RZ_OHMS))


def test_sheet_of_the_corner():
    corner = spice.corners()["slow"]
    header = spice.header(corner, opamp.kit_root())
    assert opamp.sheet_scale(header) == pytest.approx(1.15)
    assert opamp.sheet_scale(spice.header(spice.corners()["fast"], opamp.kit_root())) == pytest.approx(0.85)
    with pytest.raises(SizingError):
        opamp.sheet_scale(header.replace("parameters_res_high", "parameters_res_missing"))
    with pytest.raises(SizingError):
        opamp.sheet_scale(header.replace(".param corner_factor=1", ""))


def test_compensation_capacitor():
    assert opamp.cc_farads() == pytest.approx(0.907e-12, rel=1e-3)
    assert opamp.cc_farads(Mim(2.23e-15, 0.245)) == pytest.approx(4 * 2.23e-15 * 10.745 ** 2, rel=1e-9)


# WORST CORNER
@pytest.mark.parametrize("values", [{"slow": 1.0, "fast": 2.0}, {"fast": 2.0, "slow": 1.0}])
def test_worst_picks_by_value_in_both_orders(values):
    assert worst(values, highest=True) == ("fast", 2.0)
    assert worst(values, highest=False) == ("slow", 1.0)
    assert corner_check("x", values, 1.5, True, "V").where == "worst corner fast"
    assert corner_check("x", values, 1.5, False, "V").where == "worst corner slow"


# LOOK-UP LOGS
def test_slow_log_reads(slow_lookup):
    pair = slow_lookup.points["sized"]["M1"]
    assert pair.id == pytest.approx(1.436e-6, rel=1e-3)
    assert opamp.bounds(SLOW_LOG.read_text(), "sized") == {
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
        opamp.points(log.replace(old, new))


@pytest.mark.parametrize("old, new", [("wmax                 1e-06", "wmax                 1e-0x"),
                                      ("model xsized_m3:pshort_mode", "")])
def test_garbled_or_missing_bin_raises(old, new):
    log = SLOW_LOG.read_text()
    assert old in log
    with pytest.raises(spice.SpiceError):
        opamp.bounds(log.replace(old, new), "sized")


def test_noise_log_reads_and_refuses_a_wrong_bias(slow_lookup):
    operating = {"M1": slow_lookup.points["sized"]["M1"]}
    log = "m1_current = 1.4366e-06\nm1_frequency = 1.0e+01\nm1_density = 8.52e-07\n"
    assert opamp.noise_figures(log, operating, 10.0) == {"M1": 8.52e-07}
    with pytest.raises(spice.SpiceError):
        opamp.noise_figures(log.replace("1.4366e-06", "1.5e-06"), operating, 10.0)
    with pytest.raises(spice.SpiceError):
        opamp.noise_figures(log.replace("m1_density = 8.52e-07\n", ""), operating, 10.0)


def test_pair_off_its_neighbours_raises(slow_lookup):
    points = dict(slow_lookup.points)
    points["sized"] = dict(points["sized"], M1=replace(points["sized"]["M1"], vds=0.30))
    with pytest.raises(SizingError):
        opamp.size(replace(slow_lookup, points=points), INTEGRATOR)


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
    name = opamp.bin_name(path, opamp.NFET, {"lmin": 2e-6, "lmax": 4e-6, "wmin": 7e-6, "wmax": 1.01e-3})
    assert name == "nshort_model.2"
    assert opamp.model_card(path, opamp.NFET, name) == replace(PAIR_CARD, name="nshort_model.2")
    with pytest.raises(SizingError):
        opamp.bin_name(path, opamp.NFET, {"lmin": 3e-6, "lmax": 4e-6, "wmin": 7e-6, "wmax": 1.01e-3})


@pytest.mark.parametrize("name", ["nshort_model.3", "nshort_model.4", "nshort_model.9"])
def test_card_outside_the_hand_figure_raises(tmp_path, name):
    path = tmp_path / "models_fet.spice"
    path.write_text(MODELS)
    with pytest.raises(SizingError):
        opamp.model_card(path, opamp.NFET, name)


def test_kit_coefficients():
    text = ("+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-03 ;  Nmos VT\n"
            "+ sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt = 9.9e-03\n")
    assert opamp.mismatch_coefficient(text, opamp.NFET) == 3.356e-3
    with pytest.raises(SizingError):
        opamp.mismatch_coefficient(text, opamp.PFET)
    cap = ".param sw_cap_mim_ca = {2e-15+corner_factor*2.3e-16} + process_mc_factor*MC_PR_SWITCH\n"
    assert opamp.corner_parameter(cap, "sw_cap_mim_ca", 1.0) == pytest.approx(2.23e-15)


def test_limits_from_the_specification(tmp_path):
    assert opamp.limits() == SPEC
    broken = tmp_path / "limits.toml"
    broken.write_text('[[spec]]\nname = "input_noise"\nmax = 30e-6\n')
    with pytest.raises(SizingError):
        opamp.limits(broken)


# HAND FIGURES
def test_band_share():
    assert opamp.band_share(0.84) == pytest.approx(14.5, rel=0.01)
    assert opamp.band_share(1.0) == pytest.approx(math.log(400))


def test_flicker_density_by_hand(slow_lookup):
    pair = slow_lookup.points["sized"]["M1"]
    cox = 3.9 * 8.8541878128e-12 / 4.148e-9
    area = 4 * pair.weff * (pair.leff + 2e-7)
    expected = (1.602176634e-19 ** 2 * 1.380649e-23 * 398.15 * 2.5e42) / (1e10 * cox ** 2 * area * 10 ** 0.84)
    assert opamp.flicker_density(PAIR_CARD, pair, 4, 398.15, 10.0) == pytest.approx(expected, rel=1e-12)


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
    assert slow_sizing.loop.rz == pytest.approx(1.15 * opamp.RZ_OHMS)
    assert slow_sizing.pm_drifted < slow_sizing.pm
    assert slow_sizing.supply == pytest.approx(15.44e-6, rel=0.01)


# CHECKS
def test_all_pass_at_the_slow_figures(slow_sizing):
    assert all(item.passed for item in checks(corners_of(slow_sizing), SPEC))


def test_missing_corner_fails(slow_sizing):
    found = corners_of(slow_sizing)
    del found["fast"]
    result = checks(found, SPEC)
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
def test_corner_checks_at_their_limits(slow_sizing, corner, prefix, fields, passed):
    result = check(checks(corners_of(slow_sizing, **{corner: fields(slow_sizing)}), SPEC), prefix)
    assert result.passed is passed
    if not passed:
        assert result.where == f"worst corner {corner}"


def offset_case(sizing, bound):
    return {"systematic_offset": bound - opamp.OFFSET_SIGMAS * sizing.offset_sigma}


@pytest.mark.parametrize("prefix, fields, passed", [
    ("3 |systematic offset|", lambda sizing: offset_case(sizing, 5.001e-3), False),
    ("3 |systematic offset|", lambda sizing: offset_case(sizing, 4.999e-3), True),
    ("4 phase margin", lambda sizing: {"pm_drifted": 54.9}, False),
    ("4 phase margin", lambda sizing: {"pm_drifted": 55.1}, True),
    ("loaded UGF", lambda sizing: {"ugf": 3.199e6}, False),
    ("loaded UGF", lambda sizing: {"ugf": 3.201e6}, True),
])
def test_slow_checks_at_their_limits(slow_sizing, prefix, fields, passed):
    assert check(checks(corners_of(slow_sizing, slow=fields(slow_sizing)), SPEC), prefix).passed is passed
    assert check(checks(corners_of(slow_sizing, fast=fields(slow_sizing)), SPEC), prefix).passed


def test_density_needs_the_exact_ratio():
    assert density_check({"M3": 5, "M4": 5, "M6": 20}, {"M8": 4, "M5": 10, "M7": 20}).passed
    assert not density_check({"M3": 5, "M4": 5, "M6": 21}, {"M8": 4, "M5": 10, "M7": 20}).passed
    assert not density_check({"M3": 5, "M4": 5, "M6": 20}, {"M8": 4, "M5": 10, "M7": 21}).passed


def test_failed_look_ups_fail_the_command(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert opamp.main(["--out", str(tmp_path)]) == 1
    printed = capsys.readouterr().out
    assert "FAIL  look-up at slow" in printed and "PASS" not in printed


def test_missing_ngspice_fails_the_command(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert opamp.main(["--out", str(tmp_path)]) == 1
    assert "ngspice is not on PATH" in capsys.readouterr().out


# NGSPICE
def test_hand_flicker_against_noise_analysis(tmp_path):
    corner = spice.corners()["slow"]
    lookup = opamp.look_up(corner, opamp.kit_root(), tmp_path / "slow")
    pair = lookup.points["sized"]["M1"]
    density = opamp.gate_noise(corner, opamp.kit_root(), tmp_path / "noise", {"M1": pair}, 100.0)["M1"]
    hand = opamp.gate_density(lookup.cards["M1"], pair, 4, opamp.kelvin(corner), 100.0)
    assert hand == pytest.approx(density ** 2, rel=0.25)
    assert opamp.flicker_density(lookup.cards["M1"], pair, 4, opamp.kelvin(corner), 100.0) > 0.9 * hand


def test_whole_sizing(tmp_path, capsys):
    assert opamp.main(["--out", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "FAIL" not in printed
    assert printed.count("PASS") == 9
    assert (tmp_path / "slow" / "noise" / "deck.log").is_file()
