from pathlib import Path

from lualoopcells.model.design import design, ntf
from lualoopcells.model.report import coefficient_table, pole_text
from lualoopcells.sizing import passives

MODEL_NOTE = Path(__file__).resolve().parents[1] / "doc" / "model.md"


def test_model_note_holds_the_current_coefficients():
    assert coefficient_table(design()) in MODEL_NOTE.read_text()


def test_model_note_holds_the_current_poles():
    assert pole_text(ntf()[1]) in MODEL_NOTE.read_text()


def test_pole_text_of_a_hand_set():
    assert pole_text([0.5, 0.25 - 0.125j, 0.25 + 0.125j]) == "0.5000, 0.2500-0.1250j, 0.2500+0.1250j"


def test_model_note_holds_the_current_component_values():
    assert passives.table(passives.integrator_values(design())) in MODEL_NOTE.read_text()
