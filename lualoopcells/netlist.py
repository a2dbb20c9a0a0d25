from pathlib import Path

import jinja2

TEMPLATES = Path(__file__).resolve().parents[1] / "templates"


def render(template, **values):
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                                     keep_trailing_newline=True)
    return environment.get_template(template).render(**values)


def write(out_dir, cell, text):
    path = Path(out_dir) / "spice" / f"{cell}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path
