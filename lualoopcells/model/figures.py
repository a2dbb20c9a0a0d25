"""Makes the model study's plots, doc/figures/*.png, with `python -m lualoopcells.model.figures`."""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from .design import FULL_SCALE, design, amplitude  # noqa: E402
from .simulate import convert, held_sine  # noqa: E402
from .study import BITS, CYCLES, CONVERSIONS, PHASES, SPAN, STUDY_DBFS, predicted_sqnr, span_table, sqnr_grid  # noqa: E402

OUT = Path(__file__).resolve().parents[2] / "doc" / "figures"
COMMAND = "python -m lualoopcells.model.figures"


def finish(figure, axes, path, xlabel, ylabel, title, grid="major"):
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title, fontsize=9)
    axes.grid(alpha=0.3, which=grid)
    axes.legend(fontsize=8)
    figure.text(0.99, 0.01, f"made by {COMMAND}", ha="right", va="bottom", fontsize=7, color="gray")
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


def sqnr_plot(loop, path):
    grid = sqnr_grid(loop, phase=PHASES[0])
    figure, axes = plt.subplots(figsize=(6.4, 4.4))
    for row, count in enumerate(CYCLES):
        line, = axes.plot(BITS, grid[row], marker="o", label=f"N = {count}")
        axes.plot(BITS, [predicted_sqnr(loop, count, bits) for bits in BITS], linestyle=":", color=line.get_color())
    finish(figure, axes, path, "B_ER (bits)", f"SQNR at {STUDY_DBFS:g} dBFS (dB)",
           f"SQNR against N and B_ER, {CONVERSIONS} conversions (dotted: equations 41 and 42)")


def x3_plot(loop, path):
    inputs = held_sine(amplitude(STUDY_DBFS), CONVERSIONS, PHASES[0])
    figure, axes = plt.subplots(figsize=(6.4, 4.4))
    bins = np.linspace(-0.5, 0.5, 81)
    for count in CYCLES:
        x3 = convert(loop, inputs, count).x3_end / (FULL_SCALE / 2)
        density, edges = np.histogram(x3, bins=bins, density=True)
        axes.plot((edges[:-1] + edges[1:]) / 2, density, label=f"N = {count}")
    finish(figure, axes, path, "x3(N) / (UFS/2)", "probability density",
           f"Distribution of x3(N) at {STUDY_DBFS:g} dBFS, {CONVERSIONS} conversions")


def span_plot(loop, path):
    figure, axes = plt.subplots(figsize=(6.4, 4.4))
    for label, follows in (("every path scaled by g", True), ("DAC charge fixed by Cd", False)):
        rows = span_table(loop, SPAN, dac_follows=follows)
        axes.semilogy([row.g for row in rows], [row.x3_peak for row in rows], marker="o", label=label)
    axes.axhline(FULL_SCALE / 2, color="black", linestyle="--", linewidth=1, label="UFS/2")
    finish(figure, axes, path, "integrator gain g = nominal R C / actual R C",
           "x3 peak up to -3 dBFS, 61 cycles (UFS/2 = 1)", "x3 over the R*C span", grid="both")


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    loop = design()
    sqnr_plot(loop, OUT / "sqnr_versus_cycles_and_bits.png")
    x3_plot(loop, OUT / "x3_distribution.png")
    span_plot(loop, OUT / "rc_span.png")
    for path in sorted(OUT.glob("*.png")):
        print(path.relative_to(OUT.parents[1]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
