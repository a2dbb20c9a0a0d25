import ast
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parents[1] / "lualoopcells"

# A module may import from its own layer and the ones above it. A top-level module that is not
# named here sits in the last layer, with the commands.
LAYERS = (
    ("lualoopcells.kit", "lualoopcells.spice", "lualoopcells.netlist"),
    ("lualoopcells.model",),
    ("lualoopcells.primitives",),
    ("lualoopcells.sizing",),
    ("lualoopcells.cells",),
)


def layer(module):
    for index, prefixes in enumerate(LAYERS):
        if any(module == prefix or module.startswith(prefix + ".") for prefix in prefixes):
            return index
    return len(LAYERS)


def module_name(path):
    parts = path.relative_to(PACKAGE.parent).with_suffix("").parts
    return ".".join(parts[:-1] if parts[-1] == "__init__" else parts)


def imported(name, source, package=False):
    """Every module of the package that the source imports from, relative imports resolved."""
    found = []
    for node in ast.walk(ast.parse(source)):
        if isinstance(node, ast.Import):
            found += [alias.name for alias in node.names]
        elif isinstance(node, ast.ImportFrom) and node.level:
            base = name.split(".")
            base = base[:len(base) - node.level + package]
            if not base:
                raise ValueError(f"{name} imports from above the package")
            target = ".".join([*base, node.module] if node.module else base)
            found += [target] if node.module else [f"{target}.{alias.name}" for alias in node.names]
        elif isinstance(node, ast.ImportFrom):
            found.append(node.module)
    return [module for module in found if module == "lualoopcells" or module.startswith("lualoopcells.")]


def upward(name, source, package=False):
    """(module, imported module) for each import from a later layer."""
    return [(name, target) for target in imported(name, source, package) if layer(target) > layer(name)]


def test_imports_run_one_way():
    modules = sorted(PACKAGE.rglob("*.py"))
    assert len(modules) > 30
    found = [pair for path in modules for pair in upward(module_name(path), path.read_text(), path.stem == "__init__")]
    assert found == []


@pytest.mark.parametrize("name, package, source, wrong", [
    ("lualoopcells.sizing.trim_bank", False, "from ..cells import reset_switch\n", ["lualoopcells.cells"]),
    ("lualoopcells.primitives.cells", False, "from .. import build\n", ["lualoopcells.build"]),
    ("lualoopcells.sizing.opamp", True, "from ...benches import BAND\n", ["lualoopcells.benches"]),
    ("lualoopcells.sizing.opamp.hand", False, "from ...cells.ota import netlist\n", ["lualoopcells.cells.ota"]),
    ("lualoopcells.primitives.cells", False, "from ..sizing.first_cells import INPUT_PAIR\n",
     ["lualoopcells.sizing.first_cells"]),
    ("lualoopcells.netlist", False, "import lualoopcells.model.design\n", ["lualoopcells.model.design"]),
    ("lualoopcells.cells.ota", False, "from ..sizing.opamp.record import check\nfrom ..netlist import render\n", []),
    ("lualoopcells.build", False, "from .cells import ota\nfrom . import benches\n", []),
    ("lualoopcells.sizing.opamp", True, "from .record import check\nfrom ..first_cells import INPUT_PAIR\n", []),
    ("lualoopcells.model.design", False, "import numpy\nfrom .loop import realise\n", []),
])
def test_an_upward_import_is_found(name, package, source, wrong):
    assert upward(name, source, package) == [(name, target) for target in wrong]


def test_an_import_from_outside_the_package_or_a_garbled_file_is_refused():
    with pytest.raises(ValueError):
        upward("lualoopcells.kit", "from .. import elsewhere\n")
    with pytest.raises(SyntaxError):
        upward("lualoopcells.kit", "from . import (\n")
