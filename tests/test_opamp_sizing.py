import copy
import json
import math
import re
from dataclasses import replace
from pathlib import Path

import jinja2
import pytest

from lualoopcells import opamp_figures, spice
from lualoopcells.kit import kit_root
from lualoopcells.netlist import TEMPLATES
from lualoopcells.sizing.opamp import cards, hand, lookups, report
from lualoopcells.sizing.opamp.cards import Card, Mim
from lualoopcells.sizing.opamp.checks import (Limits, checks, corner_check, density_check, limits,
                                              replica_density_check, set_check, worst)
from lualoopcells.sizing.opamp.hand import Load, Loop
from lualoopcells.sizing.opamp.lookups import Lookup
from lualoopcells.sizing.opamp.record import NULLING_MODELS, RECORD, load_record, transistors
from lualoopcells.sizing.opamp.rules import (FEED_HEADROOM_MIN, OFFSET_SIGMAS, OVERDRIVE_AIM, OVERDRIVE_SIGMAS, SETS,
                                             SINK_HEADROOM_MIN, TRACKING_MAX, SizingError)

CASES = Path(__file__).resolve().parent / "cases" / "opamp"
# Cut from build/sizing/slow/operating_point/deck.log of a make sizing run with the replica and Mz
# in the look-up deck; its first line says which lines were kept.
SLOW_LOG = CASES / "slow_operating_point.log"
SLOW = spice.Corner("slow", "ss", 1.62, 125.0, "high")
SPEC = Limits(noise_max=30e-6, ugf_min=3.2e6, pm_min=55.0, supply_max=30e-6, offset_max=5e-3)

# CARDS OF THE KIT'S BINS
PAIR_CARD = Card("nshort_model.3", toxe=4.148e-9, epsrox=3.9, fnoimod=1, noia=2.5e42, noib=0, noic=0, ef=0.84,
                 em=4.1e7, kf=0, af=1, lintnoi=-1e-7)
LOAD_CARD = Card("pshort_model.36", toxe=4.23e-9, epsrox=3.9, fnoimod=1, noia=1.5e42, noib=0, noic=0, ef=1.0,
                 em=4.1e7, kf=0, af=1, lintnoi=-2e-7)
INTEGRATOR = Load(c1_units=16, c1_unit=(10.0, 10.0), r1=2e6, r_load=2e6 / 3, wiring=1e-12, dac_peak=2e-6)
# sw_mm_vth0 of models_global.spice, V um
KIT_MISMATCH = {"sky130_fd_pr__nfet_01v8": 3.356e-3, "sky130_fd_pr__nfet_01v8_lvt": 5.456e-3,
                "sky130_fd_pr__pfet_01v8": 5.856e-3}


@pytest.fixture(scope="module")
def committed():
    return load_record()


@pytest.fixture
def record(committed):
    return copy.deepcopy(committed)


@pytest.fixture(scope="module")
def slow_lookup(committed):
    log, kinds = SLOW_LOG.read_text(), lookups.models(committed)
    return Lookup(SLOW, lookups.points(log), lookups.nodes(log), transistors(committed), kinds,
                  {"M1": PAIR_CARD, "M3": LOAD_CARD}, {name: KIT_MISMATCH[model] for name, model in kinds.items()},
                  Mim(2.23e-15, 0.245), {"M1": 852.4e-9, "M3": 2195e-9})


@pytest.fixture(scope="module")
def slow_sizing(slow_lookup, committed):
    return hand.size(slow_lookup, INTEGRATOR, committed)


@pytest.fixture(scope="module")
def slow_run(tmp_path_factory):
    return lookups.look_up(spice.corners()["slow"], kit_root(), tmp_path_factory.mktemp("slow"))


def corners_of(sizing, **changes):
    """The three corners from one sizing, with one corner's figures changed."""
    found = {name: replace(sizing, corner=replace(sizing.corner, name=name)) for name in ("typical", "slow", "fast")}
    for name, fields in changes.items():
        found[name] = replace(found[name], **fields)
    return found


def with_replica(sizing, group, **fields):
    """The sizing with one bias set's replica figures changed."""
    return {"replica": dict(sizing.replica, **{group: replace(sizing.replica[group], **fields)})}


def with_point(lookup, group, name, **fields):
    points = dict(lookup.points)
    points[group] = dict(points[group], **{name: replace(points[group][name], **fields)})
    return replace(lookup, points=points)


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
    assert "rz" not in committed and committed["nulling"]["model"] in NULLING_MODELS


