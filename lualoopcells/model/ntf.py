import numpy as np
from scipy import signal

GRID_POINTS = 8192
OBG_TOLERANCE = 1e-6
BISECTION_STEPS = 60      # 40 halvings reach the default 1e-12


class ModelError(ValueError):
    pass


def out_of_band_gain(zeros, poles, points=GRID_POINTS):
    """Peak of |NTF| on the unit circle for a monic NTF given by its zeros and poles."""
    zeros = np.asarray(zeros, dtype=complex)
    poles = np.asarray(poles, dtype=complex)
    if zeros.size == 0 or poles.size == 0 or not (np.all(np.isfinite(zeros)) and np.all(np.isfinite(poles))):
        raise ModelError("the NTF needs finite zeros and poles")
    unit = np.exp(1j * np.linspace(0.0, np.pi, points))
    gain = np.abs(np.prod(unit[:, None] - zeros, axis=1) / np.prod(unit[:, None] - poles, axis=1))
    return float(gain.max())


def synthesise_ntf(order=3, obg=1.5, tolerance=1e-12, steps=BISECTION_STEPS):
    """Zeros at dc and the poles of a maximally flat high-pass whose cutoff is set by bisection.

    The bisection stops once the cutoff is known to within tolerance and fails after steps halvings.
    """
    if isinstance(order, bool) or not isinstance(order, int) or order < 1:
        raise ModelError(f"the NTF order must be a whole number of 1 or more, not {order!r}")
    if not np.isfinite(obg) or obg <= 1:
        raise ModelError(f"the out-of-band gain must be above 1, not {obg!r}")
    zeros = np.ones(order, dtype=complex)

    def gain_at(cutoff):
        _, poles, _ = signal.butter(order, cutoff, btype="highpass", output="zpk")
        return out_of_band_gain(zeros, poles), poles

    low, high = 1e-6, 1 - 1e-6
    if not gain_at(low)[0] < obg < gain_at(high)[0]:
        raise ModelError(f"no maximally flat NTF of order {order} reaches an out-of-band gain of {obg}")
    for _ in range(steps):
        middle = (low + high) / 2
        if gain_at(middle)[0] < obg:
            low = middle
        else:
            high = middle
        if high - low <= tolerance:
            break
    else:
        raise ModelError(f"the bisection for the NTF cutoff did not narrow to {tolerance} in {steps} steps "
                         f"(it stopped at {high - low:.3g})")
    _, poles = gain_at((low + high) / 2)
    return zeros, np.sort_complex(poles)


def ntf_polynomials(zeros, poles):
    """Numerator and denominator of the NTF in descending powers of z, both monic."""
    return np.real(np.poly(zeros)), np.real(np.poly(poles))
