import copy
import json
import re

import pytest

from lualoopcells import benches
from lualoopcells.cells import integrator, ota, reset_switch
from lualoopcells.primitives.finger_row import SD_LENGTH
from lualoopcells.primitives.record import RecordError
from lualoopcells.sizing import passives
from lualoopcells.sizing.switches import RESET_SWITCH

MOS = re.compile(r"^X\S+ (?:\S+ ){4}sky130_fd_pr__[np]fet_01v8 (.*)$", re.M)


@pytest.fixture(scope="module")
def netlists():
    return benches.schematics()


@pytest.fixture
def record():
    return copy.deepcopy(ota.load_record())


def elements(text):
    return [line for line in text.splitlines() if line and line[0] not in "*." and not line.startswith("+")]


# IDEAL ELEMENTS
@pytest.mark.parametrize("cell", ["ota", "reset_switch", "integrator"])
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


# OTA RECORD
def test_ota_devices_follow_the_record(record):
    devices = {device.name: device for device in ota.devices(record)}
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
        ota.check(record)


def test_garbled_ota_record_file_is_refused(tmp_path):
    path = tmp_path / "ota.json"
    path.write_text('{"note": "x", "load": ')
    with pytest.raises(RecordError, match="cannot read"):
        ota.load_record(path)
    with pytest.raises(RecordError, match="cannot read"):
        ota.load_record(tmp_path / "missing.json")


def test_committed_rz_length_is_the_kits(record):
    assert record["rz"]["length"] == passives.length_for(record["rz"]["ohms"])


# RESET SWITCH AND INTEGRATOR
def test_reset_switch_sizes():
    device = reset_switch.device(RESET_SWITCH)
    assert (device.w, device.l, device.drain, device.source, device.gate) == (1.0, 0.5, "d", "s", "g")


@pytest.mark.parametrize("field, value", [("l", 0.1), ("w", "wide"), ("fingers", 0)])
def test_bad_reset_switch_record_is_refused(field, value):
    with pytest.raises(RecordError):
        reset_switch.check(dict(RESET_SWITCH, **{field: value}))


def test_integrator_follows_the_passives_table(netlists):
    table = integrator.values()
    text = netlists["integrator"]
    assert f"XR1 vin sum vss sky130_fd_pr__res_xhigh_po_0p69 L={table['r1_length']:g}" in text
    assert f"XC1 sum out sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m={table['c1']['units']}" in text
    assert table["r1_ohms"] == 2e6
    assert passives.units_for(table["c1_farads"]) == table["c1"]["units"]


def test_integrator_pins():
    # trim lines join with the trim bank
    assert integrator.PINS == ["vin", "sum", "out", "vcm", "reset", "ibias", "vdd", "vss"]
