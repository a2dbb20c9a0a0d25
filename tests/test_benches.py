import math
import re
import tomllib
from pathlib import Path

import jinja2

import pytest

from lualoopcells import benches, kit, spice
from lualoopcells.sizing.opamp import record as opamp_record
from lualoopcells.sizing.opamp import rules as opamp_rules
from lualoopcells.sizing.trim_bank import cold

ROWS = {"dc_gain_db": 60, "ugf_hz": 3.2e6, "pm_deg": 55}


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
    from lualoopcells.sizing.opamp.record import load_record, sink_device

    ibias = 1.8e-6
    log = benches.run_alone("supply", "typical", tmp_path, ibias=ibias)
    idd = spice.figures(log, ["idd_a"])["idd_a"]
    widths = {device.name: device.w for device in current_mirror.devices(CURRENT_MIRROR)}
    widths["M9"] = sink_device(load_record()).w
    by_hand = ibias * (1 + (widths["M5"] + widths["M7"] + widths["M9"]) / widths["M8"])
    assert idd == pytest.approx(by_hand, rel=0.05)


# NOISE
def test_noise_bench_against_the_hand_sum(tmp_path):
    from lualoopcells.kit import kit_root
    from lualoopcells.sizing.opamp import hand, lookups, rules

    corner = spice.corners()[rules.SLOW]
    sizing = hand.size(lookups.look_up(corner, kit_root(), tmp_path / "lookup"), hand.integrator_load())
    log = benches.run_alone("noise", rules.SLOW, tmp_path / "bench")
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


def test_step_deck_alone_probes_mz_by_the_records_model(tmp_path, monkeypatch):
    record = opamp_record.load_record()
    model = record["nulling"]["model"]
    deck = benches.alone("step", "typical", tmp_path / "record")
    for quantity in ("vgs", "vth", "vds"):
        assert f"@m.xdut.xamp.xmz.m{model}[{quantity}]" in deck
    assert benches.printed_names(deck)[-3:] == ["m6_min_a", "mz_overdrive_min_v", "mz_triode_margin_min_v"]
    signoff = benches.render("step")
    assert "xmz" not in signoff and "mz_" not in signoff

    other = next(name for name in opamp_record.NULLING_MODELS if name != model)
    changed = dict(record, nulling=dict(record["nulling"], model=other))
    monkeypatch.setattr(opamp_record, "load_record", lambda *arguments: changed)
    deck = benches.alone("step", "typical", tmp_path / "other")
    assert f"@m.xdut.xamp.xmz.m{other}[vgs]" in deck and f"xmz.m{model}[" not in deck


def read_traces(path):
    """wrdata columns: each vector after its own time column."""
    rows = [[float(word) for word in line.split()] for line in path.read_text().splitlines() if line.strip()]
    return [row[0] for row in rows], [row[1::2] for row in rows]


def test_mz_figures_are_the_least_of_their_traces(tmp_path):
    # At the fast corner with ibias low, vds swings both ways through the DAC pulses and Mz leaves triode.
    probes = benches.step_probes()
    vgs, vth, vds = probes[2]["vectors"]
    deck = benches.alone("step", "fast", tmp_path, ibias=1.2e-6)
    deck = deck.replace(".endc", f"wrdata traces.txt {vgs} {vth} {vds}\n.endc")
    found = spice.figures(spice.run(deck, tmp_path), ["mz_overdrive_min_v", "mz_triode_margin_min_v"])

    times, values = read_traces(tmp_path / "traces.txt")
    window = benches.values()["times"]
    inside = [row for time, row in zip(times, values) if window["ramp"] <= time <= window["stop"]]
    assert min(row[2] for row in inside) < 0 < max(row[2] for row in inside)
    assert found["mz_overdrive_min_v"] == pytest.approx(min(row[0] - row[1] for row in inside), abs=1e-6)
    assert found["mz_triode_margin_min_v"] == pytest.approx(min(row[0] - row[1] - abs(row[2]) for row in inside), abs=1e-6)


