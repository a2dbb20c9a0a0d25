import re
from pathlib import Path

import jinja2
import pytest

from lualoopcells import benches, corners, spice
from lualoopcells.kit import kit_root
from lualoopcells.sizing import passives

CASES = Path(__file__).resolve().parent / "cases" / "corners"
SLOW = spice.Corner("slow", "ss", 1.62, 125)


@pytest.fixture(scope="module")
def kit():
    return kit_root()


@pytest.fixture(scope="module")
def resistors(kit):
    return corners.read_kit(corners.included(spice.corner_models("tt", "nom", "nom", kit), "models_resistors.spice"))


@pytest.fixture(scope="module")
def card(resistors):
    return corners.card(resistors)


# DRIFT FACTOR
# The res_xhigh_po body in the kit's models_resistors.spice: tc1 = -1.47e-3 - 5e-7 rs, tc2 = 2.7e-6, tnom = 25 C.
@pytest.mark.parametrize("sheet, temp, expected", [
    (2000, 125, 1 - 0.247 + 0.027),
    (2000, -40, 1 + 0.16055 + 0.0114075),
    (2300, 125, 1 - 0.262 + 0.027),
    (1700, -40, 1 + 0.1508 + 0.0114075),
    (2000, 27, 1 - 0.00494 + 0.0000108),
])
def test_drift_factor_is_the_cards_by_hand(card, sheet, temp, expected):
    assert card.factor(sheet, temp) == pytest.approx(expected, rel=1e-12)


def test_card_is_read_from_the_kit(card):
    assert card == corners.Card(-1.47e-3, -5e-7, 2.7e-6, 25.0, 0.0592)


@pytest.mark.parametrize("res, temp, expected", [
    ("high", 125, 1 - 0.262 + 0.027),
    ("nom", 27, 1 - 0.00494 + 0.0000108),
    ("low", -40, 1 + 0.1508 + 0.0114075),
])
def test_drift_takes_the_sheet_of_the_res_corner(kit, res, temp, expected):
    factor, _ = corners.drift(spice.corner_models("tt", res, "nom", kit), temp)
    assert factor == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("old, new", [
    (".model resbody r", ".model resbody r tc1 = 1\n.model resbody r"),
    (".model resbody r", ".model bodyless r"),
    ("tc2 = 2.7e-6 tnom", "tnom"),
    ("tnom = 25\n", "tnom = 25 tnom = 27\n"),
    ("{-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs}", "-1.47e-3"),
    ("leff = {l-0.0592}", "leff = {l}"),
    (".subckt  sky130_fd_pr__res_xhigh_po r0", ".subckt  sky130_fd_pr__res_xhigh_po_renamed r0"),
], ids=["model twice", "no model", "no tc2", "tnom twice", "no sheet term", "no length loss", "no subcircuit"])
def test_a_card_that_is_not_found_once_is_refused(resistors, old, new):
    assert resistors.count(old) >= 1
    with pytest.raises(corners.CornerError, match="not once"):
        corners.card(resistors.replace(old, new, 1))


# LENGTH REWRITE
def test_lengths_are_rewritten(card):
    text, count = corners.drifted((CASES / "netlist.spice").read_text(), card, 0.78)
    assert count == 2
    lengths = [float(value) for value in re.findall(r" L=(\S+)", text)]
    assert lengths == [pytest.approx(0.0592 + (100 - 0.0592) * 0.78, rel=1e-9),
                       pytest.approx(0.0592 + (0.5 - 0.0592) * 0.78, rel=1e-9)]
    assert "Rwire b 0 1" in text and "* two res_xhigh_po_0p69 segments and a wire" in text
    assert " m=2" in text


def test_another_width_is_refused(card):
    with pytest.raises(corners.CornerError, match="only instances of"):
        corners.drifted((CASES / "other_width.spice").read_text(), card, 0.78)


def test_a_text_with_no_resistor_is_refused_where_one_is_expected(card):
    text = (CASES / "no_resistor.spice").read_text()
    with pytest.raises(corners.CornerError, match="no sky130_fd_pr__res_xhigh_po_0p69 found"):
        corners.drifted(text, card, 0.78)
    assert corners.drifted(text, card, 0.78, expected=False) == (text, 0)


