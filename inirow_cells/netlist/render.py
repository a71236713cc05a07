"""SPICE subcircuit of a cell, rendered from its design object."""
from __future__ import annotations

from pathlib import Path

import jinja2


def environment(folder: Path) -> jinja2.Environment:
    """Jinja2 for SPICE: an undefined name is an error, the last newline is kept."""
    return jinja2.Environment(loader=jinja2.FileSystemLoader(str(folder)),
                              undefined=jinja2.StrictUndefined, keep_trailing_newline=True)


ENV = environment(Path(__file__).parent / "templates")


def render_cell(design, template: str = "mos_cell.spice.j2") -> str:
    # One instance a finger, never m=, because the kit's mismatch ignores m
    design.validate()
    return ENV.get_template(template).render(
        name=design.name, about=design.about, ports=list(design.ports),
        devices=design.devices())