# SUPPLY
def test_supply_is_the_sum_of_its_branches(tmp_path):
    ibias = 1.5e-6
    branches = " + ".join(f"abs(@m.xdut.xamp.{name}.msky130_fd_pr__pfet_01v8[id])"
                          for name in ("xm3", "xm4", "xm6", "xm11", "xm12"))
    deck = benches.alone("supply", "typical", tmp_path, ibias=ibias)
    deck = deck.replace(".endc", f'let branches = {branches} + {ibias:g}\necho "branches_a = $&branches"\n.endc')
    found = spice.figures(spice.run(deck, tmp_path), ["idd_a", "branches_a"])
    assert found["branches_a"] == pytest.approx(found["idd_a"], rel=0.005)


# MISMATCH
@pytest.fixture(scope="module")
def mismatch_figures(tmp_path_factory):
    log = benches.run_alone("mismatch", "slow", tmp_path_factory.mktemp("mismatch"))
    return spice.figures(log, ["dc_gain_db", "ugf_hz", "offset_v", "sample_pass", "pm_deg", "reset_pm_deg"])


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


def test_mismatch_deck_prints_the_reset_margin_with_reset_high():
    deck = benches.render("mismatch")
    assert ".csparam supply={vdd}\n" in deck and "Vreset reset 0 0\n" in deck
    assert deck.count('echo "reset_pm_deg = ') == 1 and deck.count('echo "pm_deg = ') == 1
    control = deck[deck.index(".control"):]
    high = control.index("alter vreset dc = $&supply\n")
    assert control.index('echo "sample_pass = ') < high < control.index("meas ac reset_ugf_hz ")
    assert control.count("alter vreset") == 1


def test_mismatch_reset_margin_matches_the_loop_benchs(tmp_path):
    # At the fast corner with ibias high the two modes' margins differ by about 2 deg.
    found = {}
    for name in ("loop", "mismatch"):
        log = benches.run_alone(name, "fast", tmp_path / name, ibias=1.8e-6)
        found[name] = spice.figures(log, ["pm_deg", "reset_pm_deg"])
    assert found["mismatch"]["reset_pm_deg"] == pytest.approx(found["loop"]["reset_pm_deg"], abs=0.05)
    assert found["mismatch"]["pm_deg"] == pytest.approx(found["loop"]["pm_deg"], abs=0.05)
    assert abs(found["mismatch"]["pm_deg"] - found["mismatch"]["reset_pm_deg"]) > 1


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


# START-UP
def test_startup_deck_ramps_vdd_and_prints_both_figures():
    deck = benches.render("startup")
    ramp, settle = benches.STARTUP["ramp"], benches.STARTUP["settle"]
    assert f"Vdd vdd 0 dc {{vdd}} pwl(0 0 {ramp:g} {{vdd}})\n" in deck
    assert "Ibias vdd bias {ibias}\n" in deck and "Ereset reset 0 vdd 0 1\n" in deck
    assert re.search(rf"^tran \S+ {ramp + settle:g} ", deck, re.M)
    assert deck.index("\nop\n") < deck.index("\ntran ")
    for name in ("vz_error_v", "out_error_v"):
        assert deck.count(f'echo "{name} = ') == 1
        assert re.search(rf"^let {name.removesuffix('_v')} = abs\(", deck, re.M)


def test_integrator_starts_up_at_the_fast_corner(tmp_path):
    log = benches.run_alone("startup", "fast", tmp_path, ibias=1.8e-6)
    found = spice.figures(log, ["vz_error_v", "out_error_v", "vz_end_v", "vcm_end_v"])
    assert 0 <= found["vz_error_v"] < 1e-3 and 0 <= found["out_error_v"] < 1e-3
    assert found["vz_end_v"] > 1 and found["vcm_end_v"] == pytest.approx(spice.corners()["fast"].vdd / 2, abs=1e-6)


STARTUP_LOG = "vz_end_v = 1.5243\nout_end_v = 0.98994\nvcm_end_v = 0.99\nvz_error_v = 2.05542e-07\nout_error_v = 2.71357e-08\ntrim_code = 5\n"


def test_startup_log_reads_in_one_format():
    lines = benches.figure_lines(STARTUP_LOG, benches.printed_names(benches.render("startup")))
    assert lines[3:5] == ["vz_error_v           =  2.05542e-07 V", "out_error_v          =  2.71357e-08 V"]


