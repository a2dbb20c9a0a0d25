import sys

from .design import FS_HZ, coefficient_rows, design, first_integrator_gain


def coefficient_table(loop):
    lines = ["| Coefficient | Value |", "|---|---|"]
    lines += [f"| {name} | {value:.6g} |" for name, value in coefficient_rows(loop)]
    gain = first_integrator_gain(loop)
    lines += [f"| \\|b1 c1\\| | {gain:.6g} |", f"| R C at fs = 320 kHz | {1 / (gain * FS_HZ) * 1e6:.4g} us |"]
    return "\n".join(lines)


def main():
    print(coefficient_table(design()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
