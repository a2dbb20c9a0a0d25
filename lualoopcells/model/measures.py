import numpy as np

from .ntf import ModelError


def finite_array(values, name):
    array = np.asarray(values, dtype=float) if values is not None else None
    if array is None or array.size == 0 or not np.all(np.isfinite(array)):
        raise ModelError(f"{name} must be a non-empty array of finite numbers")
    return array


def sqnr_db(estimates, inputs, amplitude):
    """SQNR of a held sine of the given amplitude: the error of each conversion is d(N) - U."""
    estimates = finite_array(estimates, "the estimates")
    inputs = finite_array(inputs, "the held inputs")
    if estimates.shape != inputs.shape:
        raise ModelError(f"{estimates.shape[0]} estimates for {inputs.shape[0]} held inputs")
    if not np.isfinite(amplitude) or amplitude <= 0:
        raise ModelError(f"the sine's amplitude must be above 0, not {amplitude!r}")
    error_power = np.mean((estimates - inputs) ** 2)
    if error_power == 0:
        raise ModelError("the estimates equal the inputs exactly, so no SQNR can be given")
    return float(10 * np.log10(amplitude**2 / 2 / error_power))


def fitted_sqnr_db(estimates, inputs, amplitude):
    """SQNR with the static gain and offset fitted out: d(N) is fitted by least squares to
    a U + b, and the error referred back to the input, (d(N) - b) / a - U."""
    estimates = finite_array(estimates, "the estimates")
    inputs = finite_array(inputs, "the held inputs")
    if estimates.shape != inputs.shape or inputs.size < 3:
        raise ModelError("a fit of gain and offset needs three estimates or more, one for each held input")
    if np.ptp(inputs) == 0:
        raise ModelError("the held inputs are all equal, so no gain can be fitted")
    gain, offset = np.polyfit(inputs, estimates, 1)
    if not np.isfinite(gain) or gain <= 0:
        raise ModelError(f"the fitted gain is {gain!r}, so the estimates do not follow the input")
    return sqnr_db((estimates - offset) / gain, inputs, amplitude)


def state_peaks(states):
    """Largest |x1|, |x2|, |x3| over every conversion and clock edge."""
    states = finite_array(states, "the states")
    if states.ndim != 3 or states.shape[2] != 3:
        raise ModelError("the states must be shaped (conversions, cycles, 3)")
    return np.abs(states).max(axis=(0, 1))


def slope_db(values, steps):
    """Mean rise per step of a figure over a sweep, from its end points."""
    values = finite_array(values, "the figures")
    if values.size < 2 or steps <= 0:
        raise ModelError("a slope needs two figures or more and a positive step")
    return float((values[-1] - values[0]) / steps)
