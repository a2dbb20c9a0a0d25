import argparse
import sys

from .model.report import markdown
from .spice import LIMITS, SpiceError, corners

HEADER = ("Corner", "Process", "Supply (V)", "Temperature (C)", "Res and cap")


def corner_table(limits=LIMITS):
    """The specification's corners as a markdown table, in the specification's order."""
    rows = [(corner.name, corner.process, f"{corner.vdd:g}", f"{corner.temp:g}",
             "typical" if corner.passives == "typ" else corner.passives)
            for corner in corners(limits).values()]
    return markdown(HEADER, rows)


def supply_range(limits=LIMITS):
    """Lowest and highest supply over the corners, V."""
    supplies = [corner.vdd for corner in corners(limits).values()]
    return min(supplies), max(supplies)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the specification's corners as a markdown table.")
    parser.add_argument("limits", nargs="?", default=str(LIMITS), help="specification file (default: %(default)s)")
    options = parser.parse_args(argv)
    try:
        print(corner_table(options.limits))
    except SpiceError as error:
        print(f"corner_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
