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


def convert(loop, inputs, cycles):
    """Run every conversion of the held inputs from reset for N cycles, all at once."""
    cycles = check_cycles(cycles)
    inputs = np.atleast_1d(np.asarray(inputs, dtype=float))
    if inputs.ndim != 1 or inputs.size == 0 or not np.all(np.isfinite(inputs)):
        raise ModelError("the held inputs must be a non-empty list of finite numbers")
    matrices = cycle_matrices(loop)
    d = np.array(loop.d)
    state = np.zeros((inputs.size, 3))
    states = [state]
    bits = []
    for _ in range(cycles):
        y = state @ d + loop.b4 * inputs
        v = np.where(y >= 0, 1.0, -1.0)
        state = state @ matrices.step.T + np.outer(inputs, matrices.from_input) + np.outer(v, matrices.from_dac)
        bits.append(v)
        states.append(state)
    return Conversions(np.array(bits).T, np.stack(states, axis=1))


def held_sine(amplitude, conversions, phase=0.0):
    """A sine held once per conversion, at evenly spread phases."""
    angles = 2 * np.pi * (np.arange(conversions) + phase) / conversions
    return amplitude * np.sin(angles)
