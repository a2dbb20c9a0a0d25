from ..model.design import design
from ..netlist import render
from ..sizing import passives, trim_record

CELL = "integrator"


def pins(trim_lines):
    return ["vin", "sum", "out", "vcm", "reset", "ibias", *trim_lines, "vdd", "vss"]


def values():
    """R1 and its trim bank, C1's units and the load from the passives table."""
    table = passives.integrator_values(design())
    return {
        "r1_ohms": table.r[0],
        "trim": trim_record.values(r1=table.r[0]),
        "c1_farads": table.c[0],
        "c1": {"unit_w": passives.UNIT_W, "unit_l": passives.UNIT_L, "units": passives.units_for(table.c[0])},
        "c1_drawn": passives.units_for(table.c[0]) * passives.mim_capacitance(passives.UNIT_W, passives.UNIT_L),
        "load": passives.first_load(table),
        "r2_length": passives.length_for(table.r[1]),
        "rff1_length": passives.length_for(table.summer_resistor("Rff1").ohms),
        "dac_peak": table.dac_peak,
        "ts": table.ts,
        "vref": table.vref,
    }


def netlist(table=None):
    table = values() if table is None else table
    return render("integrator.spice.j2", pins=pins(table["trim"]["lines"]), trim_lines=table["trim"]["lines"],
                  c1=table["c1"])
