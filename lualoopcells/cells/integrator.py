from ..model.design import design
from ..sizing import passives
from . import schematic

CELL = "integrator"
# The trim lines join the pins with the trim bank.
PINS = ["vin", "sum", "out", "vcm", "reset", "ibias", "vdd", "vss"]


def values():
    """R1's length, C1's units and the load from the passives table."""
    table = passives.integrator_values(design())
    return {
        "r1_ohms": table.r[0],
        "r1_length": passives.length_for(table.r[0]),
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
    table = table or values()
    return schematic.render("integrator.spice.j2", pins=PINS, r1_length=table["r1_length"], c1=table["c1"])