def test_a_resistor_without_its_length_is_refused(card):
    with pytest.raises(corners.CornerError, match="gives L 0 times"):
        corners.drifted((CASES / "no_length.spice").read_text(), card, 0.78)


# MODELS
def test_models_of_a_mos_corner_with_res_and_cap_apart(kit):
    text = spice.corner_models("ss", "low", "high", kit)
    includes = re.findall(r"^\.include \S*/([^/\s]+)$", text, re.M)
    assert {"parameters_fet_ss.spice", "parameters_res_low.spice", "parameters_cap_high.spice",
            "res_low__cap_high.spice", "res_low__cap_high__lin.spice"} <= set(includes)
    assert "_nom" not in text
    assert "res_typical" not in text


def test_a_pairing_the_kit_lacks_keeps_the_typical_pair(kit):
    text = spice.corner_models("ff", "nom", "low", kit)
    assert "parameters_res_nom.spice" in text and "parameters_cap_low.spice" in text
    assert "res_typical__cap_typical.spice" in text and "res_typical__cap_typical__lin.spice" in text


@pytest.mark.parametrize("res, cap", [("typical", "nom"), ("nom", "nokit"), ("", "nom")])
def test_an_unknown_res_or_cap_corner_is_refused(kit, res, cap):
    with pytest.raises(spice.SpiceError, match="no (res|cap) corner named"):
        spice.corner_models("tt", res, cap, kit)


def test_models_of_the_signoff_corners_are_kept(kit):
    for corner in spice.corners().values():
        both = "nom" if corner.passives == "typ" else corner.passives
        assert spice.models(corner, kit) == spice.corner_models(corner.process, both, both, kit)
    assert "parameters_res_high.spice" in spice.models(spice.corners()["slow"], kit)


# LOG
DECK = corners.Deck(SLOW, "high", "low")


def test_log_gives_nine_points():
    found = corners.points((CASES / "deck.log").read_text(), DECK)
    assert len(found) == 9
    assert [(point.ibias, point.offset) for point in found] == [(condition.ibias, condition.offset)
                                                                for condition in corners.CONDITIONS]
    assert found[0].figures == {"dc_gain_db": 63.6915, "ugf_hz": 6.633734e6, "pm_deg": 71.8005}
    assert found[8].figures == {"dc_gain_db": 65.26557, "ugf_hz": 7.657563e6, "pm_deg": 82.1941}


@pytest.mark.parametrize("old, new", [
    ("pm_deg5 = 78.8679\n", ""),
    ("dc_gain_db9         =  6.526557e+01\n", ""),
    ("pm_deg5 = 78.8679\n", "pm_deg5 = 78.8679\npm_deg5 = 78.8679\n"),
    ("ugf_hz3             =  4.619685e+06\n", "ugf_hz3             =  4.619685e+06\nugf_hz3 = 1e6\n"),
    ("ugf_hz3             =  4.619685e+06\n", "ugf_hz3             =  4.61.9685e+06\n"),
    ("pm_deg5 = 78.8679\n", "pm_deg5 = nan\n"),
], ids=["missing", "last missing", "twice", "twice apart", "garbled", "not a number"])
def test_a_log_with_a_bad_figure_fails(old, new):
    log = (CASES / "deck.log").read_text()
    assert old in log
    with pytest.raises(spice.SpiceError):
        corners.points(log.replace(old, new), DECK)


# WORST AND LIMITS
def point(dc_gain_db=70.0, ugf_hz=5e6, pm_deg=70.0, corner="typical", res="nom", cap="nom", ibias=1.5e-6, offset=0.0):
    figures = {"dc_gain_db": dc_gain_db, "ugf_hz": ugf_hz, "pm_deg": pm_deg}
    return corners.Point(corner, res, cap, ibias, offset, figures)


LIMITS = {"dc_gain_db": 60.0, "ugf_hz": 3.2e6, "pm_deg": 55.0}


def test_limits_come_from_the_specification():
    assert corners.limits() == LIMITS


@pytest.mark.parametrize("case", ["limits_rows_missing", "limits_no_min", "limits_other_figure", "limits_garbled"])
def test_a_bad_specification_is_refused(case):
    with pytest.raises(spice.SpiceError):
        corners.limits(CASES / f"{case}.toml")


