from functools import lru_cache

import numpy as np

from .loop import realise, scale
from .measures import finite_array
from .ntf import ModelError, synthesise_ntf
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

# TRIMMED BAND
# After each calibration k_r, the input resistors' gain against the DAC charge, sits at or below
# CEILING, and it drifts by up to DRIFT_ALLOWANCE before the next one, so the states are scaled
# for the worst k_r over the band that this leaves.
CEILING = 1.0
DRIFT_ALLOWANCE = 0.001
CALIBRATION_ERROR = 1e-4  # largest error of a measured k_r, far above the model's
BAND_FLOOR = 0.9          # below the lowest k_r of the trim, where no state peaks higher
BAND_STEP = 0.005
BAND_FINE_STEP = 0.0005   # within 1% of the top, where the peaks climb fastest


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


def band_top(ceiling=CEILING, drift=DRIFT_ALLOWANCE, error=CALIBRATION_ERROR):
    """Highest k_r in use: the ceiling of the calibration, raised by its error and the drift."""
    return ceiling * (1 + drift) * (1 + error)


def band_gains(floor=BAND_FLOOR, top=None, step=BAND_STEP, fine_step=BAND_FINE_STEP):
    """The k_r at which the scaling looks for each state's peak, from floor to the top of the band."""
    top = band_top() if top is None else top
    if not 0 < floor < top or not 0 < fine_step <= step:
        raise ModelError(f"no band of k_r from {floor} to {top} in steps of {step} and {fine_step}")
    fine_start = max(floor, top - 0.01)
    coarse = np.arange(floor, fine_start, step)
    fine = np.arange(fine_start, top, fine_step)
    return tuple(float(value) for value in np.unique(np.round(np.concatenate([coarse, fine, [top]]), 10)))


def band_peaks(unscaled, gains, cycles=SCALING_CYCLES):
    """Each state's worst peak over the fixed-DAC loop at every k_r of gains."""
    largest = amplitude(MAX_INPUT_DBFS)
    peaks = [worst_inputs(unscaled.with_gain(gain, dac_follows=False), largest, cycles) for gain in gains]
    return np.max(peaks, axis=0)


@lru_cache(maxsize=8)
def design(tau=TAU, obg=OBG, gains=None):
    """The scaled CIFF+IFF loop: every state peaks at PEAK_TARGET of UFS/2 at -3 dBFS, over every
    k_r of gains with the DAC charge fixed (the trimmed band unless given)."""
    gains = band_gains() if gains is None else tuple(gains)
    zeros, poles = synthesise_ntf(ORDER, obg)
    unscaled = realise(zeros, poles, tau=tau)
    return scale(unscaled, band_peaks(unscaled, gains), PEAK_TARGET * FULL_SCALE / 2)


def untrimmed_design(tau=TAU, obg=OBG):
    """The loop scaled at k_r = 1 alone, as it was before the trim, for the cost of the band."""
    return design(tau, obg, gains=(1.0,))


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



