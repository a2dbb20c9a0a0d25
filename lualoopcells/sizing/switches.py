# RESET SWITCH
# One nfet_01v8 across C1. A PMOS half would never turn on near vcm. Its leakage at 125 C is the
# junction's, about 13 pA against 10 pA whatever L is, and it integrates on C1 for a whole
# conversion (cell:reset_switch in signoff/pending).
RESET_SWITCH = {
    "w": 1.0,
    "l": 0.5,
    "fingers": 1,
}

# TRIM SWITCH
# One nfet_01v8 from each tap of R1's string to sum, in two fingers with sum on the inner
# diffusion. The size is the smallest whose on-resistance drifts by 1% of a trim step or less over
# the signal swing at the slow corner, while its leakage into sum stays below 10 pA
# (.venv/bin/python -m lualoopcells.sizing.trim_bank).
TRIM_SWITCH = {
    "w": 2.1,
    "l": 0.15,
    "fingers": 2,
}
