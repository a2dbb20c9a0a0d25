import os
from dataclasses import dataclass
from pathlib import Path


class KitError(RuntimeError):
    pass


@dataclass(frozen=True)
class Kit:
    name: str
    root: Path

    @property
    def magicrc(self):
        return self.root / "libs.tech" / "magic" / f"{self.name}.magicrc"


def find_kit(name="sky130A"):
    """Locate a process kit under PDK_ROOT and check that Magic can be started with it."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set, so no kit can be found")
    kit = Kit(name, Path(pdk_root) / name)
    if not kit.magicrc.is_file():
        raise KitError(f"kit '{name}' has no Magic setup under PDK_ROOT ({kit.magicrc} is missing)")
    return kit
