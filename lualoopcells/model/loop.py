from dataclasses import dataclass, replace

import numpy as np
from scipy import signal
from scipy.linalg import expm

from .ntf import ModelError, ntf_polynomials

DAC_START = 0.5   # the SCR pulse fills the second half of each clock period


@dataclass(frozen=True)
class Realisation:
    """CIFF+IFF loop in units of Ts, with full scale at +/-1 (UFS = 2).

    x1' = c1 (b1 u - a1 v r(t)),  x2' = c2 x1,  x3' = c3 x2,  y = d1 x1 + d2 x2 + d3 x3 + b4 u,
    where v = +/-1 is the comparator's decision and r(t) the SCR pulse of unit area. Every
    integrator inverts, so c1 to c3 are negative and d1 and d3 carry the signs that undo it.
    """
    a1: float
    b1: float
    c: tuple
    d: tuple
    b4: float
    tau: float

    def with_gain(self, g, dac_follows=True):
        """The same loop with every integrator's gain scaled by g, the nominal R C over the actual one.

        With dac_follows False the SCR DAC's charge Cd Vref stays fixed while R moves, so the
        input path scales by g and the DAC path does not.
        """
        spread = replace(self, c=tuple(value * g for value in self.c))
        return spread if dac_follows else replace(spread, a1=self.a1 / g)


def check_tau(tau):
    if isinstance(tau, bool) or not isinstance(tau, (int, float)) or not np.isfinite(tau) or tau <= 0:
        raise ModelError(f"the DAC's mean lifetime tau must be above 0, not {tau!r}")
    if tau > 2:
        raise ModelError(f"the DAC's mean lifetime tau = {tau} Ts leaves most of the charge undelivered")
    return float(tau)


def chain_matrix(c):
    matrix = np.zeros((3, 3))
    matrix[1, 0], matrix[2, 1] = c[1], c[2]
    return matrix


@dataclass(frozen=True)
class CycleMatrices:
    """x(n+1) = step x(n) + from_input u + from_dac v over one clock period."""
    step: np.ndarray
    from_input: np.ndarray
    from_dac: np.ndarray


def cycle_matrices(loop):
    """Exact one-period update of the integrators, held input and the SCR DAC's exponential state.

    The augmented state is (x1, x2, x3, u, q); q is the DAC current, which starts at v/tau at
    the middle of the period and decays with tau. It is dropped at the end of the period, because
    the SCR capacitor is recharged then.
    """
    c1 = loop.c[0]
    system = np.zeros((5, 5))
    system[:3, :3] = chain_matrix(loop.c)
    system[0, 3] = c1 * loop.b1
    first_half = system.copy()
    system[0, 4] = -c1 * loop.a1
    system[4, 4] = -1 / loop.tau
    second_half = system
    before = expm(first_half * DAC_START)
    after = expm(second_half * (1 - DAC_START))
    whole = after @ before
    return CycleMatrices(whole[:3, :3], whole[:3, 3], after[:3, 4] / loop.tau)


def pulse_response(loop, samples):
    """States at t = 1 .. samples after one DAC pulse (v = +1) in the first period, from zero."""
    matrices = cycle_matrices(loop)
    state = matrices.from_dac.copy()
    response = [state]
    for _ in range(samples - 1):
        state = matrices.step @ state
        response.append(state)
    return np.array(response)


def realise(zeros, poles, tau=0.1, c=(-1.0, -1.0, -1.0), b4=1.0):
    """Coefficients d1 to d3 whose sampled loop filter equals 1/NTF - 1, for the given integrator gains."""
    tau = check_tau(tau)
    if len(ntf_polynomials(zeros, poles)[0]) != 4:
        raise ModelError("the CIFF+IFF loop here has three integrators, so the NTF must be of order 3")
    target = target_response(zeros, poles, 3)

    # the comparator sees -y, summed over the states, for a unit DAC pulse
    unit = Realisation(a1=1.0, b1=1.0, c=tuple(c), d=(0.0, 0.0, 0.0), b4=b4, tau=tau)
    states = pulse_response(unit, 3)
    d = np.linalg.solve(-states, target)
    return Realisation(a1=1.0, b1=1.0, c=tuple(float(v) for v in c), d=tuple(float(v) for v in d), b4=b4, tau=tau)


def loop_filter_response(loop, samples):
    """Sampled response of -y to one DAC pulse, the L(z) that the loop realises."""
    return -(pulse_response(loop, samples) @ np.array(loop.d))


def target_response(zeros, poles, samples):
    """Samples 1 .. samples of the impulse response of L(z) = 1/NTF - 1."""
    numerator, denominator = ntf_polynomials(zeros, poles)
    impulse = np.zeros(samples + 1)
    impulse[0] = 1.0
    return signal.lfilter(denominator - numerator, numerator, impulse)[1:]


def scale(loop, peaks, target_peak):
    """Scale each state so that its peak becomes target_peak; the bitstream is unchanged."""
    factors = np.array([target_peak / peak for peak in peaks])
    previous = np.concatenate(([1.0], factors[:-1]))
    c = tuple(float(value) for value in np.array(loop.c) * factors / previous)
    d = tuple(float(value) for value in np.array(loop.d) / factors)
    return replace(loop, c=c, d=d)
