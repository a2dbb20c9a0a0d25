import sys

from .design import FS_HZ, coefficient_rows, design, first_integrator_gain, ntf


def markdown(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def coefficient_table(loop):
    lines = ["| Coefficient | Value |", "|---|---|"]
    lines += [f"| {name} | {value:.6g} |" for name, value in coefficient_rows(loop)]
    gain = first_integrator_gain(loop)
    lines += [f"| \\|b1 c1\\| | {gain:.6g} |", f"| R C at fs = 320 kHz | {1 / (gain * FS_HZ) * 1e6:.4g} us |"]
    return "\n".join(lines)


def pole_text(poles):
    """The NTF's poles to four places, as the model note quotes them."""
    return ", ".join(f"{pole.real:.4f}" if pole.imag == 0 else f"{pole.real:.4f}{pole.imag:+.4f}j" for pole in poles)


def main():
    print(f"NTF poles: {pole_text(ntf()[1])}\n")
    print(coefficient_table(design()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
