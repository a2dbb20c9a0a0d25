from dataclasses import dataclass
from pathlib import Path

from ..kit import find_kit
from ..netlist import render
from . import magic
from .finger_row import SD_LENGTH

MODEL = "sky130_fd_pr__nfet_01v8"


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    w: float     # total of all fingers, um
    l: float
    nf: int

    # Every finger is drawn alone with its own drain and source, each SD_LENGTH long, and the
    # kit's models count the gate edge in the perimeter (permod = 1), as Magic's extraction does.
    @property
    def junction_area(self):
        return self.w * SD_LENGTH

    @property
    def junction_perimeter(self):
        return 2 * (self.w + self.nf * SD_LENGTH)

    @property
    def drain_junction(self):
        """(area um2, perimeter um) of the drain diffusions."""
        return self.junction_area, self.junction_perimeter

    @property
    def source_junction(self):
        return self.junction_area, self.junction_perimeter


@dataclass(frozen=True)
class SharedSource(Device):
    """Fingers in one diffusion, drain and source alternating with a drain at each end, so every
    source diffusion lies between two gates and serves both. nf is even."""

    # A shared diffusion holds one contact row, which fits in SD_LENGTH, and both of its long
    # edges are gate edges.
    def diffusions(self, count):
        finger_w = self.w / self.nf
        return count * finger_w * SD_LENGTH, count * 2 * (finger_w + SD_LENGTH)

    @property
    def drain_junction(self):
        return self.diffusions(self.nf // 2 + 1)

    @property
    def source_junction(self):
        return self.diffusions(self.nf // 2)


@dataclass(frozen=True)
class Views:
    gds: Path
    spice: Path


def render_schematic(cell, pins, devices):
    return render("primitive.spice.j2", cell=cell, pins=pins, devices=devices, model=MODEL)


def view_paths(out_dir, cell):
    return Views(Path(out_dir) / "gds" / f"{cell}.gds", Path(out_dir) / "spice" / f"{cell}.spice")


def build(cell, pins, devices, draw, out_dir, kit_name=None):
    """Write one cell's schematic and layout; nothing is written when the kit can't be found."""
    kit = find_kit(kit_name)
    paths = view_paths(out_dir, cell)
    netlist = render_schematic(cell, pins, devices)
    script = magic.MagicScript(cell)
    draw(script)
    gds = magic.run(script, kit, Path(out_dir) / "mag" / cell, paths.gds)
    spice = paths.spice
    spice.parent.mkdir(parents=True, exist_ok=True)
    spice.write_text(netlist)
    return Views(gds, spice)
