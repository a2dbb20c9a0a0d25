from ..netlist import render
from ..sizing.opamp.record import check, devices

PINS = ["inp", "inn", "out", "ibias", "vdd", "vss"]


def netlist(record):
    sizes = check(record)
    cc_w, cc_l, cc_units = sizes["cc"]
    return render("ota.spice.j2", load=devices(record), cc={"unit_w": cc_w, "unit_l": cc_l, "units": cc_units},
                  rz={"length": sizes["rz"][1]})
