import argparse
import sys

from .kit import KitError
from .primitives.current_mirror import current_mirror
from .primitives.input_pair import input_pair
from .primitives.record import RecordError
from .primitives.magic import MagicError
from .sizing.first_cells import CURRENT_MIRROR, INPUT_PAIR

CELLS = {
    "input_pair": (input_pair, INPUT_PAIR),
    "current_mirror": (current_mirror, CURRENT_MIRROR),
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lualoopcells.build", description="Write every cell's layout and schematic.")
    parser.add_argument("out_dir", nargs="?", default="build")
    parser.add_argument("--kit", default="sky130A")
    parser.add_argument("--cell", action="append", choices=sorted(CELLS), help="only this cell (repeatable)")
    options = parser.parse_args(argv)
    for name in options.cell or CELLS:
        primitive, record = CELLS[name]
        try:
            views = primitive(record, options.out_dir, kit=options.kit)
        except (RecordError, KitError, MagicError) as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        print(f"{name}: {views.gds} {views.spice}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