def test_one_cc_unit_fails_the_phase_margin(slow_lookup, slow_sizing, record):
    units = record["cc"]["units"]
    record["cc"]["units"] = 1
    single = hand.size(slow_lookup, INTEGRATOR, record)
    assert single.loop.cc == pytest.approx(slow_sizing.loop.cc / units)
    assert single.pm < SPEC.pm_min < slow_sizing.pm
    assert not check(checks(corners_of(single), SPEC, record), "4 phase margin").passed


def test_loop_takes_rz_from_mz_at_each_set(slow_lookup, slow_sizing, committed):
    gds = {group: slow_lookup.points[group]["MZ"].gds for group in SETS}
    assert slow_sizing.loop.rz == pytest.approx(1 / gds["sized"], rel=1e-12)
    assert slow_sizing.replica["supply"].rz == pytest.approx(1 / gds["supply"], rel=1e-12)
    assert slow_sizing.rz_gm6 == pytest.approx(slow_lookup.points["sized"]["M6"].gm / gds["sized"], rel=1e-12)
    halved = hand.size(with_point(slow_lookup, "sized", "MZ", gds=gds["sized"] / 2), INTEGRATOR, committed)
    assert halved.loop.rz == pytest.approx(2 / gds["sized"], rel=1e-12)
    assert halved.pm != pytest.approx(slow_sizing.pm, abs=0.1) and halved.pm_high == slow_sizing.pm_high
    assert check(checks(corners_of(slow_sizing), SPEC, committed), "4 phase margin").label.startswith(
        "4 phase margin at the slow and fast corners, Rz = 1/gds of Mz")


def test_first_stage_node_carries_mz(slow_lookup, slow_sizing):
    sized = slow_lookup.points["sized"]
    without = sized["M1"].drain + sized["M3"].drain + sized["M6"].gate
    assert slow_sizing.loop.first == pytest.approx(without + sized["MZ"].drain, rel=1e-12)
    assert 0.03 < sized["MZ"].drain / without < 0.15


def test_density_check_follows_the_record(slow_sizing, record):
    assert check(checks(corners_of(slow_sizing), SPEC, record), "3 M6 at").passed
    record["load"]["units"]["M6"] += 4
    found = check(checks(corners_of(slow_sizing), SPEC, record), "3 M6 at")
    assert not found.passed and "M6/M4 units 28/5" in found.detail


@pytest.mark.parametrize("damage", [
    lambda record: record["load"]["units"].__setitem__("M6", record["load"]["units"]["M6"] + 4),
    lambda record: record["nulling"]["units"].__setitem__("MZ", record["nulling"]["units"]["MZ"] + 1),
    lambda record: record["sink"].__setitem__("units", record["sink"]["units"] + 1),
    lambda record: record["nulling"].__setitem__(
        "model", next(model for model in NULLING_MODELS if model != record["nulling"]["model"])),
])
def test_look_up_of_other_devices_is_refused(slow_lookup, record, damage):
    damage(record)
    with pytest.raises(SizingError, match="other device sizes or models"):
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


def test_compensation_capacitor(committed, record):
    cc = committed["cc"]
    # The kit's MiM grows by 0.15 um each way at nominal and by 0.245 um at this corner.
    nominal = cc["units"] * 2e-15 * (cc["unit_w"] + 0.15) * (cc["unit_l"] + 0.15)
    corner = cc["units"] * 2.23e-15 * (cc["unit_w"] + 0.245) * (cc["unit_l"] + 0.245)
    assert hand.cc_farads(committed) == pytest.approx(nominal, rel=1e-9)
    assert hand.cc_farads(committed, Mim(2.23e-15, 0.245)) == pytest.approx(corner, rel=1e-9)
    record["cc"]["units"] = 1
    assert hand.cc_farads(record) == pytest.approx(hand.cc_farads(committed) / cc["units"], rel=1e-12)


# WORST CORNER
@pytest.mark.parametrize("values", [{"slow": 1.0, "fast": 2.0}, {"fast": 2.0, "slow": 1.0}])
def test_worst_picks_by_value_in_both_orders(values):
    assert worst(values, highest=True) == ("fast", 2.0)
    assert worst(values, highest=False) == ("slow", 1.0)
    assert corner_check("x", values, 1.5, True, "V").where == "worst corner fast"
    assert corner_check("x", values, 1.5, False, "V").where == "worst corner slow"


