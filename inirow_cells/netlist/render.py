"""Render a cell's schematic (SPICE subcircuit) from its design object with Jinja2."""
from __future__ import annotations

from dataclasses import replace
from pathlib import Path

import jinja2

from ..draw.mos import Device

TEMPLATES = Path(__file__).parent / "templates"
ENV = jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)),
                         undefined=jinja2.StrictUndefined, keep_trailing_newline=True)


def merge_parallel(devices: list[Device]) -> list[Device]:
    """Fingers with the same terminals (drain and source either way round), model and size
    become one device with m = their count."""
    groups: dict[tuple, Device] = {}
    for d in devices:
        key = (tuple(sorted((d.d, d.s))), d.g, d.b, d.model, d.w, d.l)
        if key in groups:
            g = groups[key]
            groups[key] = replace(g, m=g.m + d.m)
        else:
            groups[key] = d
    return list(groups.values())


def render_cell(design, template: str = "mos_cell.spice.j2") -> str:
    design.validate()
    return ENV.get_template(template).render(
        name=design.name, about=design.about, ports=list(design.ports),
        devices=merge_parallel(design.devices()))
