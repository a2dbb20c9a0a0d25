import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from lualoopcells import build
from lualoopcells.benches import BENCHES
from lualoopcells.build import main as build_main
from lualoopcells import netlist as schematic
from lualoopcells.kit import GENCELL_PROCEDURES, GENERATORS, KitError, find_kit
from lualoopcells.primitives import current_mirror as mirror_module
from lualoopcells.primitives.cells import view_paths
from lualoopcells.primitives.input_pair import input_pair
from lualoopcells.sizing.first_cells import CURRENT_MIRROR, INPUT_PAIR

NFET = "sky130::sky130_fd_pr__nfet_01v8"
ROOT = Path(__file__).resolve().parents[1]
# the look-ups and the corner run render their own decks, never the build
OWN_RUNS = {"benches/corners.sp.j2"}
BUILT_TEMPLATES = sorted(path.relative_to(schematic.TEMPLATES).as_posix() for path in schematic.TEMPLATES.rglob("*.j2")
                         if "lookup" not in path.relative_to(schematic.TEMPLATES).parts
                         and path.relative_to(schematic.TEMPLATES).as_posix() not in OWN_RUNS)


def files_under(folder):
    return sorted(path.relative_to(folder).as_posix() for path in folder.rglob("*") if path.is_file())


def snapshot(folder):
    """Bytes and modification time of every file, to show that a failed build touched nothing."""
    return {path.relative_to(folder).as_posix(): (path.read_bytes(), path.stat().st_mtime_ns)
            for path in folder.rglob("*") if path.is_file()}


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("built") / "build"
    assert build_main([str(folder)]) == 0
    return folder


@pytest.fixture
def filled(built, tmp_path):
    """A copy of a good build, as a failed build should find and leave it."""
    folder = tmp_path / "build"
    shutil.copytree(built, folder)
    return folder


def without_magic(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path / "nothing"))


def made_up_kit(pdk_root, name, procedures):
    """A kit folder with a magicrc and one Tcl file that defines the given procedures."""
    magic_dir = pdk_root / name / "libs.tech" / "magic"
    magic_dir.mkdir(parents=True)
    (magic_dir / f"{name}.magicrc").write_text(f"source {name}.tcl\n")
    body = "".join(f"proc {procedure} {{parameters}} {{\n    return\n}}\n" for procedure in procedures)
    (magic_dir / f"{name}.tcl").write_text("namespace eval sky130 {}\n" + body)
    return magic_dir


def every_procedure():
    return [f"{generator}_{step}" for generator in GENERATORS for step in GENCELL_PROCEDURES]


# KIT
def test_wrong_kit_fails_and_writes_nothing(tmp_path):
    with pytest.raises(KitError, match="nokit"):
        input_pair(INPUT_PAIR, tmp_path, kit="nokit")
    assert list(tmp_path.iterdir()) == []


def test_unset_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT"):
        find_kit("sky130A")


def test_build_command_fails_on_wrong_kit(tmp_path, capsys):
    assert build_main([str(tmp_path), "--kit", "nokit"]) == 1
    assert "nokit" in capsys.readouterr().err


def test_sky130A_has_every_generator():
    assert find_kit("sky130A").name == "sky130A"


def test_kit_without_sky130_generators_is_refused(tmp_path, capsys):
    assert build_main([str(tmp_path), "--kit", "ihp-sg13g2"]) == 1
    error = capsys.readouterr().err
    assert "ihp-sg13g2" in error and f"lacks the device generator {NFET}" in error
    assert list(tmp_path.iterdir()) == []


def test_nokit_with_only_a_magicrc_is_refused(tmp_path, monkeypatch):
    made_up_kit(tmp_path, "nokit", [])
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match=f"lacks the device generator {NFET}"):
        find_kit("nokit")


def test_nokit_with_every_generator_passes(tmp_path, monkeypatch):
    made_up_kit(tmp_path, "nokit", every_procedure())
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert find_kit("nokit").name == "nokit"


