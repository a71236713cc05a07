"""Drain and source diffusion on the rendered schematic against the drawn layout."""
import re

import klayout.db as kdb
import pytest

from inirow_cells.cells import CELLS
from inirow_cells.draw.mos import segment_share
from inirow_cells.netlist.render import render_cell
from inirow_cells.tech import DBU, layer

INSTANCE = re.compile(r"^X\S+ .* (sky130_fd_pr__[np]fet_01v8) (.*)$")


def schematic_terminals(text: str) -> list[tuple[float, float]]:
    """(area um2, perimeter um) of every drain and every source, as written."""
    out = []
    for line in text.splitlines():
        match = INSTANCE.match(line)
        if not match:
            continue
        values = dict(field.split("=") for field in match.group(2).split())
        assert {"ad", "as", "pd", "ps"} <= set(values), line
        for area, perimeter in (("ad", "pd"), ("as", "ps")):
            a, p = float(values[area]), float(values[perimeter])
            assert a > 0 and p > 0, line
            out.append((a, p))
    assert out, "no kit instance in the schematic"
    return out


def drawn_terminals(canvas) -> list[tuple[float, float]]:
    """(area, perimeter) of each finger's share of the diffusion beside its gate, read from
    the drawing: diffusion outside the gates, split evenly among the gates it touches."""
    layout = kdb.Layout()
    layout.dbu = DBU
    top = layout.create_cell("top")
    for name in ("diff", "poly"):
        index = layout.layer(*layer(name))
        for box in canvas.shapes[name]:
            top.shapes(index).insert(kdb.DBox(box.x1, box.y1, box.x2, box.y2))
    diff = kdb.Region(top.begin_shapes_rec(layout.layer(*layer("diff")))).merged()
    poly = kdb.Region(top.begin_shapes_rec(layout.layer(*layer("poly")))).merged()
    gates = diff & poly
    out = []
    for segment in (diff - poly).each():
        touching = gates.interacting(kdb.Region(segment)).count()
        assert touching in (1, 2), "a diffusion segment beside no gate or beside three"
        share = (segment.area() * DBU ** 2 / touching, segment.perimeter() * DBU / touching)
        out += [share] * touching
    return out


def agree(written, drawn, tolerance=0.01) -> bool:
    if len(written) != len(drawn):
        return False
    return all(abs(w[0] - d[0]) <= tolerance * d[0] and abs(w[1] - d[1]) <= tolerance * d[1]
               for w, d in zip(sorted(written), sorted(drawn)))


def test_every_comparator_instance_carries_its_diffusion():
    assert len(schematic_terminals(render_cell(CELLS["trimmed_comparator"]))) == 2 * 586


@pytest.mark.parametrize("cell", ["trimmed_comparator", "cc_pair"])
def test_schematic_diffusion_equals_the_drawn(cell):
    design = CELLS[cell]
    canvas, _ = design.draw()
    assert agree(schematic_terminals(render_cell(design)), drawn_terminals(canvas))


def test_a_diffusion_two_percent_off_is_seen():
    design = CELLS["cc_pair"]
    canvas, _ = design.draw()
    drawn = drawn_terminals(canvas)
    written = schematic_terminals(render_cell(design))
    assert not agree([(a * 1.02, p) for a, p in written], drawn)
    assert not agree(written[1:], drawn)


def test_shared_and_end_segments_by_hand():
    # 1 um finger: end 0.285 um long, shared 0.28 um split in two, perimeter with gate edges
    assert segment_share(1.0, 0, 2) == pytest.approx((0.285, 2.57))
    assert segment_share(1.0, 1, 2) == pytest.approx((0.14, 1.28))
    assert segment_share(1.0, 2, 2) == pytest.approx((0.285, 2.57))
