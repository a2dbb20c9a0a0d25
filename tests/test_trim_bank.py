import re
import tomllib
from dataclasses import replace
from pathlib import Path

import pytest

from lualoopcells import benches, build, spice
from lualoopcells.cells import trim_bank
from lualoopcells.kit import kit_root
from lualoopcells.primitives.cells import SharedSource
from lualoopcells.primitives.finger_row import SD_LENGTH
from lualoopcells.primitives.record import RecordError
from lualoopcells.sizing import passives
from lualoopcells.sizing import trim_bank as sizing
from lualoopcells.sizing import trim_record
from lualoopcells.sizing.switches import TRIM_SWITCH

CONFIG = Path(__file__).resolve().parents[1] / "signoff" / "integrator.toml"
SLOW = spice.Corner("slow", "ss", 1.62, 125.0, "high")
THIRTEEN = {"step": 1.08, "taps": 13, "nominal": 6}


@pytest.fixture(scope="module")
def slow_bank(tmp_path_factory):
    corner = spice.corners()[sizing.SLOW]
    return sizing.look_up(corner, kit_root(), tmp_path_factory.mktemp("trim_bank"))


# TRIM RECORD
def test_committed_record_is_read():
    step, taps, nominal = trim_record.check(trim_record.load_record())
    assert step > 1 and taps >= 2 and 0 <= nominal < taps


@pytest.mark.parametrize("damage", [
    lambda r: r.pop("step"),
    lambda r: r.pop("nominal"),
    lambda r: r.__setitem__("step", "1.07"),
    lambda r: r.__setitem__("step", float("nan")),
    lambda r: r.__setitem__("step", 1.0),
    lambda r: r.__setitem__("step", 0.93),
    lambda r: r.__setitem__("taps", 1),
    lambda r: r.__setitem__("taps", 12.5),
    lambda r: r.__setitem__("taps", True),
    lambda r: r.__setitem__("nominal", -1),
    lambda r: r.__setitem__("nominal", 13),
    lambda r: r.__setitem__("nominal", 6.0),
    lambda r: r.__setitem__("step", 1.00001),
])
def test_bad_trim_record_is_refused(damage):
    record = dict(THIRTEEN)
    damage(record)
    with pytest.raises(RecordError, match="trim_bank"):
        trim_record.lengths(record)


def test_garbled_or_missing_trim_record_is_refused(tmp_path):
    path = tmp_path / "trim.json"
    path.write_text('{"step": 1.07, "taps": ')
    with pytest.raises(RecordError, match="cannot read"):
        trim_record.load_record(path)
    with pytest.raises(RecordError, match="cannot read"):
        trim_record.load_record(tmp_path / "missing.json")
    with pytest.raises(RecordError, match="table"):
        trim_record.check([1.07, 12, 4])


def test_build_stops_on_a_bad_trim_record_and_touches_nothing(tmp_path, monkeypatch, capsys):
    old = tmp_path / "spice" / "trim_bank.spice"
    old.parent.mkdir()
    old.write_text("last good view")
    monkeypatch.setattr(trim_record, "load_record", lambda: dict(THIRTEEN, nominal=13))
    assert build.main([str(tmp_path), "--cell", "ota"]) == 1
    assert "trim_bank: nominal" in capsys.readouterr().err
    assert [path.name for path in tmp_path.rglob("*") if path.is_file()] == ["trim_bank.spice"]
    assert old.read_text() == "last good view"


# STRING
@pytest.mark.parametrize("record", [None, THIRTEEN])
def test_every_tap_meets_its_target_by_the_kit_expression(record):
    record = record or trim_record.load_record()
    step, taps, nominal = trim_record.check(record)
    ohms = trim_record.tap_resistances(trim_record.lengths(record))
    # half a grid step of body, since each segment makes up the rounding of the ones before
    grid_error = passives.body_ohms_per_um() * passives.GRID / 2
    assert len(ohms) == taps
    for tap, found in enumerate(ohms):
        assert abs(found - passives.R1 * step ** (tap - nominal)) <= grid_error * 1.0001
    assert abs(ohms[nominal] - passives.R1) <= grid_error * 1.0001


def test_string_runs_from_vin_to_the_last_tap():
    text = trim_bank.netlist(THIRTEEN)
    segments = re.findall(r"^XR(\d+) (\S+) (\S+) vss sky130_fd_pr__res_xhigh_po_0p69 L=(\S+) m=1$", text, re.M)
    assert [(plus, minus) for _, plus, minus, _ in segments] == \
        [("vin", "tap0")] + [(f"tap{tap}", f"tap{tap + 1}") for tap in range(12)]
    assert [float(length) for *_, length in segments] == trim_record.lengths(THIRTEEN)
    assert f".subckt trim_bank vin sum {' '.join(f'trim{tap}' for tap in range(13))} vss" in text


