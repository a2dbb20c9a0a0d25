# OP-AMP INPUT PAIR M1/M2
INPUT_PAIR = {
    "w": 40.0,        # per device, um
    "l": 2.0,
    "fingers": 4,     # per device, so ABBAABBA
}

# NMOS BIAS MIRROR
# M8 takes ibias = 1.5 uA; M5 (6/2) gives the pair 3 uA a side and M7 (14/2) sinks 14 uA.
# 0.5 um is the largest unit that sets all three widths exactly. M8's odd count puts its last
# unit at the centre of the row with its source on the left, so two of M8's three units face
# one way and one the other, where M5 and M7 split 6 to 6 and 14 to 14. The op-amp sizing
# decides whether M8 moves to an even count.
CURRENT_MIRROR = {
    "unit_w": 0.5,
    "l": 2.0,
    "units": {"M8": 3, "M5": 12, "M7": 28},
}
