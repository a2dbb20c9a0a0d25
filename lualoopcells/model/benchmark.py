"""Speed of the model: conversions per second at N = 25. A figure to track, not a test."""
import sys
import time

from .design import amplitude, design
from .filters import estimate
from .simulate import convert, held_sine

CYCLES = 25
CONVERSIONS = 20000
REPEATS = 5


def main():
    loop = design()
    inputs = held_sine(amplitude(-6.0), CONVERSIONS)
    best = float("inf")
    for _ in range(REPEATS):
        start = time.perf_counter()
        estimate(loop, convert(loop, inputs, CYCLES), 10)
        best = min(best, time.perf_counter() - start)
    print(f"{CONVERSIONS / best:.0f} conversions per second at N = {CYCLES} ({CONVERSIONS} conversions, best of {REPEATS})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