@pytest.mark.parametrize("values", [{("slow", "sized"): 1.0, ("fast", "supply"): 2.0},
                                    {("fast", "supply"): 2.0, ("slow", "sized"): 1.0}])
def test_set_check_names_the_worst_corner_and_bias_in_both_orders(values):
    sized, supply = (f"{SETS[group] * 1e6:g}" for group in ("sized", "supply"))
    assert set_check("x", values, 1.5, True, "V").where == f"worst corner fast, ibias {supply} uA"
    assert set_check("x", values, 1.5, False, "V").where == f"worst corner slow, ibias {sized} uA"
    assert set_check("x", values, 1.5, True, "V").value == 2.0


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
    ("sized_m1_gm = 2.6710474289e-05", "sized_m1_gm = 1.2e-0x"),
    ("sized_m1_gm = 2.6710474289e-05", ""),
    ("sized_m1_gm = 2.6710474289e-05", "sized_m1_gm = 1.2e-"),
    ("sized_m1_gm = 2.6710474289e-05", "sized_m1_gm = -2.6710474289e-05"),
    ("sized_m1_gm = 2.6710474289e-05", "sized_m1_gm = 2.6710474289e-05\nsized_m1_gm = 2.6710474289e-05"),
    ("supply_m9_id = 2.7071", "supply_m9_id = -2.7071"),
])
def test_garbled_or_missing_figure_raises(old, new):
    log = SLOW_LOG.read_text()
    assert old in log
    with pytest.raises(spice.SpiceError):
        lookups.points(log.replace(old, new))


MZ_GDS = "sized_mz_gds = 2.2586310812e-05"


@pytest.mark.parametrize("new", ["", "sized_mz_gds = 2.25x6e-05", "sized_mz_gds = 0.0000000000e+00",
                                 "sized_mz_gds = -2.2586310812e-05"])
def test_mz_without_a_conductance_raises(new):
    log = SLOW_LOG.read_text()
    assert MZ_GDS in log
    with pytest.raises(spice.SpiceError, match="sized_mz_gds|Mz|MZ"):
        lookups.points(log.replace(MZ_GDS, new))


def test_mz_reads_without_current(slow_lookup):
    mz = slow_lookup.points["sized"]["MZ"]
    assert abs(mz.id) < 1e-12 and abs(mz.vds) < 1e-6 and mz.gds > 0


@pytest.mark.parametrize("old, new", [("supply_v_rep = 6.", "supply_v_rep = x."), ("sized_v_vz = ", "sized_vz = ")])
def test_garbled_or_missing_node_raises(old, new):
    log = SLOW_LOG.read_text()
    assert old in log
    with pytest.raises(spice.SpiceError):
        lookups.nodes(log.replace(old, new))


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
    assert cards.mismatch_coefficient(text, "sky130_fd_pr__nfet_01v8_lvt") == 9.9e-3
    with pytest.raises(SizingError):
        cards.mismatch_coefficient(text, cards.PFET)
    cap = ".param sw_cap_mim_ca = {2e-15+corner_factor*2.3e-16} + process_mc_factor*MC_PR_SWITCH\n"
    assert cards.corner_parameter(cap, "sw_cap_mim_ca", 1.0) == pytest.approx(2.23e-15)


@pytest.mark.parametrize("text", [
    "+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-03 ;  Nmos VT\n",
    "+ sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt = 5.4x6e-03 ;  Nmos LowVt VT\n",
    "+ sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt = 0 ;  Nmos LowVt VT\n",
    "+ sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt = -5.456e-03 ;  Nmos LowVt VT\n",
    "+ sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt = 5.456e-03\n+ sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt = 5.456e-03\n",
])
def test_missing_or_garbled_mismatch_coefficient_raises(text):
    with pytest.raises(SizingError, match="sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt"):
        cards.mismatch_coefficient(text, "sky130_fd_pr__nfet_01v8_lvt")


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
    assert slow_sizing.dc_gain_db == pytest.approx(67.3, abs=0.3)
    assert slow_sizing.ugf == pytest.approx(3.65e6, rel=0.02)
    assert slow_sizing.pm_high < slow_sizing.pm
    assert slow_sizing.supply == pytest.approx(20.03e-6, rel=0.01)


