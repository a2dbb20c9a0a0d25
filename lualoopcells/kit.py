import os
import re
from dataclasses import dataclass
from pathlib import Path

DEFAULT_KIT = "sky130A"

# DEVICE GENERATORS THE PRIMITIVES PLACE
NFET_GENERATOR = "sky130::sky130_fd_pr__nfet_01v8"
GENERATORS = (NFET_GENERATOR,)

# Magic's gencell calls these procedures of every generator, and only the conversion one is optional.
GENCELL_PROCEDURES = ("defaults", "check", "draw")

PROC = re.compile(r"^\s*proc\s+(?:::)?(\S+)", re.MULTILINE)


class KitError(RuntimeError):
    pass


@dataclass(frozen=True)
class Kit:
    name: str
    root: Path

    @property
    def magic_dir(self):
        return self.root / "libs.tech" / "magic"

    @property
    def magicrc(self):
        return self.magic_dir / f"{self.name}.magicrc"


def default_kit_name():
    return os.environ.get("PDK") or DEFAULT_KIT


def defined_procedures(folder):
    names = set()
    for path in sorted(folder.glob("*.tcl")):
        try:
            names.update(PROC.findall(path.read_text(errors="replace")))
        except OSError as error:
            raise KitError(f"cannot read {path}: {error}") from error
    return names


def kit_root(name=None):
    """The kit's folder under PDK_ROOT; $PDK, else sky130A, without a name. No folder is guessed."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set, so no kit can be found")
    return Path(pdk_root) / (name or default_kit_name())


def find_kit(name=None):
    """Locate a process kit under PDK_ROOT and check that its Magic setup has every device generator.

    Without a name the kit is $PDK, else sky130A. The generators are looked up in the Tcl files
    beside the magicrc, so a kit that can't draw the cells is refused before Magic starts.
    """
    root = kit_root(name)
    name = root.name
    kit = Kit(name, root)
    if not kit.magicrc.is_file():
        raise KitError(f"kit '{name}' has no Magic setup under PDK_ROOT ({kit.magicrc} is missing)")

    defined = defined_procedures(kit.magic_dir)
    for generator in GENERATORS:
        missing = [f"{generator}_{step}" for step in GENCELL_PROCEDURES if f"{generator}_{step}" not in defined]
        if missing:
            raise KitError(f"kit '{name}' lacks the device generator {generator}: "
                           f"no Tcl file in {kit.magic_dir} defines {' or '.join(missing)}")
    return kit
