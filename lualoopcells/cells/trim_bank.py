from ..netlist import render
from ..sizing.passives import R1
from ..sizing.switches import TRIM_SWITCH
from ..sizing.trim_record import parts


def netlist(record=None, switch=TRIM_SWITCH, r1=R1):
    return render("trim_bank.spice.j2", **parts(record, switch, r1))
