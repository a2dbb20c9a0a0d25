"""Makes the model study's plots, doc/figures/*.png, with `.venv/bin/python -m lualoopcells.model.figures`."""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from .design import FULL_SCALE, design, amplitude  # noqa: E402
from .simulate import convert, held_sine  # noqa: E402
from .calibration import SQNR_LOSS_DB, floor_figures, interval_kelvin, load_trim, span, span_point  # noqa: E402
from .design import CEILING  # noqa: E402
from .study import BITS, CYCLES, CONVERSIONS, PHASES, STUDY_DBFS, predicted_sqnr, sqnr_grid, worst_x3  # noqa: E402

OUT = Path(__file__).resolve().parents[2] / "doc" / "figures"
COMMAND = ".venv/bin/python -m lualoopcells.model.figures"     # as run from the checkout after make
SPAN_FINE_STEP = 0.005
SPAN_TRIM_POINTS = 105
SPAN_CONVERSIONS = 2000


def label(axes, xlabel, ylabel, title, grid="major"):
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title, fontsize=9)
    axes.grid(alpha=0.3, which=grid)
    axes.legend(fontsize=8)


def finish(figure, axes, path, xlabel, ylabel, title, grid="major"):
    label(axes, xlabel, ylabel, title, grid)
    figure.text(0.99, 0.01, f"made by {COMMAND}", ha="right", va="bottom", fontsize=7, color="gray")
    # the label's strip at the bottom is kept clear of the axis titles
    figure.tight_layout(rect=(0, 0.025, 1, 1))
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
    """x3 peak and SQNR over the span of g, untrimmed and with the R1 trim at its calibrated code."""
    trim = load_trim()
    low, high = span()
    kelvin = interval_kelvin()
    fine = np.round(np.arange(0.66, high + SPAN_FINE_STEP, SPAN_FINE_STEP), 4)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 7.6), sharex=True)
    for text, follows in (("no trim, every path scaled by g", True), ("no trim, DAC charge fixed by Cd", False)):
        upper.semilogy(fine, [worst_x3(loop.with_gain(g, follows)) for g in fine], label=text, linewidth=1)

    points = [span_point(loop, trim, g, conversions=SPAN_CONVERSIONS) for g in np.linspace(low, high, SPAN_TRIM_POINTS)]
    gains = [point.g for point in points]
    upper.semilogy(gains, [point.x3_peak for point in points], label=f"R1 trim, calibrated code, {kelvin:.1f} K of drift",
                   linewidth=1.5, color="black")
    upper.axhline(FULL_SCALE / 2, color="black", linestyle="--", linewidth=1, label="UFS/2")
    for axes in (upper, lower):
        for code, factor in enumerate(trim.factors()):
            if low < CEILING * factor < high:
                axes.axvline(CEILING * factor, color="gray", linestyle=":", linewidth=0.8)
        axes.axvspan(0.66, low, color="gray", alpha=0.1)
    label(upper, "", "x3 peak up to -3 dBFS, 61 cycles (UFS/2 = 1)",
          f"x3 over the R*C span; dotted: g where the calibration moves to the next of {trim.taps} taps", grid="both")

    nominal = floor_figures(loop, 1.0, drift=0.0, conversions=SPAN_CONVERSIONS)
    for bits, colour in ((0, "tab:blue"), (10, "tab:red")):
        lower.plot(gains, [min(point.fitted[(bits, warming)] for warming in (0.0, kelvin, -kelvin)) for point in points],
                   color=colour, label=f"B={bits}, gain and offset fitted, worst over the drift")
        lower.plot(gains, [point.raw[(bits, 0.0)] for point in points], color=colour, linestyle="--",
                   label=f"B={bits}, raw d(N) - U at calibration")
        for kind, style in (("fitted", "-"), ("raw", "--")):
            lower.axhline(nominal[(kind, bits)] - SQNR_LOSS_DB, color=colour, linestyle=style, linewidth=0.6, alpha=0.5)
    finish(figure, lower, path, "g = Ts / (R1 Cd), against nominal",
           "SQNR at N = 25, -6 dBFS (dB)", "SQNR of the trimmed, calibrated chip; thin lines: 3 dB under k_r = 1")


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