def test_slow_replica_figures(slow_sizing, slow_lookup):
    for group in SETS:
        replica, nodes, points = slow_sizing.replica[group], slow_lookup.nodes[group], slow_lookup.points[group]
        assert replica.tracking == pytest.approx(nodes["rep"] - nodes["first"], abs=1e-12)
        assert replica.overdrive == pytest.approx(points["MZ"].vgs - points["MZ"].vth, abs=1e-12)
        assert replica.feed == pytest.approx(abs(points["M12"].vds) - abs(points["M12"].vdsat), abs=1e-12)
        assert replica.sink == pytest.approx(points["M9"].vds - points["M9"].vdsat, abs=1e-12)

        # Mz's source and drain sit at first, and its gate is M10's, one VGS above rep.
        assert nodes["vz"] - nodes["first"] == pytest.approx(points["MZ"].vgs, abs=1e-3)
        assert nodes["vz"] - nodes["rep"] == pytest.approx(points["M10"].vgs, abs=1e-3)
        assert points["M9"].id == pytest.approx(points["M11"].id + points["M12"].id, rel=1e-3)
        assert replica.drive == hand.drive_sigmas(points, slow_lookup.devices, slow_lookup.mismatch)
    supply = slow_lookup.points["supply"]
    assert slow_sizing.supply == pytest.approx(SETS["supply"] + supply["M5"].id + supply["M7"].id + supply["M9"].id)


def test_gate_drive_sigma_by_hand(slow_lookup, slow_sizing, committed):
    sized = slow_lookup.points["sized"]
    operating = dict(sized, M10=replace(sized["M10"], id=0.8e-6, gm=10e-6),
                     M11=replace(sized["M11"], id=1.0e-6, gm=10e-6), M12=replace(sized["M12"], id=0.8e-6, gm=8e-6),
                     M9=replace(sized["M9"], id=1.8e-6, gm=22.5e-6))
    drive = hand.drive_sigmas(operating, transistors(committed), slow_lookup.mismatch)

    # W L in um2: Mz 3 x 0.7 x 1.9 = 3.99, M10 1.33, M11 and M12 3 x 0.65 x 1.8 = 3.51, M6 28.08,
    # M3 5.85, M9 6 x 0.5 x 2 = 6, M8 4
    # Mz/M10: 5.456 mV um sqrt(1/3.99 + 1/1.33) = 5.4628 mV
    # M11/M6: 5.856 sqrt(1/3.51 + 1/28.08) = 3.3153 mV
    # M12/M3: 5.856 sqrt(1/3.51 + 1/5.85) = 3.9537 mV, at gm/Id 10 a current error of 3.9537%, which
    # moves V(rep) by 0.8/1.0 of it over M11's gm/Id of 10 and M10's VGS by all of it over 12.5:
    # 3.9537 x 10 x (0.08 + 0.08) = 6.3260 mV
    # M9/M8: 3.356 sqrt(1/6 + 1/4) = 2.1663 mV, 2.1663 x 12.5 x 1.8/1.0 / 10 = 4.8741 mV
    # sigma: sqrt(5.4628^2 + 3.3153^2 + 6.3260^2 + 4.8741^2) = 10.228 mV
    assert drive == pytest.approx({"Mz/M10": 5.4628e-3, "M11/M6": 3.3153e-3, "M12/M3": 6.3260e-3,
                                   "M9/M8": 4.8741e-3}, rel=1e-4)
    replica = replace(slow_sizing.replica["sized"], overdrive=0.1, drive=drive)
    assert replica.sigma == pytest.approx(10.228e-3, rel=1e-4)
    assert replica.overdrive_sigmas == pytest.approx(0.1 / 10.228e-3, rel=1e-4)


@pytest.mark.parametrize("name", ["MZ", "M10", "M11", "M6", "M12", "M3", "M9", "M8", "M1"])
def test_missing_mismatch_coefficient_fails(slow_lookup, committed, name):
    mismatch = {device: value for device, value in slow_lookup.mismatch.items() if device != name}
    with pytest.raises(SizingError, match=f"no threshold mismatch coefficient for {name}$"):
        hand.size(replace(slow_lookup, mismatch=mismatch), INTEGRATOR, committed)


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


