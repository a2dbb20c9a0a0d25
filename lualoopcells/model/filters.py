import numpy as np

from .design import FULL_SCALE
from .loop import check_tau
from .ntf import ModelError


def check_bits(bits):
    if isinstance(bits, bool) or not isinstance(bits, (int, np.integer)) or bits < 0:
        raise ModelError(f"B_ER must be a whole number of 0 or more, not {bits!r}")
    return int(bits)


def er_gain(bits):
    """kER: 2 for a single-bit extended-range ADC, 1 otherwise."""
    return 2.0 if check_bits(bits) == 1 else 1.0


def alpha_beta_gamma(tau):
    """Equations (35) to (37) of the extended-range paper, for an SCR pulse in the second half period."""
    tau = check_tau(tau)
    decay = np.exp(-1 / (2 * tau))
    alpha = (8 * tau**2 * (1 - decay) - 4 * tau + 1) / 8
    beta = -(2 * tau * (1 - decay) - 2 + decay) / 2
    gamma = 1 - decay
    return alpha, beta, gamma


def filter_gain(loop, bits):
    """k of equation (38). Our SCR pulse has unit area, not unit height, so tau is not a factor."""
    c1, c2, c3 = loop.c
    return er_gain(bits) * loop.a1 * c1 * c2 * c3


def cancellation_taps(loop, cycles, bits):
    """Taps h(1) .. h(N) of H_NC(z) = k (alpha/(z-1) + beta/(z-1)^2 + gamma/(z-1)^3)."""
    if isinstance(cycles, bool) or not isinstance(cycles, (int, np.integer)) or cycles < 3:
        raise ModelError(f"the filter needs N of 3 or more taps, not {cycles!r}")
    alpha, beta, gamma = alpha_beta_gamma(loop.tau)
    m = np.arange(1, cycles + 1)
    return filter_gain(loop, bits) * (alpha + beta * (m - 1) + gamma * (m - 1) * (m - 2) / 2)


def output_gain(loop, cycles, bits):
    """G of equation (39)."""
    c1, c2, c3 = loop.c
    return 6 / (er_gain(bits) * cycles**3 * loop.b1 * c1 * c2 * c3)


def er_quantise(x3, bits, full_scale=FULL_SCALE):
    """The extended-range ADC: kER x3 quantised mid-rise with B_ER bits over +/-full_scale/2."""
    bits = check_bits(bits)
    x3 = np.asarray(x3, dtype=float)
    if bits == 0:
        return np.zeros_like(x3)
    step = full_scale / 2**bits
    levels = 2**bits
    code = np.clip(np.floor(er_gain(bits) * x3 / step), -levels // 2, levels // 2 - 1)
    return (code + 0.5) * step


def estimate(loop, conversions, bits, gain=1.0, residue_weight=1.0):
    """d(N) = G (sum of h(m) v(N-m) + kER-quantised x3(N) / residue_weight) / gain for every conversion.

    A chip whose input resistors are off by k_r against the DAC charge gives the loop
    loop.with_gain(k_r, dac_follows=False), whose own filter is this one with gain k_r and
    residue_weight k_r squared, because c2 and c3 follow R while a1 c1 = Cd / C1 does not.
    """
    gain = positive_figure("the filter's gain", gain)
    residue_weight = positive_figure("the residue weight", residue_weight)
    cycles = conversions.bits.shape[1]
    taps = cancellation_taps(loop, cycles, bits)
    incremental = conversions.bits[:, ::-1] @ taps
    residue = er_quantise(conversions.x3_end, bits) / residue_weight
    return output_gain(loop, cycles, bits) * (incremental + residue) / gain


def positive_figure(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating)) or not np.isfinite(value) or value <= 0:
        raise ModelError(f"{name} must be a finite number above 0, not {value!r}")
    return float(value)
