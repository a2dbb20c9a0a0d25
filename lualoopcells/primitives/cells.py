from dataclasses import dataclass
from pathlib import Path

import jinja2

from ..kit import find_kit
from . import magic

TEMPLATES = Path(__file__).resolve().parents[2] / "templates"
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


@dataclass(frozen=True)
class Views:
    gds: Path
    spice: Path


def render_schematic(cell, pins, devices):
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )
    template = environment.get_template("primitive.spice.j2")
    return template.render(cell=cell, pins=pins, devices=devices, model=MODEL)


def build(cell, pins, devices, draw, out_dir, kit_name):
    """Write one cell's schematic and layout; nothing is written when the kit can't be found."""
    kit = find_kit(kit_name)
    out_dir = Path(out_dir)
    netlist = render_schematic(cell, pins, devices)
    script = magic.MagicScript(cell)
    draw(script)
    gds = magic.run(script, kit, out_dir / "mag" / cell, out_dir / "gds" / f"{cell}.gds")
    spice = out_dir / "spice" / f"{cell}.spice"
    spice.parent.mkdir(parents=True, exist_ok=True)
    spice.write_text(netlist)
    return Views(gds, spice)
