from pathlib import Path

# BIAS
IBIAS = 1.5e-6
IBIAS_TOLERANCE = 0.2
SETS = {"sized": IBIAS * (1 - IBIAS_TOLERANCE), "supply": IBIAS * (1 + IBIAS_TOLERANCE)}

# REVIEW RULES
HEADROOM_MIN = 0.18             # V of VDS on the pair
OFFSET_SIGMAS = 2.3
# ngspice drops the xhigh_po body's temperature coefficient, so the slow corner's phase margin
# is also taken with Rz 12% low, as silicon has it at 125 C.
RZ_SLOW = 0.88
SWING = 0.45                    # V about vcm at the integrator output
BAND = (10.0, 4000.0)           # Hz
NOISE_AGREEMENT = 0.25          # hand against .noise, share of the density in V^2/Hz
SLOW, FAST = "slow", "fast"

# LOOK-UP RUNS
BUILD = Path(__file__).resolve().parents[3] / "build" / "sizing"


class SizingError(RuntimeError):
    pass
