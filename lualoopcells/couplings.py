import argparse
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from .build import CELLS
from .kit import KitError, find_kit
from .primitives.magic import MagicError
from .primitives.record import RecordError

# The cell is flattened first, so that ext2spice writes one flat netlist that holds the devices
# placed by the kit's generators and every coupling between them and the wiring.
EXTRACT = """\
crashbackups stop
drc off
gds read {gds}
load {cell}
flatten {cell}_flat
load {cell}_flat
select top cell
extract do local
ext2spice lvs
ext2spice subcircuit top on
ext2spice cthresh 0
extract no resistance
extract all
ext2spice -o {cell}_flat.spice
quit -noprompt
"""
COUPLING = re.compile(r"^C\S+ (\S+) (\S+) ([\d.e+-]+)f$")
TIMEOUT_S = 300


class ExtractionError(RuntimeError):
    pass


def extract(gds, cell, folder, kit):
    """Extract a cell's GDS with Magic into folder and return the flat netlist's text."""
    if shutil.which("magic") is None:
        raise ExtractionError("magic is not on PATH")
    folder = Path(folder)
    script = folder / "extract.tcl"
    script.write_text(EXTRACT.format(gds=Path(gds).resolve(), cell=cell))
    try:
        done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(kit.magicrc), script.name],
                              cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S,
                              stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise ExtractionError(f"magic did not finish extracting {cell} in {TIMEOUT_S} s") from None
    output = folder / f"{cell}_flat.spice"
    if done.returncode != 0 or not output.is_file():
        tail = "\n".join((done.stdout + done.stderr).strip().splitlines()[-10:])
        raise ExtractionError(f"magic failed to extract {cell} (exit {done.returncode}):\n{tail}")
    return output.read_text()


def build_and_extract(cell, folder, kit=None):
    """Build a project cell from its sizing record into folder and extract it.

    Returns the schematic's text and the extracted netlist's text.
    """
    if cell not in CELLS:
        raise ExtractionError(f"no laid-out cell named {cell}; the cells are {', '.join(CELLS)}")
    module, record = CELLS[cell]
    kit = kit or find_kit()
    views = getattr(module, cell)(record, folder, kit.name)
    return views.spice.read_text(), extract(views.gds, cell, folder, kit)


def couplings(netlist):
    """Coupling capacitance in F between each pair of nets, keyed by a frozenset of the two names."""
    found = {}
    for line in netlist.splitlines():
        if not line.startswith("C"):
            continue
        match = COUPLING.match(line)
        if not match:
            raise ExtractionError(f"unparsed capacitor line: {line}")
        pair = frozenset(match.group(1, 2))
        if len(pair) != 2:
            raise ExtractionError(f"capacitor from a net to itself: {line}")
        found[pair] = found.get(pair, 0.0) + float(match.group(3)) * 1e-15
    if not found:
        raise ExtractionError("the extracted netlist holds no coupling capacitance")
    return found


def coupling_lines(found):
    """One line per pair of nets in fF to three significant digits, in the order of the net names."""
    named = sorted(tuple(sorted(pair)) + (value,) for pair, value in found.items())
    return [f"C({first}, {second}) = {value * 1e15:.3g} fF" for first, second, value in named]


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Build a laid-out cell from its sizing record in a temporary folder, extract it "
                    "with Magic and print the coupling capacitance between each pair of its nets.")
    parser.add_argument("cell", choices=sorted(CELLS))
    options = parser.parse_args(argv)

    try:
        with tempfile.TemporaryDirectory(prefix=f"couplings-{options.cell}-") as folder:
            _, netlist = build_and_extract(options.cell, folder)
            lines = coupling_lines(couplings(netlist))
    except (ExtractionError, KitError, MagicError, RecordError) as error:
        print(f"couplings: {error}", file=sys.stderr)
        return 1

    print(f"{options.cell}: coupling capacitance between nets, Magic extraction without resistance")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