@pytest.mark.parametrize("corner", ["typical", "fast"])
@pytest.mark.parametrize("group", ["sized", "supply"])
@pytest.mark.parametrize("prefix, fields, passed", [
    ("7 replica tracking", {"rep": 0.6 + TRACKING_MAX + 1e-5, "first": 0.6}, False),
    ("7 replica tracking", {"rep": 0.6 - TRACKING_MAX - 1e-5, "first": 0.6}, False),
    ("7 replica tracking", {"rep": 0.6 + TRACKING_MAX - 1e-5, "first": 0.6}, True),
    ("7 replica tracking", {"rep": 0.6 - TRACKING_MAX + 1e-5, "first": 0.6}, True),
    ("9 feed headroom", {"feed": FEED_HEADROOM_MIN - 1e-4}, False),
    ("9 feed headroom", {"feed": FEED_HEADROOM_MIN + 1e-4}, True),
    ("9 sink headroom", {"sink": SINK_HEADROOM_MIN - 1e-4}, False),
    ("9 sink headroom", {"sink": SINK_HEADROOM_MIN + 1e-4}, True),
])
def test_replica_checks_at_their_limits(slow_sizing, committed, corner, group, prefix, fields, passed):
    result = check(checks(corners_of(slow_sizing, **{corner: with_replica(slow_sizing, group, **fields)}), SPEC,
                          committed), prefix)
    assert result.passed is passed
    if not passed:
        assert result.where == f"worst corner {corner}, ibias {SETS[group] * 1e6:g} uA"


@pytest.mark.parametrize("corner", ["typical", "fast"])
@pytest.mark.parametrize("group", ["sized", "supply"])
@pytest.mark.parametrize("step, passed", [(-1e-4, False), (1e-4, True)])
def test_overdrive_check_at_its_limit(slow_sizing, committed, corner, group, step, passed):
    limit = OVERDRIVE_SIGMAS * slow_sizing.replica[group].sigma
    changed = with_replica(slow_sizing, group, overdrive=limit + step)
    result = check(checks(corners_of(slow_sizing, **{corner: changed}), SPEC, committed), "8 Mz overdrive")
    assert result.passed is passed and result.unit == "sigma"
    if not passed:
        assert result.where == f"worst corner {corner}, ibias {SETS[group] * 1e6:g} uA"


@pytest.mark.parametrize("share, passed", [(1.001, False), (0.999, True)])
def test_overdrive_check_follows_the_sigma(slow_sizing, committed, share, passed):
    replica = slow_sizing.replica["supply"]
    scale = replica.overdrive / (OVERDRIVE_SIGMAS * replica.sigma) * share
    drive = {pair: value * scale for pair, value in replica.drive.items()}
    changed = with_replica(slow_sizing, "supply", drive=drive)
    result = check(checks(corners_of(slow_sizing, fast=changed), SPEC, committed), "8 Mz overdrive")
    assert result.passed is passed
    assert result.value == pytest.approx(OVERDRIVE_SIGMAS / share, rel=1e-9)


@pytest.mark.parametrize("low, lower", [
    (("typical", "sized"), ("fast", "supply")),
    (("fast", "supply"), ("typical", "sized")),
    (("fast", "sized"), ("fast", "supply")),
    (("fast", "supply"), ("fast", "sized")),
])
def test_overdrive_check_names_the_worst_in_both_orders(slow_sizing, committed, low, lower):
    sizings = corners_of(slow_sizing)
    for (corner, group), sigmas in ((low, 5.9), (lower, 5.8)):
        overdrive = sigmas * sizings[corner].replica[group].sigma
        sizings[corner] = replace(sizings[corner], **with_replica(sizings[corner], group, overdrive=overdrive))
    result = check(checks(sizings, SPEC, committed), "8 Mz overdrive")
    assert not result.passed and result.value == pytest.approx(5.8, rel=1e-9)
    assert result.where == f"worst corner {lower[0]}, ibias {SETS[lower[1]] * 1e6:g} uA"


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_overdrive_aim_names_the_least_in_both_orders(slow_sizing, order):
    overdrives = {"slow": {"sized": 0.152, "supply": 0.192}, "fast": {"sized": 0.102, "supply": 0.072}}
    sizings = {}
    for name in order:
        sizing = replace(slow_sizing, corner=replace(slow_sizing.corner, name=name))
        for group, overdrive in overdrives[name].items():
            sizing = replace(sizing, **with_replica(sizing, group, overdrive=overdrive))
        sizings[name] = sizing
    line = report.overdrive_aim(sizings)
    supply = f"{SETS['supply'] * 1e6:g}"
    assert line.strip() == f"Mz overdrive at fast, ibias {supply} uA: 0.072 V, the least of the corners, aim 0.15 V"
    assert OVERDRIVE_AIM == 0.15 and "PASS" not in line and "FAIL" not in line