@pytest.mark.parametrize("old, new", [
    ("vz_error_v = 2.05542e-07\n", ""),
    ("out_error_v = 2.71357e-08\n", ""),
    ("vz_error_v = 2.05542e-07\n", "vz_error_v = 2.05542e-07\nvz_error_v = 2.05542e-07\n"),
    ("out_error_v = 2.71357e-08\n", "out_error_v = 2.71.357e-08\n"),
    ("vz_error_v = 2.05542e-07\n", "vz_error_v = nan\n"),
    ("vz_error_v = 2.05542e-07\n", "vz_error_v = 1e999\n"),
    ("out_error_v = 2.71357e-08\n", "out_error_v = 2.7e-08 V\n"),
], ids=["missing", "other missing", "twice", "garbled", "not a number", "infinite", "trailing word"])
def test_a_bad_startup_figure_fails(old, new):
    assert old in STARTUP_LOG
    with pytest.raises(benches.BenchError):
        benches.figure_lines(STARTUP_LOG.replace(old, new), benches.printed_names(benches.render("startup")))


# OWN ROWS
CONFIG = spice.ROOT / "signoff" / "integrator.toml"
SWING = {"out_offset": [-0.45, 0.45], "ibias": 1.2e-6}
ROWS_OWN = {
    "phase_margin_mismatch": {"figure": "mismatch.pm_deg", "min": 55, "unit": "deg", "samples": 40,
                              "corners": ["slow", "fast"], "at": {"ibias": [1.2e-6, 1.8e-6]}},
    "phase_margin_reset_mismatch": {"figure": "mismatch.reset_pm_deg", "min": 55, "unit": "deg", "samples": 40,
                                    "corners": ["slow", "fast"], "at": {"ibias": [1.2e-6, 1.8e-6]}},
    "dc_gain_output_swing": {"figure": "loop.dc_gain_db", "min": 60, "unit": "dB", "at": SWING},
    "unity_gain_frequency_output_swing": {"figure": "loop.ugf_hz", "min": 3.2e6, "unit": "Hz", "at": SWING},
    "phase_margin_output_swing": {"figure": "loop.pm_deg", "min": 55, "unit": "deg",
                                  "at": {"out_offset": [-0.45, 0.45], "ibias": [1.2e-6, 1.5e-6, 1.8e-6]}},
    "replica_startup": {"figure": "startup.vz_error_v", "max": 1e-3, "unit": "V"},
    "startup_output": {"figure": "startup.out_error_v", "max": 1e-3, "unit": "V"},
    "reset_residue": {"figure": "reset.reset_residue_v", "max": 1e-3, "unit": "V"},
    "reset_residue_supply_temperature": {"figure": "reset.reset_residue_v", "max": 1e-3, "unit": "V",
                                         "at": {"vdd": [1.62, 1.98], "temp": [-40, 125]}},
}
# conditions that sign-off sets at every run, which a deck takes as {vdd} and the temperature
CONDITIONS = ("vdd", "temp")
# the specification's row whose limit each own row repeats
SPEC_LIMIT = {"pm_deg": "phase_margin", "reset_pm_deg": "phase_margin", "dc_gain_db": "dc_gain", "ugf_hz": "unity_gain_frequency"}


@pytest.fixture(scope="module")
def config():
    return tomllib.loads(CONFIG.read_text())


@pytest.mark.parametrize("name", ROWS_OWN)
def test_own_row_has_its_limits_corners_and_samples(config, name):
    rows = [row for row in config["spec"] if row["name"] == name]
    assert len(rows) == 1
    row, wanted = rows[0], ROWS_OWN[name]
    keys = set(row) - {"name", "about", "reason"}
    assert keys == set(wanted) and all(row[key] == wanted[key] for key in wanted)
    assert "statistic" not in row and bool(row.get("reason")) == ("corners" in row)

    bench, figure = row["figure"].split(".")
    decks = {entry["name"]: entry["deck"] for entry in config["bench"]}
    assert decks[bench] == f"build/benches/{bench}.sp"
    deck = benches.render(bench)
    assert figure in benches.printed_names(deck)
    for parameter in row.get("at", {}):
        assert f".param {parameter}=" in deck or parameter in CONDITIONS
    if figure in SPEC_LIMIT:
        assert row["min"] == spice.spec_row(SPEC_LIMIT[figure])["min"]


