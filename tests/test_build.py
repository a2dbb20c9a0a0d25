import pytest

from lualoopcells import build
from lualoopcells.benches import BENCHES
from lualoopcells.build import main as build_main
from lualoopcells.kit import GENCELL_PROCEDURES, GENERATORS, KitError, find_kit
from lualoopcells.primitives import current_mirror as mirror_module
from lualoopcells.primitives.cells import view_paths
from lualoopcells.primitives.input_pair import input_pair
from lualoopcells.sizing.first_cells import CURRENT_MIRROR, INPUT_PAIR

NFET = "sky130::sky130_fd_pr__nfet_01v8"


def files_under(folder):
    return sorted(path.relative_to(folder).as_posix() for path in folder.rglob("*") if path.is_file())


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
    monkeypatch.setitem(build.CELLS, "current_mirror", (mirror_module.current_mirror, mirror_module.check, bad))
    assert build_main([str(tmp_path), *cells]) == 1
    assert "current_mirror: l = 0.145 um" in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []


def test_bad_record_removes_its_cells_old_views(tmp_path, monkeypatch):
    paths = view_paths(tmp_path, "current_mirror")
    for path in (paths.gds, paths.spice):
        path.parent.mkdir(parents=True)
        path.write_text("stale")
    bad = dict(CURRENT_MIRROR, units="many")
    monkeypatch.setitem(build.CELLS, "current_mirror", (mirror_module.current_mirror, mirror_module.check, bad))
    assert build_main([str(tmp_path)]) == 1
    assert files_under(tmp_path) == []


def test_failed_drawing_leaves_no_stale_view(tmp_path, monkeypatch, capsys):
    paths = view_paths(tmp_path, "input_pair")
    for path in (paths.gds, paths.spice):
        path.parent.mkdir(parents=True)
        path.write_text("stale")
    monkeypatch.setenv("PATH", str(tmp_path / "nothing"))
    assert build_main([str(tmp_path), "--cell", "input_pair"]) == 1
    assert "magic is not on PATH" in capsys.readouterr().err
    assert files_under(tmp_path) == []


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