def offset_case(sizing, bound):
    return {"systematic_offset": bound - OFFSET_SIGMAS * sizing.offset_sigma}


@pytest.mark.parametrize("prefix, fields, passed", [
    ("3 |systematic offset|", lambda sizing: offset_case(sizing, 5.001e-3), False),
    ("3 |systematic offset|", lambda sizing: offset_case(sizing, 4.999e-3), True),
    ("loaded UGF", lambda sizing: {"ugf": 3.199e6}, False),
    ("loaded UGF", lambda sizing: {"ugf": 3.201e6}, True),
])
def test_slow_checks_at_their_limits(slow_sizing, committed, prefix, fields, passed):
    assert check(checks(corners_of(slow_sizing, slow=fields(slow_sizing)), SPEC, committed), prefix).passed is passed
    assert check(checks(corners_of(slow_sizing, fast=fields(slow_sizing)), SPEC, committed), prefix).passed


@pytest.mark.parametrize("corner", ["slow", "fast"])
@pytest.mark.parametrize("field, group", [("pm", "sized"), ("pm_high", "supply")])
@pytest.mark.parametrize("margin, passed", [(54.99, False), (55.01, True)])
def test_phase_margin_at_its_limit(slow_sizing, committed, corner, field, group, margin, passed):
    result = check(checks(corners_of(slow_sizing, **{corner: {field: margin}}), SPEC, committed), "4 phase margin")
    assert result.passed is passed
    if not passed:
        assert result.where == f"worst corner {corner}, ibias {SETS[group] * 1e6:g} uA"


def test_phase_margin_leaves_the_typical_corner_to_the_benches(slow_sizing, committed):
    assert check(checks(corners_of(slow_sizing, typical={"pm": 40.0, "pm_high": 40.0}), SPEC, committed),
                 "4 phase margin").passed


def test_phase_margin_needs_the_fast_corner(slow_sizing, committed):
    found = checks(corners_of(slow_sizing), SPEC, committed, ("typical", "slow"))
    assert len(found) == 1 and not found[0].passed and "fast" in found[0].detail


def test_density_needs_the_exact_ratio():
    assert density_check({"M3": 5, "M4": 5, "M6": 20}, {"M8": 4, "M5": 10, "M7": 20}).passed
    assert not density_check({"M3": 5, "M4": 5, "M6": 21}, {"M8": 4, "M5": 10, "M7": 20}).passed
    assert not density_check({"M3": 5, "M4": 5, "M6": 20}, {"M8": 4, "M5": 10, "M7": 21}).passed


LOAD_UNITS = {"M3": 5, "M4": 5, "M6": 20, "M11": 3, "M12": 3}
MIRROR_UNITS = {"M8": 4, "M5": 10, "M7": 20}


@pytest.mark.parametrize("load, sink, mirror, passed", [
    ({}, 6, {}, True),
    ({}, 5, {}, False),
    ({}, 7, {}, False),
    ({"M11": 2}, 6, {}, False),
    ({"M11": 4}, 6, {}, False),
    ({"M12": 4}, 6, {}, False),
    ({"M12": 4}, 7, {}, True),
    ({"M6": 24}, 6, {}, False),
    ({}, 6, {"M8": 5}, True),
    ({}, 6, {"M5": 12}, False),
    ({}, 6, {"M7": 24}, False),
])
def test_replica_density_needs_the_exact_ratio(load, sink, mirror, passed):
    found = replica_density_check(dict(LOAD_UNITS, **load), sink, dict(MIRROR_UNITS, **mirror))
    assert found.passed is passed
    assert found.label == "6 M11 at M6's current density"
    assert ("unequal" in found.detail) is not passed


