import shutil
import subprocess
from pathlib import Path

from ..kit import NFET_GENERATOR

GRID = 0.005  # Magic's internal unit on sky130A (magscale 1 2)


class MagicError(RuntimeError):
    pass


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class MagicScript:
    """Collects the Tcl that draws one top cell; coordinates are in um."""

    def __init__(self, cell):
        self.cell = cell
        self.lines = []

    def add(self, line):
        self.lines.append(line)

    def box(self, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.add(f"box {x0}um {y0}um {x1}um {y1}um")

    def paint(self, layer, x0, y0, x1, y1):
        self.box(x0, y0, x1, y1)
        self.add(f"paint {layer}")

    def device(self, name, x, y, params):
        """Place a kit nfet with its bounding box centred on (x, y), which is the gate's centre."""
        words = " ".join(f"{key} {value}" for key, value in params.items())
        self.add("box values 0 0 0 0")
        self.add(f"magic::gencell {NFET_GENERATOR} {name} {words}")
        self.add(f"select cell {name}")
        self.add(f"place_centred {snap(x)} {snap(y)}")

    def via1(self, x, y):
        """A via1 cut centred on (x, y) with both metals grown around it."""
        half_cut, half_pad = 0.13, 0.22
        self.paint("metal1", x - half_pad, y - half_pad, x + half_pad, y + half_pad)
        self.paint("metal2", x - half_pad, y - half_pad, x + half_pad, y + half_pad)
        self.paint("via1", x - half_cut, y - half_cut, x + half_cut, y + half_cut)

    def port(self, name, index, layer, x0, y0, x1, y1):
        self.box(x0, y0, x1, y1)
        self.add(f"label {name} c {layer}")
        self.add(f"port make {index}")

    def text(self, gds_path):
        body = "\n".join("    " + line for line in self.lines)
        return f"""\
foreach old [glob -nocomplain *.mag] {{ file delete $old }}
proc place_centred {{x y}} {{
    set bb [box values]
    set width [expr {{[lindex $bb 2] - [lindex $bb 0]}}]
    set height [expr {{[lindex $bb 3] - [lindex $bb 1]}}]
    if {{$width % 2 || $height % 2}} {{ error "device box $bb is not centred on the grid" }}
    move to [expr {{round($x / {GRID}) - $width / 2}}]i [expr {{round($y / {GRID}) - $height / 2}}]i
}}
if {{[catch {{
    load {self.cell}
    box values 0 0 0 0
{body}
    select clear
    writeall force
    gds write {gds_path}
}} message]}} {{
    puts stderr "lualoopcells: $message"
    exit 1
}}
quit -noprompt
"""


def run(script, kit, work_dir, gds_path):
    """Run a script in Magic's batch mode with the kit's startup file and check that it wrote the GDS."""
    if shutil.which("magic") is None:
        raise MagicError("magic is not on PATH")
    work_dir = Path(work_dir)
    work_dir.mkdir(parents=True, exist_ok=True)
    gds_path = Path(gds_path)
    gds_path.parent.mkdir(parents=True, exist_ok=True)
    if gds_path.exists():
        gds_path.unlink()
    tcl = work_dir / f"{script.cell}.tcl"
    tcl.write_text(script.text(gds_path.resolve()))
    done = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(kit.magicrc), tcl.name],
        cwd=work_dir, capture_output=True, text=True, timeout=600, stdin=subprocess.DEVNULL,
    )
    (work_dir / f"{script.cell}.magic.out").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not gds_path.is_file():
        tail = "\n".join((done.stdout + done.stderr).strip().splitlines()[-10:])
        raise MagicError(f"magic failed on {script.cell} (exit {done.returncode}):\n{tail}")
    return gds_path