@pytest.mark.parametrize("name", ["dc_gain_db", "ugf_hz", "pm_deg"])
def test_worst_pick_in_both_orders(name):
    low, high = point(**{name: 1.0}, corner="slow"), point(**{name: 2.0}, corner="fast")
    assert corners.worst([low, high], name) is low
    assert corners.worst([high, low], name) is low


def test_worst_of_nothing_is_refused():
    with pytest.raises(corners.CornerError):
        corners.worst([], "pm_deg")


@pytest.mark.parametrize("name, past", [("dc_gain_db", 59.99), ("ugf_hz", 3.1999e6), ("pm_deg", 54.99)])
def test_a_point_just_past_a_limit_fails(name, past):
    found = [point(), point(**{name: past})]
    assert corners.failures(found, LIMITS) == [name]
    assert corners.failures([point(**{name: LIMITS[name]})], LIMITS) == []
    figure = next(figure for figure in corners.FIGURES if figure.name == name)
    assert corners.verdict(past, LIMITS[name], figure.aim) == "fails the limit"
    assert corners.verdict(LIMITS[name], LIMITS[name], figure.aim) == "misses the aim"
    assert corners.verdict(figure.aim, LIMITS[name], figure.aim) == "passes"


# COMMAND
def logs_from_the_case(monkeypatch, failing=(), figures=None):
    """spice.run replaced by the case log, one deck made to fail; returns the folders it was given."""
    log = (CASES / "deck.log").read_text()
    for old, new in (figures or {}).items():
        log = log.replace(old, new)
    folders = []

    def run(deck, folder, timeout=120):
        folders.append(Path(folder).name)
        if Path(folder).name in failing:
            raise spice.SpiceError(f"ngspice ran past {timeout} s")
        return log
    monkeypatch.setattr(spice, "run", run)
    return folders


def test_command_writes_the_note_when_every_deck_passes(tmp_path, monkeypatch, capsys):
    folders = logs_from_the_case(monkeypatch)
    out = tmp_path / "corners.md"
    assert corners.main(["--out", str(out), "--runs", str(tmp_path / "runs")]) == 0
    assert len(folders) == 27 and len(set(folders)) == 27
    printed = capsys.readouterr().out
    assert "81 points at 3 output levels" in printed and "wall time" in printed
    text = out.read_text()
    assert text.splitlines()[0].startswith("This file is generated by `make corners`")
    assert "wall time" not in text
    assert all(text.count(f"| {corner} | vcm") == 3 for corner in ("typical", "slow", "fast"))


def test_command_fails_a_deck_that_fails_and_runs_every_other(tmp_path, monkeypatch, capsys):
    folders = logs_from_the_case(monkeypatch, failing=("fast_res_low_cap_high",))
    out = tmp_path / "corners.md"
    assert corners.main(["--out", str(out), "--runs", str(tmp_path / "runs")]) == 1
    assert len(folders) == 27
    error = capsys.readouterr().err
    assert "fast_res_low_cap_high: ngspice ran past" in error and "1 of 27 decks failed" in error
    assert not out.exists()


def test_command_fails_a_figure_below_its_limit(tmp_path, monkeypatch, capsys):
    logs_from_the_case(monkeypatch, figures={"pm_deg7 = 65.3651": "pm_deg7 = 54.99"})
    out = tmp_path / "corners.md"
    assert corners.main(["--out", str(out), "--runs", str(tmp_path / "runs")]) == 1
    assert "below the limit: pm_deg" in capsys.readouterr().err
    assert "| Phase margin (deg) | 54.99 | 55 | 60 | fails the limit |" in out.read_text()


def test_command_refuses_no_jobs(tmp_path, monkeypatch, capsys):
    logs_from_the_case(monkeypatch)
    assert corners.main(["--jobs", "0", "--out", str(tmp_path / "corners.md")]) == 1
    assert not (tmp_path / "corners.md").exists()


