from pathlib import Path

from lualoopcells.model.design import design
from lualoopcells.model.report import coefficient_table
from lualoopcells.sizing import passives

MODEL_NOTE = Path(__file__).resolve().parents[1] / "doc" / "model.md"


def test_model_note_holds_the_current_coefficients():
    assert coefficient_table(design()) in MODEL_NOTE.read_text()


def test_model_note_holds_the_current_component_values():
    assert passives.table(passives.integrator_values(design())) in MODEL_NOTE.read_text()
