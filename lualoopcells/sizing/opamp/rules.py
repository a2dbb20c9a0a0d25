from pathlib import Path

# BIAS
IBIAS = 1.5e-6
IBIAS_TOLERANCE = 0.2
SETS = {"sized": IBIAS * (1 - IBIAS_TOLERANCE), "supply": IBIAS * (1 + IBIAS_TOLERANCE)}

# REVIEW RULES
HEADROOM_MIN = 0.18             # V of VDS on the pair
OFFSET_SIGMAS = 2.3
SWING = 0.45                    # V about vcm at the integrator output
BAND = (10.0, 4000.0)           # Hz
NOISE_AGREEMENT = 0.25          # hand against .noise, share of the density in V^2/Hz
SLOW, FAST = "slow", "fast"

# REPLICA RULES
TRACKING_MAX = 0.015            # V of |V(rep) - V(first)|
OVERDRIVE_SIGMAS = 6.0          # of Mz's gate drive error, so no mismatch sample leaves Mz below threshold
OVERDRIVE_AIM = 0.15            # V of VGS - Vth on Mz, reported and not checked
FEED_HEADROOM_MIN = 0.05        # V of |VDS| - |vdsat| on M12
SINK_HEADROOM_MIN = 0.05        # V of VDS - vdsat on M9

# LOOK-UP RUNS
BUILD = Path(__file__).resolve().parents[3] / "build" / "sizing"


class SizingError(RuntimeError):
    pass
