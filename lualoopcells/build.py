import argparse
import sys
from pathlib import Path

from . import benches
from .cells import integrator, ota, reset_switch, trim_bank
from .cells.schematic import write as write_schematic
from .kit import KitError, find_kit
from .primitives import current_mirror, input_pair
from .primitives.cells import view_paths
from .primitives.record import RecordError
from .primitives.magic import MagicError
from .sizing.first_cells import CURRENT_MIRROR, INPUT_PAIR
from .sizing.passives import SizingError
from .sizing.switches import RESET_SWITCH, TRIM_SWITCH

# name: (primitive, its record check, record)
CELLS = {
    "input_pair": (input_pair.input_pair, input_pair.check, INPUT_PAIR),
    "current_mirror": (current_mirror.current_mirror, current_mirror.check, CURRENT_MIRROR),
}

# name: schematic writer from the passives table, for cells with no layout yet
SCHEMATICS = {
    "ota": lambda table: ota.netlist(ota.load_record()),
    "reset_switch": lambda table: reset_switch.netlist(RESET_SWITCH),
    "trim_bank": lambda table: trim_bank.netlist(table["trim"]["record"], TRIM_SWITCH, table["r1_ohms"]),
    "integrator": integrator.netlist,
}


def remove_views(out_dir, name):
    paths = view_paths(out_dir, name)
    for path in (paths.gds, paths.spice):
        path.unlink(missing_ok=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lualoopcells.build", description="Write every cell's layout and schematic.")
    parser.add_argument("out_dir", nargs="?", default="build", metavar="OUTPUT_FOLDER",
                        help="folder that receives gds/, spice/ and Magic's work in mag/ (default: build)")
    parser.add_argument("--kit", help="process kit under $PDK_ROOT (default: $PDK, else sky130A)")
    parser.add_argument("--cell", action="append", choices=sorted({**CELLS, **SCHEMATICS}),
                        help="only this cell (repeatable); cells with no layout yet and the benches are written on every run")
    options = parser.parse_args(argv)

    # KIT AND EVERY RECORD
    # A bad record fails every build, with or without --cell, and its cell's old views go,
    # since they no longer match the record.
    try:
        kit = find_kit(options.kit)
    except KitError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    bad = []
    for name, (_, check, record) in CELLS.items():
        try:
            check(record)
        except RecordError as error:
            print(f"error: {error}", file=sys.stderr)
            remove_views(options.out_dir, name)
            bad.append(name)
    for name, check in (("ota", lambda: ota.check(ota.load_record())), ("reset_switch", lambda: reset_switch.check(RESET_SWITCH)),
                        ("trim_bank", trim_bank.check_records)):
        try:
            check()
        except RecordError as error:
            print(f"error: {error}", file=sys.stderr)
            (Path(options.out_dir) / "spice" / f"{name}.spice").unlink(missing_ok=True)
            bad.append(name)
    if bad:
        return 1

    # DRAWING
    for name in [name for name in options.cell or CELLS if name in CELLS]:
        primitive, _, record = CELLS[name]
        remove_views(options.out_dir, name)
        try:
            drawn = primitive(record, options.out_dir, kit=kit.name)
        except (RecordError, KitError, MagicError) as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        print(f"{name}: {drawn.gds} {drawn.spice}")

    # SCHEMATICS AND BENCHES
    table = integrator.values()
    for name, netlist in SCHEMATICS.items():
        path = Path(options.out_dir) / "spice" / f"{name}.spice"
        path.unlink(missing_ok=True)
        try:
            print(f"{name}: {write_schematic(options.out_dir, name, netlist(table))}")
        except (RecordError, SizingError) as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
    for path in benches.write(options.out_dir, table):
        print(f"bench: {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
