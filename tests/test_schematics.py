import copy
import re
from pathlib import Path

import jinja2
import pytest

from lualoopcells import benches, spice
from lualoopcells.cells import integrator, ota
from lualoopcells.kit import kit_root
from lualoopcells.netlist import TEMPLATES
from lualoopcells.primitives.finger_row import SD_LENGTH
from lualoopcells.primitives.record import RecordError
from lualoopcells.sizing import passives, trim_record
from lualoopcells.sizing import reset_switch as reset_record
from lualoopcells.sizing.opamp import record as opamp_record
from lualoopcells.sizing.switches import RESET_SWITCH, TRIM_SWITCH

MOS = re.compile(r"^X\S+ (?:\S+ ){4}sky130_fd_pr__[np]fet_01v8(?:_lvt)? (.*)$", re.M)
CASES = Path(__file__).parent / "cases" / "trim_bank"


@pytest.fixture(scope="module")
def netlists():
    return benches.schematics()


@pytest.fixture
def record():
    return copy.deepcopy(opamp_record.load_record())


def elements(text):
    return [line for line in text.splitlines() if line and line[0] not in "*." and not line.startswith("+")]


# IDEAL ELEMENTS
@pytest.mark.parametrize("cell", ["ota", "reset_switch", "trim_bank", "integrator"])
def test_every_element_is_a_kit_device_or_a_cell(netlists, cell):
    for line in elements(netlists[cell]):
        assert line.startswith("X"), line
        subcircuit = [word for word in line.split() if "=" not in word][-1]
        assert subcircuit.startswith("sky130_fd_pr__") or subcircuit in netlists, line


# JUNCTIONS
@pytest.mark.parametrize("cell", ["input_pair", "current_mirror", "ota", "reset_switch"])
def test_every_mos_carries_its_junctions(netlists, cell):
    found = MOS.findall(netlists[cell])
    assert found
    for parameters in found:
        values = dict(word.split("=") for word in parameters.split())
        w, nf = float(values["W"]), int(values["nf"])
        assert float(values["ad"]) == pytest.approx(w * SD_LENGTH) == pytest.approx(float(values["as"]))
        assert float(values["pd"]) == pytest.approx(2 * (w + nf * SD_LENGTH)) == pytest.approx(float(values["ps"]))


def test_trim_switches_carry_their_junctions(netlists):
    # sum on the inner diffusion of two fingers, a tap diffusion at each end
    found = MOS.findall(netlists["trim_bank"])
    assert len(found) == trim_record.check(trim_record.load_record())[1]
    finger_w = TRIM_SWITCH["w"] / TRIM_SWITCH["fingers"]
    for parameters in found:
        values = {key: float(value) for key, value in (word.split("=") for word in parameters.split())}
        assert values["as"] == pytest.approx(finger_w * SD_LENGTH)
        assert values["ps"] == pytest.approx(2 * (finger_w + SD_LENGTH))
        assert values["ad"] == pytest.approx(2 * finger_w * SD_LENGTH)
        assert values["pd"] == pytest.approx(4 * (finger_w + SD_LENGTH))


# OTA RECORD
def test_ota_devices_follow_the_record(record):
    devices = {device.name: device for device in opamp_record.devices(record)}
    assert devices["M6"].w / devices["M4"].w == pytest.approx(record["load"]["units"]["M6"] / record["load"]["units"]["M4"])
    assert (devices["M4"].drain, devices["M4"].gate) == ("first", "diode")
    assert all(device.source == device.body == "vdd" for device in devices.values())


def ota_line(text, name):
    found = [line.split() for line in text.splitlines() if line.startswith(f"X{name} ")]
    assert len(found) == 1, f"{len(found)} lines of X{name}"
    words = [word for word in found[0][1:] if "=" not in word]
    return words[:-1], words[-1], dict(word.split("=") for word in found[0] if "=" in word)


def test_ota_netlist_carries_each_device_with_the_records_sizes(record):
    text = ota.netlist(record)
    load, nulling, sink = record["load"], record["nulling"], record["sink"]
    mirror = opamp_record.CURRENT_MIRROR
    pfet = ("sky130_fd_pr__pfet_01v8", load["unit_w"], load["l"])
    nfet = (nulling["model"], nulling["unit_w"], nulling["l"])
    wanted = {
        "M3": (["diode", "diode", "vdd", "vdd"], *pfet, load["units"]["M3"]),
        "M4": (["first", "diode", "vdd", "vdd"], *pfet, load["units"]["M4"]),
        "M6": (["out", "first", "vdd", "vdd"], *pfet, load["units"]["M6"]),
        "M11": (["rep", "rep", "vdd", "vdd"], *pfet, load["units"]["M11"]),
        "M12": (["vz", "diode", "vdd", "vdd"], *pfet, load["units"]["M12"]),
        "MZ": (["first", "vz", "zero", "vss"], *nfet, nulling["units"]["MZ"]),
        "M10": (["vz", "vz", "rep", "vss"], *nfet, nulling["units"]["M10"]),
        "M9": (["rep", "ibias", "vss", "vss"], "sky130_fd_pr__nfet_01v8", mirror["unit_w"], mirror["l"], sink["units"]),
    }
    for name, (nets, model, unit_w, l, units) in wanted.items():
        found_nets, found_model, values = ota_line(text, name)
        assert (found_nets, found_model) == (nets, model), name
        assert float(values["W"]) == pytest.approx(unit_w * units), name
        assert float(values["L"]) == pytest.approx(l) and int(values["nf"]) == units, name
    cc = record["cc"]
    nets, model, values = ota_line(text, "CC")
    assert (nets, model) == (["zero", "out"], "sky130_fd_pr__cap_mim_m3_1")
    assert (float(values["W"]), float(values["L"]), int(values["m"])) == (cc["unit_w"], cc["unit_l"], cc["units"])
    assert "res_xhigh_po" not in text and "XRZ" not in text


