from dataclasses import dataclass

import numpy as np

from .loop import cycle_matrices
from .ntf import ModelError


@dataclass(frozen=True)
class Conversions:
    bits: np.ndarray       # v(n) for n = 0 .. N-1, one row per conversion
    states: np.ndarray     # x(n) for n = 0 .. N, shape (conversions, N + 1, 3)

    @property
    def x3_end(self):
        return self.states[:, -1, 2]


def check_cycles(cycles):
    if isinstance(cycles, bool) or not isinstance(cycles, (int, np.integer)) or cycles < 3:
        raise ModelError(f"a conversion needs N of 3 or more cycles, not {cycles!r}")
    return int(cycles)


def check_inputs(inputs):
    inputs = np.atleast_1d(np.asarray(inputs, dtype=float))
    if inputs.ndim != 1 or inputs.size == 0 or not np.all(np.isfinite(inputs)):
        raise ModelError("the held inputs must be a non-empty list of finite numbers")
    return inputs


def clock(loop, inputs, cycles):
    """Yield v(n) and x(n + 1), the states one row each, for n = 0 .. N-1 from reset.

    The states are kept as three rows across the inputs, because the 3 by 3 update is much
    faster that way round than with one row per input.
    """
    matrices = cycle_matrices(loop)
    d = np.array(loop.d)
    drive = np.outer(matrices.from_input, inputs)
    dac = matrices.from_dac[:, None]
    state = np.zeros((3, inputs.size))
    for _ in range(cycles):
        v = np.where(d @ state + loop.b4 * inputs >= 0, 1.0, -1.0)
        state = matrices.step @ state + drive + dac * v
        yield v, state


def convert(loop, inputs, cycles):
    """Run every conversion of the held inputs from reset for N cycles, all at once."""
    cycles = check_cycles(cycles)
    inputs = check_inputs(inputs)
    bits = []
    states = [np.zeros((3, inputs.size))]
    for v, state in clock(loop, inputs, cycles):
        bits.append(v)
        states.append(state)
    return Conversions(np.array(bits).T, np.stack(states).transpose(2, 0, 1))


def conversion_peaks(loop, inputs, cycles):
    """Largest |x1|, |x2|, |x3| of each held input over its N cycles, one row per input.

    The same run as convert, without keeping every state, for searches over many inputs.
    """
    cycles = check_cycles(cycles)
    inputs = check_inputs(inputs)
    peaks = np.zeros((3, inputs.size))
    for _, state in clock(loop, inputs, cycles):
        np.maximum(peaks, np.abs(state), out=peaks)
    return peaks.T


def held_sine(amplitude, conversions, phase=0.0):
    """A sine held once per conversion, at evenly spread phases."""
    angles = 2 * np.pi * (np.arange(conversions) + phase) / conversions
    return amplitude * np.sin(angles)
