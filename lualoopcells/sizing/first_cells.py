# OP-AMP INPUT PAIR M1/M2
INPUT_PAIR = {
    "w": 40.0,        # per device, um
    "l": 2.0,
    "fingers": 4,     # per device, so ABBAABBA
}

# NMOS BIAS MIRROR
# M8 takes ibias; M5 gives the pair 2.5 ibias and M7 sinks 6 ibias (3 and 7.2 uA at ibias = 1.2 uA).
# The first op-amp sizing moved the counts from 3, 12 and 28, so that the smaller tail lets a Cc near
# 1 pF set the UGF. With the replica-biased nulling device M7 went from 20 to 24 units, because the
# larger gm6 lifts the phase margin at the fast corner, where it is least. Every count is even, so
# each device faces both ways equally.
CURRENT_MIRROR = {
    "unit_w": 0.5,
    "l": 2.0,
    "units": {"M8": 4, "M5": 10, "M7": 24},
}