# SWITCHES
def test_every_switch_joins_its_tap_to_sum():
    text = trim_bank.netlist(THIRTEEN)
    switches = re.findall(r"^XM(\d+) (\S+) (\S+) (\S+) (\S+) sky130_fd_pr__nfet_01v8 ", text, re.M)
    assert switches == [(str(tap), f"tap{tap}", f"trim{tap}", "sum", "vss") for tap in range(13)]


def test_sum_takes_the_inner_diffusion():
    # two fingers of 1.05 um: one source diffusion in the middle, a drain at each end
    device = SharedSource("M0", "tap0", "trim0", "sum", "vss", 2.1, 0.15, 2)
    assert device.source_junction == pytest.approx((1.05 * SD_LENGTH, 2 * (1.05 + SD_LENGTH)))
    assert device.drain_junction == pytest.approx((2.1 * SD_LENGTH, 4 * (1.05 + SD_LENGTH)))
    # four fingers: sources inside, three drains of which one is shared
    device = replace(device, w=4.0, nf=4)
    assert device.source_junction == pytest.approx((2 * SD_LENGTH, 4 * (1 + SD_LENGTH)))
    assert device.drain_junction == pytest.approx((3 * SD_LENGTH, 6 * (1 + SD_LENGTH)))


@pytest.mark.parametrize("field, value", [("fingers", 3), ("fingers", 0), ("w", 0.8), ("w", 2.105), ("l", 0.1),
                                          ("l", "short")])
def test_bad_switch_record_is_refused(field, value):
    with pytest.raises(RecordError, match="trim_bank switch"):
        trim_record.check_switch(dict(TRIM_SWITCH, **{field: value}))


# BENCH DECKS
@pytest.mark.parametrize("name", benches.BENCHES)
def test_every_deck_runs_at_the_nominal_code_and_names_it(name):
    values = benches.values()
    deck = benches.render(name)
    trim = values["trim"]
    assert f".param code={trim['nominal']}\n" in deck
    assert 'echo "trim_code = $&code"' in deck
    drivers = re.findall(r"^V(trim\d+) (trim\d+) 0 \{code==(\d+) \? vdd : 0\}$", deck, re.M)
    assert drivers == [(line, line, str(tap)) for tap, line in enumerate(trim["lines"])]
    elements = [line for line in deck.splitlines() if line.startswith("X")]
    banks = [line for line in elements if line.split()[-1] in ("trim_bank", "integrator")]
    assert banks and all(" ".join(trim["lines"]) in line for line in banks)
    assert not any(line.startswith("XR1") and "res_xhigh_po" in line for line in elements)


def test_step_slope_uses_the_nominal_tap():
    values = benches.values()
    trim = values["trim"]
    assert values["r1_ohms"] == trim["ohms"][trim["nominal"]]


def test_worst_code_rows_run_at_the_worst_code():
    rows = [row for row in tomllib.loads(CONFIG.read_text())["spec"] if row["name"].endswith("_worst_code")]
    assert len(rows) == 2
    assert all(row["at"]["code"] == sizing.WORST_CODE for row in rows)


# CHOICES
def made_up_bank(leakage=5e-12, drift=500.0, total=400e-12, capacitance=None):
    """A bank with the recorded switch alone, its figures as given."""
    mine = sizing.Candidate(TRIM_SWITCH["w"], TRIM_SWITCH["l"], TRIM_SWITCH["fingers"])
    switch = sizing.Switch(15e3, 15e3, 15e3 + drift, mine, leakage)
    capacitance = capacitance or {code: 70e-15 + (code == sizing.WORST_CODE) * 1e-15 for code in range(14)}
    return sizing.Bank(SLOW, (switch,), capacitance, {}, total, 100e3)


def check_named(found, prefix):
    matches = [item for item in found if item.label.startswith(prefix)]
    assert len(matches) == 1
    return matches[0]


@pytest.mark.parametrize("leakage, passed", [(9.99e-12, True), (10.01e-12, False)])
def test_leakage_just_past_the_limit(leakage, passed):
    assert check_named(sizing.checks(made_up_bank(leakage=leakage)), "one switch's leakage").passed is passed
    assert check_named(sizing.checks(made_up_bank(leakage=leakage)), "TRIM_SWITCH").passed is passed


@pytest.mark.parametrize("drift, passed", [(999.0, True), (1001.0, False)])
def test_drift_just_past_one_percent_of_the_step(drift, passed):
    assert check_named(sizing.checks(made_up_bank(drift=drift)), "on-resistance drift").passed is passed


