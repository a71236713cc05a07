"""Primitives as drawn and netlisted."""
import re
from collections import Counter

import numpy as np
import pytest

from inirow_cells.cells import CELLS
from inirow_cells.draw.vias import cut_positions
from inirow_cells.netlist.render import render_cell
from inirow_cells.primitives.cc_pair import CcPair
from inirow_cells.primitives.moscap_array import DUMMY, MoscapArray
from inirow_cells.tech import GRID, on_grid, rule


def finger_centres(pair: CcPair):
    """x centre (um) of every finger of each gate net, as drawn by the row drawer."""
    cv, _ = pair.draw()
    row = pair.row()
    out = {}
    polys = [b for b in cv.shapes["poly"] if abs(b.w - pair.l) < 1e-9]
    xs = sorted({round(b.cx, 4) for b in polys})
    gates = [g for isl in row.islands for g in isl.gates]
    assert len(xs) == len(gates)
    for x, g in zip(xs, gates):
        out.setdefault(g, []).append(x)
    return out


@pytest.mark.parametrize("fingers", [4, 8])
def test_cc_pair_devices_share_their_centroid(fingers):
    c = finger_centres(CcPair(fingers=fingers))
    assert len(c["G1"]) == len(c["G2"]) == fingers
    assert abs(np.mean(c["G1"]) - np.mean(c["G2"])) < 1e-6
    assert len(c["VSS"]) == 2          # one dummy at each end


def test_cc_pair_imbalance_is_drawn_and_netlisted():
    p = CcPair(w=2.0, imbalance=0.05)
    assert p.widths() == (2.05, 1.95)
    assert p.drawn_imbalance() == pytest.approx(0.05)
    text = render_cell(p)
    assert "W=2.050" in text and "W=1.950" in text
    cv, _ = p.draw()
    heights = sorted({round(b.h, 3) for b in cv.shapes["diff"]})
    assert heights == [1.95, 2.05]


@pytest.mark.parametrize("bits", [6, 4])
def test_moscap_bits_are_binary_and_centred(bits):
    a = MoscapArray(bits=bits)
    cen = a.unit_centres()
    allpts = np.array([p for pts in cen.values() for p in pts])
    centre = allpts.mean(axis=0)
    for k in range(bits):
        pts = np.array(cen[k])
        assert len(pts) == 2 ** k
        assert np.allclose(pts.mean(axis=0), centre, atol=0.003), k


def test_moscap_centroid_test_sees_an_off_centre_bit():
    a = MoscapArray(bits=6)
    cen = a.unit_centres()
    moved = [(x + 0.43, y) for x, y in cen[1]]
    assert not np.allclose(np.mean(moved, axis=0), np.mean(cen[1], axis=0), atol=0.003)


@pytest.mark.parametrize("bits", [6, 4])
def test_moscap_rows_are_equal_and_closed_by_dummies(bits):
    rows = MoscapArray(bits=bits).fingers()
    assert len({len(r) for r in rows}) == 1
    assert all(k == DUMMY for k in rows[0] + rows[-1])
    assert all(r[0] == DUMMY and r[-1] == DUMMY for r in rows)
    units = Counter(k for r in rows for k in r if k != DUMMY)
    assert units == {k: 2 ** k for k in range(bits)}


def test_moscap_schematic_counts_units_and_dummies():
    a = MoscapArray(bits=6)
    devs = a.devices()
    units = [d for d in devs if d.g == "node"]
    dummies = [d for d in devs if d.g == "VSS"]
    assert len(units) + len(dummies) == len(devs) == sum(len(r) for r in a.fingers())
    assert Counter(d.s for d in units) == {f"c[{k}]": 2 ** k for k in range(a.bits)}
    assert all(d.d == d.s and d.b == "VSS" for d in units)
    assert len(dummies) == len(devs) - a.units


def test_moscap_lines_run_beside_the_units():
    a = MoscapArray(bits=6)
    cv, _ = a.draw()
    diff = cv.bbox(["diff"])
    for line in cv.shapes["met2"]:
        assert line.x2 <= diff.x1 or line.x1 >= diff.x2


def test_schematic_writes_one_instance_a_finger():
    text = render_cell(CcPair(w=2.0, imbalance=0.05))
    fingers = Counter(re.findall(r" (G1|G2|VSS) \S+ VSS \S+ W=([0-9.]+) ", text))
    assert fingers == {("G1", "2.050"): 4, ("G2", "1.950"): 4, ("VSS", "2.050"): 2}
    assert not re.search(r"(?i)\sm\s*=", text)


@pytest.mark.parametrize("lo, hi", [(0.0, 0.17), (0.0, 0.34), (0.1025, 1.0), (0.0, 5.003)])
def test_cuts_on_grid_spaced_and_inside(lo, hi):
    xs = cut_positions(lo, hi, rule("licon.1"), rule("licon.2"))
    h = rule("licon.1") / 2
    assert all(on_grid(x - h) for x in xs)
    assert xs[0] - h >= lo - 1e-9 and xs[-1] + h <= hi + 1e-9
    assert all(b - a >= rule("licon.1") + rule("licon.2") - 1e-9 for a, b in zip(xs, xs[1:]))


def test_every_cell_draws_and_labels_its_ports():
    for name, d in CELLS.items():
        cv, rings = d.draw()
        labels = {t for _, t, _, _ in cv.labels}
        assert set(d.ports) <= labels, name
        assert labels - set(d.ports) <= {"op", "on"}, name     # probed by the benches
        assert rings
