import importlib.util
from pathlib import Path

import matplotlib
import matplotlib.pyplot as plt
import pytest
from PIL import Image

from lualoopcells.model import figures
from lualoopcells.model.design import design

SOURCE = Path(figures.__file__)


@pytest.fixture(scope="module")
def loop():
    return design()


def finishing_problems(module, loop, folder, monkeypatch):
    """What is wrong with the x3 figure that the module draws into folder, as a list of findings."""
    closed = []
    close = plt.close

    # Closing swaps the Agg canvas for a bare one, so the renderer is taken first.
    def keep(figure):
        closed.append((figure, figure.canvas.get_renderer()))
        close(figure)

    monkeypatch.setattr(plt, "close", keep)
    path = folder / "x3_distribution.png"
    try:
        module.x3_plot(loop, path)
    except Exception as error:
        return [f"drawing failed: {error!r}"]

    # FILE
    if len(closed) != 1 or not path.is_file():
        return [f"{len(closed)} figures closed, file written: {path.is_file()}"]
    figure, renderer = closed[0]
    problems = []
    with Image.open(path) as image:
        size, (dpi, _) = image.size, image.info.get("dpi", (0, 0))
    expected = tuple(round(inches * dpi) for inches in figure.get_size_inches())
    if not dpi > 0 or size != expected:
        problems.append(f"the file is {size} pixels at {dpi} dpi, not {expected}")

    # LABEL
    labels = [text for text in figure.texts if text.get_text().startswith("made by ")]
    if len(labels) != 1:
        return problems + [f"{len(labels)} made-by labels, not one"]
    extent = labels[0].get_window_extent(renderer)
    area = figure.bbox
    if not (area.x0 <= extent.x0 and extent.x1 <= area.x1 and area.y0 <= extent.y0 and extent.y1 <= area.y1):
        problems.append(f"the label spans {extent.extents.round(1)}, outside the figure {area.extents.round(1)}")
    if labels[0].get_text() != f"made by {module.COMMAND}":
        problems.append(f"the label reads {labels[0].get_text()!r}")
    return problems


def copy_with(folder, old, new):
    text = SOURCE.read_text()
    assert text.count(old) == 1, old
    path = folder / "figures_with_fault.py"
    path.write_text(text.replace(old, new))
    spec = importlib.util.spec_from_file_location("lualoopcells.model.figures_with_fault", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# FINISHED FIGURE
def test_figure_is_finished_with_its_label_inside(loop, tmp_path, monkeypatch):
    assert matplotlib.get_backend().lower() == "agg"
    assert finishing_problems(figures, loop, tmp_path, monkeypatch) == []


def test_label_names_the_command_as_run_in_the_checkout():
    assert figures.COMMAND.split() == [".venv/bin/python", "-m", figures.__name__]


# PLANTED FAULTS
FAULTS = {
    "label_corner_swapped": ("figure.text(0.99, 0.01,", "figure.text(0.01, 0.99,", "outside the figure"),
    "dpi_negative": ("dpi=110", "dpi=-110", "dpi must be positive"),
    "dpi_zero": ("dpi=110", "dpi=0", "dpi must be positive"),
}


@pytest.mark.parametrize("fault", FAULTS)
def test_planted_fault_is_found(loop, tmp_path, monkeypatch, fault):
    old, new, finding = FAULTS[fault]
    problems = finishing_problems(copy_with(tmp_path, old, new), loop, tmp_path, monkeypatch)
    assert any(finding in problem for problem in problems), problems
