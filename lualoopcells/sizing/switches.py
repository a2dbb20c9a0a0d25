# RESET SWITCH
# One nfet_01v8_lvt across C1. A PMOS half would never turn on near vcm. The gate is at vdd and
# the source on sum at vcm, so an nfet_01v8 has only vdd/2 of VGS, is near threshold at -40 C and
# 1.62 V, and saturates in weak inversion from the top of the swing. The lower threshold clears C1
# from either end within one clock period of reset (rows reset_residue*). L is 1 um rather than
# 0.5 um because the closed switch's lower resistance takes phase margin in reset mode at the fast
# corner. Its junctions' leakage at 125 C counts in the leakage on sum
# (.venv/bin/python -m lualoopcells.sizing.trim_bank).
RESET_SWITCH = {
    "model": "sky130_fd_pr__nfet_01v8_lvt",
    "w": 1.0,
    "l": 1.0,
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
