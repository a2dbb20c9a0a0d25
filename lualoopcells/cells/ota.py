from ..netlist import render
from ..sizing.opamp.record import check, devices, nulling_devices, sink_device

PINS = ["inp", "inn", "out", "ibias", "vdd", "vss"]


def netlist(record):
    sizes = check(record)
    cc_w, cc_l, cc_units = sizes["cc"]
    return render("ota.spice.j2", load=devices(record), nulling=nulling_devices(record),
                  nulling_model=sizes["nulling"][0], sink=sink_device(record),
                  cc={"unit_w": cc_w, "unit_l": cc_l, "units": cc_units})