def test_signoff_runs_every_bench_from_the_build(config):
    assert {entry["name"]: entry["deck"] for entry in config["bench"]} == {
        name: f"build/benches/{name}.sp" for name in benches.BENCHES}


# RESET
CASES = Path(__file__).parent / "cases" / "reset"
RESET_FIGURES = ["held_v", "high_offset_v", "low_offset_v", "high_residue_v", "low_residue_v", "reset_residue_v"]


def case_deck(name, **values):
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(CASES), undefined=jinja2.StrictUndefined)
    return environment.get_template(name).render(**values)


def test_reset_deck_starts_from_either_end_and_reads_one_period_after_reset():
    deck = benches.render("reset")
    times, ts = benches.values()["reset"], benches.values()["ts"]
    assert f"Vreset reset_source 0 dc 0 pwl(0 0 {times['delay']:g} 0 {times['delay'] + times['edge']:g} {{vdd}})\n" in deck
    assert times["measure"] == pytest.approx(times["delay"] + ts)
    assert benches.reset_times(ts, after=ts / 2)["measure"] == pytest.approx(times["delay"] + ts / 2)
    assert deck.index("\nop\n") < deck.index("\ntran ")
    assert deck.count(f"at={times['measure']:g}\n") == 2
    assert deck.index(f"alter vstart dc = {opamp_rules.SWING:g}\n") < deck.index(f"alter vstart dc = {-opamp_rules.SWING:g}\n")


def test_reset_from_either_end_at_the_typical_corner(tmp_path, config):
    found = spice.figures(benches.run_alone("reset", "typical", tmp_path), RESET_FIGURES)
    assert found["high_offset_v"] == pytest.approx(opamp_rules.SWING, abs=1e-3)
    assert found["low_offset_v"] == pytest.approx(-opamp_rules.SWING, abs=1e-3)
    assert found["held_v"] == pytest.approx(spice.corners()["typical"].vdd / 2, abs=5e-3)
    assert found["reset_residue_v"] == max(found["high_residue_v"], found["low_residue_v"])
    assert found["reset_residue_v"] <= reset_limit(config)


def reset_limit(config):
    return next(row["max"] for row in config["spec"] if row["name"] == "reset_residue")


def test_reset_leaves_no_charge_with_ss_devices_cold(tmp_path, config):
    # The slow corner's transistors and passives at -40 C, where the switch has the least overdrive
    found = spice.figures(benches.run_alone("reset", cold(spice.corners()), tmp_path), RESET_FIGURES)
    assert found["high_offset_v"] == pytest.approx(opamp_rules.SWING, abs=1e-3)
    assert found["reset_residue_v"] <= reset_limit(config)


def half_period_residue(folder, seed=None):
    """The larger residue half a period after reset with ss devices at -40 C, 1.62 V and ibias
    1.2 uA, in one mismatch sample where a seed is given."""
    deck = benches.alone("reset", cold(spice.corners()), folder, mismatch=seed is not None, ibias=1.2e-6,
                         reset=benches.reset_times(benches.values()["ts"], after=benches.values()["ts"] / 2))
    if seed is not None:
        deck = deck.replace("\n.control\n", f"\n.option seed={seed}\n.control\n", 1)
    return spice.figures(spice.run(deck, folder), RESET_FIGURES)["reset_residue_v"]


# The switch is sized to bring C1 within 1e-3 of the swing by half a period, with room left in
# the period for the rest of reset.
def test_reset_settles_by_half_a_period_with_ss_devices_cold_and_ibias_low(tmp_path):
    assert half_period_residue(tmp_path) <= 1e-3 * 2 * opamp_rules.SWING


def test_reset_settles_by_half_a_period_in_mismatch_sample_31(tmp_path):
    assert half_period_residue(tmp_path, seed=31) <= 1e-3 * 2 * opamp_rules.SWING


