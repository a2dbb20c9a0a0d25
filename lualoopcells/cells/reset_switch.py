from ..netlist import render
from ..sizing.reset_switch import parts

PINS = ["d", "s", "g", "b"]


def netlist(record):
    return render("reset_switch.spice.j2", **parts(record))
