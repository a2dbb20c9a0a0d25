from functools import lru_cache

import numpy as np

from .loop import realise, scale
from .measures import finite_array
from .ntf import synthesise_ntf
from .simulate import conversion_peaks

# DESIGN CHOICES
ORDER = 3
OBG = 1.5
TAU = 0.1                 # SCR mean lifetime, in Ts
MAX_INPUT_DBFS = -3.0
PEAK_TARGET = 0.9         # each state's peak at the largest input, as a share of UFS/2
SCALING_CYCLES = 61       # the longest conversion of the study
FULL_SCALE = 2.0          # UFS, in units of Vref
FS_HZ = 320e3             # modulator clock


def amplitude(dbfs):
    return FULL_SCALE / 2 * 10 ** (dbfs / 20)


def worst_inputs(loop, largest, cycles, points=4001, edge_points=2000, rounds=2, keep=12):
    """Held inputs within +/-largest that drive each state furthest, and those peaks.

    The peaks are sharp in the input: the worst ones sit within a few parts in a thousand of
    the largest input, so the search packs points near both ends and then refines around the
    worst inputs found.
    """
    edge = largest * (1 - np.logspace(-9, -1.5, edge_points))
    inputs = np.concatenate([np.linspace(-largest, largest, points), edge, -edge])
    step = 2 * largest / (points - 1)
    for _ in range(rounds + 1):
        states = finite_array(conversion_peaks(loop, inputs, cycles), "the state peaks")
        order = np.argsort(states, axis=0)[-keep:]
        chosen = np.unique(inputs[order.ravel()])
        peaks = states.max(axis=0)
        step /= 50
        local = (chosen[:, None] + np.linspace(-25, 25, 101) * step).ravel()
        inputs = np.clip(np.concatenate([chosen, local]), -largest, largest)
    return peaks


@lru_cache(maxsize=8)
def design(tau=TAU, obg=OBG):
    """The scaled CIFF+IFF loop: every state peaks at PEAK_TARGET of UFS/2 at -3 dBFS."""
    zeros, poles = synthesise_ntf(ORDER, obg)
    unscaled = realise(zeros, poles, tau=tau)
    peaks = worst_inputs(unscaled, amplitude(MAX_INPUT_DBFS), SCALING_CYCLES)
    return scale(unscaled, peaks, PEAK_TARGET * FULL_SCALE / 2)


def ntf(obg=OBG):
    return synthesise_ntf(ORDER, obg)


def first_integrator_gain(loop):
    """|b1 c1|: the first integrator's gain per Ts, so R C = Ts / |b1 c1|."""
    return float(abs(loop.b1 * loop.c[0]))


def coefficient_rows(loop):
    rows = [("a1", loop.a1), ("b1", loop.b1)]
    rows += [(f"c{index}", value) for index, value in enumerate(loop.c, start=1)]
    rows += [(f"d{index}", value) for index, value in enumerate(loop.d, start=1)]
    rows += [("b4", loop.b4), ("tau (Ts)", loop.tau)]
    return rows