def test_replica_density_follows_the_record(slow_sizing, record):
    assert check(checks(corners_of(slow_sizing), SPEC, record), "6 M11 at").passed
    record["sink"]["units"] += 1
    found = check(checks(corners_of(slow_sizing), SPEC, record), "6 M11 at")
    assert not found.passed and "unequal" in found.detail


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
def test_hand_flicker_against_noise_analysis(tmp_path, slow_run):
    corner, lookup = slow_run.corner, slow_run
    pair = lookup.points["sized"]["M1"]
    density = lookups.gate_noise(corner, kit_root(), tmp_path / "noise", lookup.devices, {"M1": pair}, 100.0)["M1"]
    by_hand = hand.gate_density(lookup.cards["M1"], pair, 4, hand.kelvin(corner), 100.0)
    assert by_hand == pytest.approx(density ** 2, rel=0.25)
    assert hand.flicker_density(lookup.cards["M1"], pair, 4, hand.kelvin(corner), 100.0) > 0.9 * by_hand


def test_kit_mismatch_of_each_device(slow_run):
    assert slow_run.mismatch == {name: KIT_MISMATCH[model] for name, model in slow_run.models.items()}


def test_kit_without_the_lvt_coefficient_fails_the_command(tmp_path, monkeypatch, capsys):
    read = cards.mismatch_coefficient

    def without_lvt(text, model):
        return read(text.replace("sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt", "sw_mm_vth0_removed"), model)

    monkeypatch.setattr(lookups, "mismatch_coefficient", without_lvt)
    assert report.main(["--out", str(tmp_path)]) == 1
    printed = capsys.readouterr().out
    assert "FAIL  look-up at fast: the kit gives sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt 0 times, not once" in printed
    assert "PASS  8" not in printed


def test_mz_resistance_against_a_drain_step(tmp_path, slow_run):
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader([TEMPLATES, CASES]),
                                     undefined=jinja2.StrictUndefined)
    for group in SETS:
        nodes = slow_run.nodes[group]
        deck = environment.get_template("nulling_step.sp.j2").render(
            header=spice.header(slow_run.corner, kit_root()), device=slow_run.devices["MZ"],
            model=slow_run.models["MZ"], gate=nodes["vz"], source=nodes["first"], step=1e-3)
        ohms = spice.figures(spice.run(deck, tmp_path / group), ["step_ohms"])["step_ohms"]
        assert 1 / slow_run.points[group]["MZ"].gds == pytest.approx(ohms, rel=0.01)