def test_nokit_without_one_draw_procedure_is_refused(tmp_path, monkeypatch):
    made_up_kit(tmp_path, "nokit", [name for name in every_procedure() if name != f"{NFET}_draw"])
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match=f"defines {NFET}_draw$"):
        find_kit("nokit")


def test_garbled_kit_tcl_is_refused(tmp_path, monkeypatch):
    magic_dir = made_up_kit(tmp_path, "nokit", [])
    (magic_dir / "nokit.tcl").write_bytes(bytes(range(256)) * 8)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match=NFET):
        find_kit("nokit")


def test_pdk_sets_the_default_kit(tmp_path, monkeypatch):
    made_up_kit(tmp_path, "nokit", every_procedure())
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setenv("PDK", "nokit")
    assert find_kit().name == "nokit"
    monkeypatch.delenv("PDK")
    with pytest.raises(KitError, match="kit 'sky130A'"):
        find_kit()


def test_build_command_takes_its_kit_from_pdk(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK", "nokit")
    assert build_main([str(tmp_path)]) == 1
    assert "kit 'nokit'" in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []


def test_help_names_the_output_folder(capsys):
    with pytest.raises(SystemExit):
        build_main(["--help"])
    text = capsys.readouterr().out
    assert "[OUTPUT_FOLDER]" in text and "$PDK" in text


# RECORDS BEFORE DRAWING
@pytest.mark.parametrize("cells", [[], ["--cell", "input_pair"]])
def test_bad_mirror_record_fails_before_anything_is_drawn(cells, tmp_path, monkeypatch, capsys):
    bad = dict(CURRENT_MIRROR, l=0.145)
    monkeypatch.setitem(build.CELLS, "current_mirror", (mirror_module, bad))
    assert build_main([str(tmp_path), *cells]) == 1
    assert "current_mirror: l = 0.145 um" in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []


def test_bad_record_leaves_the_old_views(filled, monkeypatch, capsys):
    before = snapshot(filled)
    bad = dict(CURRENT_MIRROR, units="many")
    monkeypatch.setitem(build.CELLS, "current_mirror", (mirror_module, bad))
    assert build_main([str(filled)]) == 1
    assert "current_mirror: units must give a count" in capsys.readouterr().err
    assert snapshot(filled) == before


# TOOLS AND TEMPLATES BEFORE WRITING
@pytest.mark.parametrize("cells", [[], ["--cell", "input_pair"], ["--cell", "current_mirror"]])
def test_missing_magic_leaves_the_output_folder_unchanged(cells, filled, tmp_path, monkeypatch, capsys):
    before = snapshot(filled)
    without_magic(monkeypatch, tmp_path)
    assert build_main([str(filled), *cells]) == 1
    assert capsys.readouterr().err == "error: magic is not on PATH\n"
    assert snapshot(filled) == before


def test_schematic_cell_needs_no_magic(tmp_path, monkeypatch):
    without_magic(monkeypatch, tmp_path)
    out = tmp_path / "build"
    assert build_main([str(out), "--cell", "ota"]) == 0
    assert not (out / "gds").exists()


def test_garbled_ota_record_leaves_every_file_unchanged(filled, tmp_path):
    tree = tmp_path / "tree"
    shutil.copytree(ROOT / "lualoopcells", tree / "lualoopcells", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "templates", tree / "templates")
    (tree / "signoff").mkdir()
    shutil.copy(ROOT / "signoff" / "integrator.limits.toml", tree / "signoff")
    record = tree / "lualoopcells" / "sizing" / "ota.json"
    record.write_text('{"note": "ota", "load": {"unit_w": 1.0,')
    before = snapshot(filled)
    done = subprocess.run([sys.executable, "-m", "lualoopcells.build", str(filled)], cwd=tree, capture_output=True,
                          text=True, timeout=300, env=dict(os.environ, PYTHONPATH=str(tree), OPENBLAS_NUM_THREADS="1"))
    assert done.returncode == 1, done.stdout + done.stderr
    assert str(record) in done.stderr and "Traceback" not in done.stderr
    assert done.stdout == ""
    assert snapshot(filled) == before


@pytest.mark.parametrize("template", BUILT_TEMPLATES)
def test_missing_template_writes_nothing(template, filled, tmp_path, monkeypatch, capsys):
    templates = tmp_path / "templates"
    shutil.copytree(schematic.TEMPLATES, templates)
    (templates / template).unlink()
    monkeypatch.setattr(schematic, "TEMPLATES", templates)
    before = snapshot(filled)
    assert build_main([str(filled)]) == 1
    output = capsys.readouterr()
    assert f"'{template}' not found" in output.err and output.out == ""
    assert snapshot(filled) == before


def test_broken_template_names_its_line(tmp_path, monkeypatch, capsys):
    templates = tmp_path / "templates"
    shutil.copytree(schematic.TEMPLATES, templates)
    with (templates / "integrator.spice.j2").open("a") as deck:
        deck.write("{% for line in trim_lines %}\n")
    monkeypatch.setattr(schematic, "TEMPLATES", templates)
    out = tmp_path / "build"
    assert build_main([str(out)]) == 1
    assert f"integrator: template {templates / 'integrator.spice.j2'} line" in capsys.readouterr().err
    assert not out.exists()


def test_every_problem_is_reported_once(tmp_path, monkeypatch, capsys):
    templates = tmp_path / "templates"
    shutil.copytree(schematic.TEMPLATES, templates)
    (templates / "ota.spice.j2").unlink()
    monkeypatch.setattr(schematic, "TEMPLATES", templates)
    monkeypatch.setitem(build.CELLS, "current_mirror", (mirror_module, dict(CURRENT_MIRROR, l=0.145)))
    without_magic(monkeypatch, tmp_path)
    out = tmp_path / "build"
    assert build_main([str(out), "--kit", "nokit"]) == 1
    lines = capsys.readouterr().err.splitlines()
    assert len(lines) == len(set(lines)) == 4
    assert "nokit" in lines[0] and lines[1] == "error: magic is not on PATH"
    assert lines[2].startswith("error: current_mirror: l = 0.145 um")
    assert lines[3].startswith("error: ota: template 'ota.spice.j2' not found")
    assert not out.exists()


def test_failed_drawing_leaves_no_stale_view(filled, tmp_path, monkeypatch, capsys):
    tools = tmp_path / "tools"
    tools.mkdir()
    magic = tools / "magic"
    magic.write_text("#!/bin/sh\nexit 1\n")
    magic.chmod(0o755)
    monkeypatch.setenv("PATH", str(tools))
    assert build_main([str(filled), "--cell", "input_pair"]) == 1
    assert "magic failed on input_pair (exit 1)" in capsys.readouterr().err
    paths = view_paths(filled, "input_pair")
    assert not paths.gds.exists() and not paths.spice.exists()


def test_good_run_writes_every_view(built):
    assert files_under(built / "gds") == ["current_mirror.gds", "input_pair.gds"]
    assert files_under(built / "spice") == ["current_mirror.spice", "input_pair.spice", "integrator.spice", "ota.spice",
                                            "reset_switch.spice", "trim_bank.spice"]
    assert files_under(built / "benches") == sorted(f"{name}.sp" for name in BENCHES)


def test_one_cell_is_drawn_alone(tmp_path):
    assert build_main([str(tmp_path), "--cell", "input_pair"]) == 0
    assert files_under(tmp_path / "gds") == ["input_pair.gds"]
    assert files_under(tmp_path / "spice") == ["input_pair.spice", "integrator.spice", "ota.spice", "reset_switch.spice",
                                                   "trim_bank.spice"]
    assert files_under(tmp_path / "benches") == sorted(f"{name}.sp" for name in BENCHES)


def test_schematic_cell_alone_draws_nothing(tmp_path):
    assert build_main([str(tmp_path), "--cell", "ota"]) == 0
    assert not (tmp_path / "gds").exists()
    assert "ota.spice" in files_under(tmp_path / "spice")
