# RESET SWITCH
# One nfet_01v8 across C1. L = 0.5 um keeps its off-leakage at 125 C below 10 pA, because the
# leakage integrates on C1 for a whole conversion. A PMOS half would never turn on near vcm.
RESET_SWITCH = {
    "w": 1.0,
    "l": 0.5,
    "fingers": 1,
}