# SECOND METHOD
# The card's formula at tt: R = 2 rhead(T) + rbody f(T), each head rhead = 188.2 / (weff + 1.41)
# sw_poly_head_res with the head's own tc1 and tc2, rbody = rs leff / weff and
# weff = 0.69 - 0.056 + 2 sw_polycd. The substrate and voltage terms are 1 with r1 and sub at 0 V.
HEAD = {"tc1": -4.3e-4, "tc2": -1.3e-5}     # reshead in the kit's models_resistors.spice, tnom 25 C
BODY = {"tc1": -1.47e-3 - 5e-7 * 2000, "tc2": 2.7e-6}
LENGTH = 100.0


def nominal(path, name):
    found = re.findall(rf"^\.param\s+{name}\s*=\s*\{{([-+0-9.eE]+)\+corner_factor\*([-+0-9.eE]+)\}}",
                       Path(path).read_text(), re.M)
    assert len(found) == 1
    return float(found[0][0]) + float(found[0][1])


def by_hand(models, temp):
    polycd = nominal(corners.included(models, "parameters_fet_tt.spice"), "sw_polycd")
    head_scale = nominal(corners.included(models, "parameters_res_nom.spice"), "sw_poly_head_res")
    sheet = nominal(corners.included(models, "parameters_res_nom.spice"), "sw_sky130_fd_pr__res_xhigh_po_rs")
    assert sheet == 2000
    weff = passives.XHIGH_PO_WIDTH - passives.XHIGH_PO_WIDTH_LOSS + 2 * polycd
    delta = temp - 25
    head = passives.XHIGH_PO_HEAD / (weff + passives.XHIGH_PO_HEAD_WIDTH) * head_scale
    head *= 1 + HEAD["tc1"] * delta + HEAD["tc2"] * delta ** 2
    body = sheet * (LENGTH - passives.XHIGH_PO_LENGTH_LOSS) / weff
    body *= 1 + BODY["tc1"] * delta + BODY["tc2"] * delta ** 2
    return 2 * head + body


def lone_resistor(folder, models, temp, scaled):
    template = jinja2.Template((CASES / "lone_resistor.sp.j2").read_text(), undefined=jinja2.StrictUndefined)
    deck = template.render(header=models, temp=temp, length=LENGTH)
    if scaled:
        factor, found = corners.drift(models, temp)
        deck, count = corners.drifted(deck, found, factor)
        assert count == 1
    return spice.figures(spice.run(deck, folder), ["ohms"])["ohms"]


@pytest.fixture(scope="module")
def unscaled_at_27(tmp_path_factory, kit):
    return lone_resistor(tmp_path_factory.mktemp("lone_27"), spice.corner_models("tt", "nom", "nom", kit), 27, False)


@pytest.mark.parametrize("temp, ratio", [(125, 0.78), (-40, 1.17)])
def test_drifted_lone_resistor_meets_the_cards_formula(tmp_path, kit, unscaled_at_27, temp, ratio):
    models = spice.corner_models("tt", "nom", "nom", kit)
    ohms = lone_resistor(tmp_path, models, temp, True)
    assert ohms == pytest.approx(by_hand(models, temp), rel=0.002)
    assert ohms / unscaled_at_27 == pytest.approx(ratio, abs=0.005)


# DECK
def test_deck_and_cells_drift_once_at_the_corners_temperature(tmp_path, kit):
    table = benches.integrator_table()
    schematics = benches.schematics(table)
    texts, deck = corners.deck_texts(DECK, tmp_path, kit, table, schematics)
    factor = 1 - 0.262 + 0.027
    r2 = float(re.search(r"^XR2 out .* L=(\S+)", deck, re.M)[1])
    assert r2 == pytest.approx(0.0592 + (table["r2_length"] - 0.0592) * factor, rel=1e-8)
    drawn = [float(value) for value in re.findall(r"_0p69 L=(\S+)", schematics["trim_bank"])]
    scaled = [float(value) for value in re.findall(r"_0p69 L=(\S+)", texts[tmp_path / "trim_bank.spice"])]
    assert scaled == [pytest.approx(0.0592 + (length - 0.0592) * factor, rel=1e-8) for length in drawn]
    assert "parameters_res_high.spice" in deck and "parameters_cap_low.spice" in deck and ".temp 125\n" in deck
    assert deck.count("alterparam ibias=") == deck.count("alterparam out_offset=") == deck.count("\nreset\n") == 9
    assert not list(tmp_path.iterdir())