def test_ota_netlist_follows_the_nulling_model(record):
    record["nulling"]["model"] = "sky130_fd_pr__nfet_01v8"
    record["nulling"]["units"]["MZ"] = 3
    text = ota.netlist(record)
    assert ota_line(text, "MZ")[1] == ota_line(text, "M10")[1] == "sky130_fd_pr__nfet_01v8"
    assert int(ota_line(text, "MZ")[2]["nf"]) == 3


@pytest.mark.parametrize("damage, message", [
    (lambda r: r.pop("cc"), "cc"),
    (lambda r: r["load"]["units"].__setitem__("M4", 6), "as many units in M3 as in M4"),
    (lambda r: r["load"].__setitem__("unit_w", 0.415), "load.unit_w"),
    (lambda r: r["cc"].__setitem__("units", 0), "cc.units"),
    (lambda r: r["nulling"].__setitem__("model", "sky130_fd_pr__pfet_01v8"), "nulling.model must be one of"),
    (lambda r: r["nulling"].__setitem__("model", "nokit_nfet"), "nulling.model must be one of"),
    (lambda r: r["nulling"].__setitem__("unit_w", 0.41), "nulling.unit_w = 0.41 um is below the kit's minimum"),
    (lambda r: r["nulling"].__setitem__("l", 0.14), "nulling.l = 0.14 um is below the kit's minimum"),
    (lambda r: r["nulling"]["units"].pop("MZ"), "nulling.units: the sizing record is missing MZ"),
    (lambda r: r["nulling"]["units"].__setitem__("M10", 0), "nulling.units.M10"),
    (lambda r: r["nulling"].pop("units"), "nulling: the sizing record is missing units"),
    (lambda r: r["load"]["units"].pop("M11"), "load.units: the sizing record is missing M11"),
    (lambda r: r["sink"].__setitem__("units", 2.5), "sink.units"),
    (lambda r: r.pop("sink"), "missing sink"),
    (lambda r: r.__setitem__("rz", {"ohms": 36000.0, "length": 11.415}), "unknown fields rz"),
])
def test_bad_ota_record_is_refused(record, damage, message):
    damage(record)
    with pytest.raises(RecordError, match=message):
        opamp_record.check(record)


def test_garbled_ota_record_file_is_refused(tmp_path):
    path = tmp_path / "ota.json"
    path.write_text('{"note": "x", "load": ')
    with pytest.raises(RecordError, match="cannot read"):
        opamp_record.load_record(path)
    with pytest.raises(RecordError, match="cannot read"):
        opamp_record.load_record(tmp_path / "missing.json")


# RESET SWITCH AND INTEGRATOR
def test_reset_switch_sizes(netlists):
    device = reset_record.device(RESET_SWITCH)
    assert (device.w, device.l, device.drain, device.source, device.gate) == (1.0, 1.0, "d", "s", "g")
    assert "XM1 d g s b sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1 " in netlists["reset_switch"]


@pytest.mark.parametrize("field, value", [("l", 0.1), ("w", "wide"), ("fingers", 0), ("model", "nfet_01v8_lvt"),
                                          ("model", "sky130_fd_pr__pfet_01v8")])
def test_bad_reset_switch_record_is_refused(field, value):
    with pytest.raises(RecordError):
        reset_record.check(dict(RESET_SWITCH, **{field: value}))


def test_reset_switch_record_without_its_model_is_refused():
    record = {key: value for key, value in RESET_SWITCH.items() if key != "model"}
    with pytest.raises(RecordError, match="missing model"):
        reset_record.check(record)


def test_integrator_follows_the_passives_table(netlists):
    table = integrator.values()
    text = netlists["integrator"]
    lines = " ".join(table["trim"]["lines"])
    assert f"XR1 vin sum {lines} vss trim_bank" in text
    assert f"XC1 sum out sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m={table['c1']['units']}" in text
    assert table["r1_ohms"] == passives.R1 == 2e6
    assert passives.units_for(table["c1_farads"]) == table["c1"]["units"]


def test_integrator_pins(netlists):
    lines = [f"trim{tap}" for tap in range(trim_record.check(trim_record.load_record())[1])]
    pins = ["vin", "sum", "out", "vcm", "reset", "ibias", *lines, "vdd", "vss"]
    assert integrator.pins(lines) == pins
    assert f".subckt integrator {' '.join(pins)}\n" in netlists["integrator"]


# TRIM STRING IN NGSPICE
def test_trim_string_taps_at_typical(tmp_path, netlists):
    # The last tap is closed, so the string carries one current and each tap node reads the
    # resistance from vin. Near 0 V the body's voltage terms move it by under 0.01%.
    values = trim_record.values()
    last = len(values["lines"]) - 1
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader([TEMPLATES, CASES]),
                                     undefined=jinja2.StrictUndefined)
    deck = environment.get_template("string.sp.j2").render(
        header=spice.header(spice.corners()["typical"], kit_root()), bank=netlists["trim_bank"],
        trim=dict(values, nominal=last))
    names = [f"tap{tap}_ohms" for tap in range(last + 1)]
    found = spice.figures(spice.run(deck, tmp_path), names + ["trim_code"])
    assert found["trim_code"] == last
    for name, ohms in zip(names, values["ohms"]):
        assert found[name] == pytest.approx(ohms, rel=2e-4)