@pytest.mark.parametrize("total, passed", [(0.999e-3 / passives.R1, True), (1.001e-3 / passives.R1, False)])
def test_offset_from_leakage_just_past_1_mv(total, passed):
    assert check_named(sizing.checks(made_up_bank(total=total)), "leakage on sum times R1").passed is passed


@pytest.mark.parametrize("capacitance, worst", [({0: 70e-15, 1: 71e-15}, 1), ({0: 71e-15, 1: 70e-15}, 0)])
def test_worst_code_in_both_orders(capacitance, worst):
    assert sizing.worst_code(capacitance) == worst
    found = sizing.checks(made_up_bank(capacitance=capacitance), worst=worst)
    assert check_named(found, "WORST_CODE").passed


def test_smallest_is_the_first_that_meets_both():
    small, large = sizing.Candidate(1.0, 0.15), sizing.Candidate(2.0, 0.15)
    switches = (sizing.Switch(20e3, 20e3, 25e3, small, 5e-12), sizing.Switch(15e3, 15e3, 15.5e3, large, 8e-12))
    bank = sizing.Bank(SLOW, switches, {0: 1e-15}, {}, 0.0, 100e3)
    assert sizing.smallest(bank).candidate == large
    assert sizing.smallest(replace(bank, switches=switches[:1])) is None


# LOG
def made_up_log(record=THIRTEEN, candidates=2, value="1e-12"):
    found = [sizing.Candidate(2.0, 0.15)] * candidates
    lines = []
    for name in sizing.names(found, record["taps"]):
        number = {"sweep_points": str(sizing.SWEEP_POINTS), "frequency_found": f"{sizing.FREQUENCY:g}"}.get(name, value)
        if name.endswith("_ron_vcm"):
            number = "1.5e4"
        elif "_ron_" in name:
            number = "1.4e4" if name.endswith("least") else "1.6e4"
        lines.append(f"{name} = {number}")
    return "\n".join(lines), found


def test_log_is_read():
    log, found = made_up_log()
    bank = sizing.read(log, SLOW, THIRTEEN, found)
    assert bank.switches[0].leakage == 1e-12 and bank.switches[0].drift == pytest.approx(2e3)
    assert len(bank.capacitance) == 13


@pytest.mark.parametrize("damage", [
    lambda log: log.replace("code3_capacitance = 1e-12\n", ""),
    lambda log: log.replace("c1_high_leakage = 1e-12", "c1_high_leakage = 1.2.3"),
    lambda log: log.replace("c0_vcm_leakage = 1e-12", "c0_vcm_leakage = nan"),
    lambda log: log.replace("total_leakage = 1e-12", "total_leakage = -1e-12"),
    lambda log: log.replace("code0_capacitance = 1e-12", "code0_capacitance = 0"),
    lambda log: log.replace(f"sweep_points = {sizing.SWEEP_POINTS}", "sweep_points = 9"),
    lambda log: log + "\ncode2_capacitance = 1e-12",
])
def test_missing_or_garbled_figure_fails(damage):
    log, found = made_up_log()
    with pytest.raises(spice.SpiceError):
        sizing.read(damage(log), SLOW, THIRTEEN, found)


# LOOK-UP AT THE SLOW CORNER
def test_look_up_finds_the_recorded_worst_code(slow_bank):
    assert sizing.worst_code(slow_bank.capacitance) == sizing.WORST_CODE


def test_recorded_switch_meets_every_check(slow_bank):
    found = sizing.checks(slow_bank)
    assert all(check.passed for check in found), [check.text() for check in found]


def test_review_quotes_the_leakage_on_sum(slow_bank):
    review = " ".join((CONFIG.parents[1] / "doc" / "design_review.rst").read_text().split())
    millivolts = slow_bank.total_leakage * passives.R1 * 1e3
    assert f"The bank and the reset switch leak {millivolts:.3f} mV into ``sum`` through R1" in review


# LOOK-UP WITH SS DEVICES COLD
@pytest.fixture(scope="module")
def cold_bank(tmp_path_factory):
    return sizing.look_up(sizing.cold(spice.corners()), kit_root(), tmp_path_factory.mktemp("trim_bank_cold"))


def test_switch_drift_holds_with_ss_devices_cold(cold_bank):
    """ss devices at -40 C and 1.62 V, where a switch near vcm has the least overdrive: the
    recorded switch's on-resistance drifts by 1% of the shortest tap's step or less over the swing."""
    assert sizing.chosen(cold_bank).drift <= sizing.DRIFT_SHARE * cold_bank.step