def larger_residue(tmp_path, high, low):
    deck = benches.render("reset")
    lines = deck[deck.index("* the larger residue"):deck.index("echo \"reset_residue_v")] + 'echo "reset_residue_v = $&residue"'
    text = case_deck("larger.sp.j2", high=high, low=low, lines=lines)
    return spice.figures(spice.run(text, tmp_path), ["reset_residue_v"])["reset_residue_v"]


@pytest.mark.parametrize("high, low", [(2e-3, 5e-7), (5e-7, 2e-3)])
def test_larger_residue_in_either_order(tmp_path, high, low):
    assert larger_residue(tmp_path, high, low) == pytest.approx(2e-3, rel=1e-6)


def test_reset_tail_decays_with_the_switch_and_c1(tmp_path, monkeypatch):
    # A long switch keeps the tail slow beside the op-amp, so that C1 discharges through the
    # switch's resistance near 0 V alone. Both ends are read well inside their tails.
    slow_switch = {"model": "sky130_fd_pr__nfet_01v8", "w": 1.0, "l": 4.0, "fingers": 1}
    monkeypatch.setattr(benches, "RESET_SWITCH", slow_switch)
    corner = spice.corners()["typical"]
    deck = case_deck("switch_resistance.sp.j2", header=spice.header(corner, kit.kit_root()),
                     switch=benches.SCHEMATICS["reset_switch"](None), step=1e-3)
    ron = spice.figures(spice.run(deck, tmp_path / "switch"), ["ron_ohms"])["ron_ohms"]

    found = {}
    for after in (2.5e-6, 3.5e-6):
        log = benches.run_alone("reset", "typical", tmp_path / f"after_{after:g}",
                                reset=benches.reset_times(benches.values()["ts"], after=after))
        found[after] = spice.figures(log, ["high_residue_v", "low_residue_v"])
    for side in ("high", "low"):
        rate = math.log(found[2.5e-6][f"{side}_residue_v"] / found[3.5e-6][f"{side}_residue_v"]) / 1e-6
        assert 1 / rate == pytest.approx(ron * benches.values()["c1_farads"], rel=0.05)


# INTEGRATOR TABLE
def test_a_callers_table_is_used(tmp_path):
    table = benches.integrator_table()
    table["r2_length"] = 123.0
    table["c1"] = dict(table["c1"], units=7)
    assert benches.values(table)["r2_length"] == 123.0
    assert "L=123 " in benches.render("loop", table=table)
    assert " m=7" in benches.schematics(table)["integrator"]
    for path in benches.write(tmp_path, benches.decks(table)):
        assert "L=123 " in path.read_text()


@pytest.mark.parametrize("table", [{}, {"ts": 1e-6}], ids=["empty", "partial"])
def test_an_empty_or_partial_table_is_refused(tmp_path, table):
    for make in (benches.values, benches.schematics, lambda given: benches.write(tmp_path, benches.decks(given))):
        with pytest.raises(benches.BenchError, match="integrator table has no"):
            make(table)
    assert not list(tmp_path.iterdir())


# UNITS
@pytest.mark.parametrize("name", benches.BENCHES)
def test_every_printed_figure_has_a_unit(name):
    deck = benches.render(name, probes=benches.step_probes() if name == "step" else [])
    names = benches.printed_names(deck)
    assert len(set(names)) == len(names)
    assert len(names) == len([line for line in deck.splitlines() if line.startswith(("echo ", "meas "))])
    for figure in names:
        assert benches.unit(figure)


@pytest.mark.parametrize("name, expected", [
    ("dc_gain_db", "dB"), ("ugf_hz", "Hz"), ("pm_gap_deg", "deg"), ("idd_a", "A"), ("offset_v", "V"),
    ("r1_ohms", "ohm"), ("ugf_gap", "1"), ("trim_code", "1"), ("vin_rms_v_devices", "V"), ("before2", "V"),
])
def test_units_come_from_the_name(name, expected):
    assert benches.unit(name) == expected


@pytest.mark.parametrize("name", ["wobble", "idd_amps", "dc_gain_dbv", "ramp"])
def test_a_figure_with_no_unit_is_refused(name):
    with pytest.raises(benches.BenchError, match="has no unit"):
        benches.unit(name)
    with pytest.raises(benches.BenchError):
        benches.figure_lines(f"idd_a = 1.2e-05\n{name} = 3\n", ["idd_a", name])


