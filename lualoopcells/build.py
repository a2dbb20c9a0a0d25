import argparse
import shutil
import sys
from pathlib import Path

import jinja2

from . import benches
from .cells import integrator
from .kit import KitError, find_kit
from .netlist import write as write_schematic
from .primitives import current_mirror, input_pair
from .primitives.cells import render_schematic, view_paths
from .primitives.record import RecordError
from .primitives.magic import MagicError
from .spice import SpiceError
from .sizing import reset_switch as reset_record, trim_record
from .sizing.first_cells import CURRENT_MIRROR, INPUT_PAIR
from .sizing.opamp import record as opamp_record
from .sizing.passives import SizingError
from .sizing.switches import RESET_SWITCH

# name: (primitive module, record), drawn by the module's function of the same name
CELLS = {
    "input_pair": (input_pair, INPUT_PAIR),
    "current_mirror": (current_mirror, CURRENT_MIRROR),
}

# cells with no layout yet, whose schematics the build writes itself
SCHEMATICS = [name for name in benches.SCHEMATICS if name not in CELLS]


def remove_views(out_dir, name):
    paths = view_paths(out_dir, name)
    for path in (paths.gds, paths.spice):
        path.unlink(missing_ok=True)


def attempt(problems, name, make):
    """make()'s result, or None with one line in problems saying why it failed."""
    try:
        return make()
    except RecordError as error:
        problems.append(str(error))
    except (SizingError, SpiceError) as error:
        problems.append(f"{name}: {error}")
    except jinja2.TemplateSyntaxError as error:
        problems.append(f"{name}: template {error.filename} line {error.lineno}: {error.message}")
    except jinja2.TemplateError as error:
        problems.append(f"{name}: template {error}")
    except OSError as error:
        problems.append(f"{name}: {error}")
    return None


def main(argv=None):
    parser = argparse.ArgumentParser(prog=".venv/bin/python -m lualoopcells.build", description="Write every cell's layout and schematic.")
    parser.add_argument("out_dir", nargs="?", default="build", metavar="OUTPUT_FOLDER",
                        help="folder that receives gds/, spice/ and Magic's work in mag/ (default: build)")
    parser.add_argument("--kit", help="process kit under $PDK_ROOT (default: $PDK, else sky130A)")
    parser.add_argument("--cell", action="append", choices=sorted(benches.SCHEMATICS),
                        help="only this cell (repeatable); cells with no layout yet and the benches are written on every run")
    options = parser.parse_args(argv)
    out_dir = Path(options.out_dir)
    drawn = [name for name in options.cell or CELLS if name in CELLS]
    problems = []

    # Nothing in the output folder is removed or written until every check below has passed, so a
    # build that fails a check leaves the last good views in place. A bad record fails every
    # build, with or without --cell.

    # KIT AND MAGIC
    try:
        kit = find_kit(options.kit)
    except KitError as error:
        problems.append(str(error))
    if drawn and shutil.which("magic") is None:
        problems.append("magic is not on PATH")

    # RECORDS
    for name, (module, record) in CELLS.items():
        attempt(problems, name, lambda: module.check(record))
    for name, check in (("ota", lambda: opamp_record.check(opamp_record.load_record())),
                        ("reset_switch", lambda: reset_record.check(RESET_SWITCH)),
                        ("trim_bank", trim_record.check_records)):
        attempt(problems, name, check)

    # TEXTS IN MEMORY
    for name, (module, record) in CELLS.items():
        attempt(problems, name, lambda: render_schematic(module.CELL, module.PINS, module.devices(record)))
    schematics, decks = {}, {}
    table = attempt(problems, "integrator", integrator.values)
    if table is not None:
        for name in SCHEMATICS:
            schematics[name] = attempt(problems, name, lambda: benches.SCHEMATICS[name](table))
        for name in benches.BENCHES:
            decks[name] = attempt(problems, f"{name} bench", lambda: benches.render(name, table=table))

    # A garbled record often fails both its check and its rendering with the same message.
    if problems:
        for problem in dict.fromkeys(problems):
            print(f"error: {problem}", file=sys.stderr)
        return 1

    # LAYOUTS
    for name in drawn:
        module, record = CELLS[name]
        remove_views(out_dir, name)
        try:
            views = getattr(module, name)(record, out_dir, kit=kit.name)
        except (RecordError, KitError, MagicError) as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        print(f"{name}: {views.gds} {views.spice}")

    # SCHEMATICS AND BENCHES
    for name, text in schematics.items():
        print(f"{name}: {write_schematic(out_dir, name, text)}")
    for path in benches.write(out_dir, decks):
        print(f"bench: {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