def test_whole_sizing(tmp_path, capsys):
    assert report.main(["--out", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "FAIL" not in printed
    assert printed.count("PASS") == 14
    assert printed.count("sigma of Mz's gate drive, VGS - Vth") == 6
    assert "PASS  8 Mz overdrive over the sigma of its gate drive error" in printed
    assert "the least of the corners, aim 0.15 V" in printed.split("CHECKS")[1]
    assert (tmp_path / "slow" / "noise" / "deck.log").is_file()


def test_whole_sizing_of_one_cc_unit(tmp_path, capsys, record):
    record["cc"]["units"] = 1
    assert report.main(["--record", str(write_record(tmp_path, record)), "--out", str(tmp_path / "runs")]) == 1
    printed = capsys.readouterr().out
    assert printed.count("FAIL") == 1 and "FAIL  4 phase margin" in printed


# OVERDRIVE TRIALS
# record: its changes from the committed one, the checks it fails, its least overdrive of Mz (V)
TRIALS = {
    "overdrive_nfet.json": ({"nulling": {"model": "sky130_fd_pr__nfet_01v8"}}, ("9 feed headroom",), 0.078),
    "overdrive_narrow.json": ({"nulling": {"unit_w": 0.42}}, ("9 feed headroom",), 0.110),
    "overdrive_feed.json": ({"load": {"units": {"M12": 5}}, "sink": {"units": 8}},
                            ("7 replica tracking", "9 feed headroom"), 0.102),
}


def merged(record, changes):
    for key, value in changes.items():
        record[key] = merged(record[key], value) if isinstance(value, dict) else value
    return record


def without_note(record):
    return {key: value for key, value in record.items() if key != "note"}


@pytest.mark.parametrize("name", TRIALS)
def test_overdrive_trial(tmp_path, capsys, committed, name):
    changes, failing, least = TRIALS[name]
    trial = load_record(CASES / name)
    assert trial["note"].startswith("trial of the overdrive aim")
    assert without_note(trial) == without_note(merged(copy.deepcopy(committed), changes))

    assert report.main(["--record", str(CASES / name), "--out", str(tmp_path)]) == 1
    printed = capsys.readouterr().out.split("CHECKS")[1]
    results = re.findall(r"^(PASS|FAIL)  (.*)$", printed, re.M)
    failed = sorted(label for result, label in results if result == "FAIL")
    assert len(results) == 14 and len(failed) == len(failing), failed
    for prefix, label in zip(failing, failed):
        assert label.startswith(prefix) and f"(worst corner slow, ibias {SETS['supply'] * 1e6:g} uA)" in label

    # The aim is held only with every check passing, which no trial does.
    found = re.findall(r"Mz overdrive at (\w+), ibias ([0-9.]+) uA: ([0-9.]+) V, the least", printed)
    assert len(found) == 1
    corner, ibias, overdrive = found[0]
    assert (corner, ibias) == ("fast", f"{SETS['sized'] * 1e6:g}")
    assert float(overdrive) == pytest.approx(least, abs=2e-3)
    assert float(overdrive) < OVERDRIVE_AIM and failed


# OP-AMP FIGURES
def test_replica_figures_by_corner_and_bias(slow_sizing):
    changed = with_replica(slow_sizing, "supply", overdrive=0.1234, rep=0.6, first=0.6021, feed=0.0456, sink=0.4321)
    sizings = corners_of(slow_sizing, fast=changed)
    table = opamp_figures.replica_table(tuple(sizings), opamp_figures.Hand({}, sizings, []))
    rows = opamp_figures.read_table(f"## Replica\n\n{table}\n", "Replica")
    biases = [f"{ibias * 1e6:g}" for ibias in SETS.values()]
    assert [(item["Corner"], item["ibias (uA)"]) for item in rows] == [
        (corner, ibias) for corner in ("typical", "slow", "fast") for ibias in biases]

    for item, group in zip(rows[2:4], SETS):
        replica, gm6 = slow_sizing.replica[group], slow_sizing.points[group]["M6"].gm
        assert item["Rz (kohm)"] == f"{replica.rz / 1e3:.1f}" and item["Rz gm6"] == f"{replica.rz * gm6:.2f}"
        assert item["Gate drive sigma (mV)"] == f"{replica.sigma * 1e3:.2f}"
    assert rows[2]["Rz gm6"] == f"{slow_sizing.rz_gm6:.2f}"

    fast = sizings["fast"].replica["supply"]
    assert rows[5] == {"Corner": "fast", "ibias (uA)": biases[1], "Rz (kohm)": f"{fast.rz / 1e3:.1f}",
                       "Rz gm6": f"{fast.rz * slow_sizing.points['supply']['M6'].gm:.2f}", "Mz overdrive (V)": "0.123",
                       "Gate drive sigma (mV)": f"{fast.sigma * 1e3:.2f}",
                       "Overdrive (sigma)": f"{0.1234 / fast.sigma:.2f}", "V(rep) - V(first) (mV)": "-2.10",
                       "Feed headroom (V)": "0.046", "Sink headroom (V)": "0.432"}
    assert rows[4]["Mz overdrive (V)"] == f"{slow_sizing.replica['sized'].overdrive:.3f}"


STEP_RUN = opamp_figures.Run("step", "slow", opamp_figures.LOW)


def step_log(**changes):
    found = dict({name: 1e-6 for name in opamp_figures.FIGURES["step"]}, trim_code=5, **changes)
    return "".join(f"{name} = {value}\n" for name, value in found.items() if value is not None)


def test_step_figures_of_mz():
    bench = {STEP_RUN: opamp_figures.read_figures(step_log(mz_overdrive_min_v=0.0712, mz_triode_margin_min_v=0.0404),
                                                  STEP_RUN, 5),
             replace(STEP_RUN, corner="fast"): opamp_figures.read_figures(
                 step_log(mz_overdrive_min_v=0.0381, mz_triode_margin_min_v=0.0084), STEP_RUN, 5)}
    rows = opamp_figures.read_table(f"## Step\n\n{opamp_figures.step_table(('slow', 'fast'), bench)}\n", "Step")
    assert [(item["Corner"], item["Mz overdrive least (V)"], item["Mz margin to saturation least (V)"])
            for item in rows] == [("slow", "0.071", "0.040"), ("fast", "0.038", "0.008")]


@pytest.mark.parametrize("name", ["mz_overdrive_min_v", "mz_triode_margin_min_v"])
@pytest.mark.parametrize("text", [None, "7.1e-0x", "7.1.2e-02", "nan"])
def test_step_figures_without_mz_fail(name, text):
    with pytest.raises(opamp_figures.FiguresError, match=name):
        opamp_figures.read_figures(step_log(**{name: text}), STEP_RUN, 5)
