# OP-AMP INPUT PAIR M1/M2
INPUT_PAIR = {
    "w": 40.0,        # per device, um
    "l": 2.0,
    "fingers": 4,     # per device, so ABBAABBA
}

# NMOS BIAS MIRROR
# M8 takes ibias; M5 gives the pair 2.5 ibias and M7 sinks 5 ibias (3 and 6 uA at ibias = 1.2 uA).
# The op-amp sizing moved the counts from 3, 12 and 28: the old M7 drew 14 uA at the nominal bias,
# twice what the 2 uA DAC peak of R1 = 2 Mohm needs, and the smaller tail lets a 0.9 pF Cc set the
# UGF. Every count is now even, so each device faces both ways equally.
CURRENT_MIRROR = {
    "unit_w": 0.5,
    "l": 2.0,
    "units": {"M8": 4, "M5": 10, "M7": 20},
}