def test_figures_print_in_one_format():
    log = "ugf_hz              =  3.543108e+06\npm_deg = 74.7605\nugf_gap = 3.89489E-05\nout_min_v = 0.1 at= 2e-06\n"
    assert benches.figure_lines(log, ["ugf_hz", "pm_deg", "ugf_gap", "out_min_v"]) == [
        "ugf_hz               =  3.54311e+06 Hz",
        "pm_deg               =  7.47605e+01 deg",
        "ugf_gap              =  3.89489e-05 1",
        "out_min_v            =  1.00000e-01 V",
    ]


# COMMAND LINE
LOW, HIGH = benches.IBIAS_RANGE_A


@pytest.fixture
def no_ngspice(monkeypatch):
    def refuse(deck, folder, timeout=120):
        raise AssertionError("ngspice started on a refused run")
    monkeypatch.setattr(spice, "run", refuse)


def refused(capsys, tmp_path, *arguments):
    status = benches.main([*arguments, "--folder", str(tmp_path)])
    error = capsys.readouterr().err
    assert status != 0
    assert error.startswith("error: ") and error.count("\n") == 1
    assert not list(tmp_path.iterdir())
    return error


def test_help_names_the_corners_and_the_bias_unit(capsys):
    with pytest.raises(SystemExit) as done:
        benches.main(["--help"])
    assert done.value.code == 0
    text = " ".join(capsys.readouterr().out.split())
    for corner in spice.corners().values():
        assert f"{corner.name} ({corner.process}, {corner.vdd:g} V" in text
    assert "in A, from 7.5e-07 to 3e-06" in text and "(default: 1.5e-06)" in text


@pytest.mark.parametrize("ibias", [LOW * (1 - 1e-3), HIGH * (1 + 1e-3), 1.5, 1e3, 0, -1, math.nan])
def test_bias_outside_the_range_is_refused(capsys, tmp_path, no_ngspice, ibias):
    error = refused(capsys, tmp_path, "supply", "--ibias", str(ibias))
    assert "half to twice the nominal" in error


@pytest.mark.parametrize("ibias", [LOW, LOW * (1 + 1e-3), HIGH * (1 - 1e-3), HIGH])
def test_bias_at_the_ends_of_the_range_runs(capsys, tmp_path, ibias):
    assert benches.main(["supply", "--ibias", repr(ibias), "--folder", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert re.fullmatch(r"idd_a +=  \d\.\d{5}e-0[56] A", lines[0])
    assert re.fullmatch(r"trim_code +=  5\.00000e\+00 1", lines[1])


def test_bad_corner_is_refused_before_anything_is_written(capsys, tmp_path, no_ngspice):
    error = refused(capsys, tmp_path, "loop", "--corner", "tt")
    assert "typical, slow, fast" in error
    with pytest.raises(benches.BenchError):
        benches.alone("loop", "tt", tmp_path / "alone")
    assert not list(tmp_path.iterdir())


def test_unset_pdk_root_is_refused(capsys, tmp_path, monkeypatch, no_ngspice):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert "PDK_ROOT is not set" in refused(capsys, tmp_path, "supply")
    with pytest.raises(kit.KitError):
        benches.alone("supply", "typical", tmp_path / "alone")
    assert not list(tmp_path.iterdir())


def test_runs_at_two_biases_keep_their_own_folders(capsys, tmp_path):
    for ibias in (1.2e-6, 1.8e-6):
        assert benches.main(["supply", "--corner", "fast", "--ibias", repr(ibias), "--folder", str(tmp_path)]) == 0
    folders = sorted(path.name for path in tmp_path.iterdir())
    assert folders == ["supply_fast_ibias_1.2e-06", "supply_fast_ibias_1.8e-06"]
    for folder in folders:
        assert f".param ibias={folder.rpartition('_')[2]}\n" in (tmp_path / folder / "deck.sp").read_text()
    currents = [float(line.split()[2]) for line in capsys.readouterr().out.splitlines() if line.startswith("idd_a")]
    assert currents[0] < currents[1]
