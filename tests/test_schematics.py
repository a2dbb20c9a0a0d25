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

MOS = re.compile(r"^X\S+ (?:\S+ ){4}sky130_fd_pr__[np]fet_01v8 (.*)$", re.M)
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
    assert devices["M6"].w / devices["M4"].w == record["load"]["units"]["M6"] / record["load"]["units"]["M4"]
    assert (devices["M4"].drain, devices["M4"].gate) == ("first", "diode")
    assert all(device.source == device.body == "vdd" for device in devices.values())


def test_ota_netlist_carries_cc_and_rz(record):
    text = ota.netlist(record)
    assert f"W=10.5 L=10.5 m={record['cc']['units']}" in text
    assert f"L={record['rz']['length']:g}" in text


@pytest.mark.parametrize("damage, message", [
    (lambda r: r.pop("cc"), "cc"),
    (lambda r: r["load"]["units"].__setitem__("M4", 6), "as many units in M3 as in M4"),
    (lambda r: r["load"].__setitem__("unit_w", 0.415), "load.unit_w"),
    (lambda r: r["cc"].__setitem__("units", 0), "cc.units"),
    (lambda r: r["rz"].__setitem__("length", 12.0), "does not give"),
    (lambda r: r["rz"].__setitem__("ohms", "36k"), "rz.ohms"),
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


def test_committed_rz_length_is_the_kits(record):
    assert record["rz"]["length"] == passives.length_for(record["rz"]["ohms"])


# RESET SWITCH AND INTEGRATOR
def test_reset_switch_sizes():
    device = reset_record.device(RESET_SWITCH)
    assert (device.w, device.l, device.drain, device.source, device.gate) == (1.0, 0.5, "d", "s", "g")


@pytest.mark.parametrize("field, value", [("l", 0.1), ("w", "wide"), ("fingers", 0)])
def test_bad_reset_switch_record_is_refused(field, value):
    with pytest.raises(RecordError):
        reset_record.check(dict(RESET_SWITCH, **{field: value}))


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
