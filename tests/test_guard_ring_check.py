"""Guard-ring check on drawn cases and on the built cells."""
import json
import shutil
import subprocess
import sys

import pytest

from conftest import CASES, ROOT
from inirow_cells.checks import guard_ring as chk
from inirow_cells.draw.canvas import Box, Canvas
from inirow_cells.primitives.guard_ring import TAP_W, side_boxes

GUARDS = Box(0.0, 0.0, 4.0, 3.0)
INNER = GUARDS.grown(0.3)


def write_cell(folder, name="ring_case", kind="p", gap_side=None, layers=None, rings=None):
    """A ring of tap + implant (+ n-well) around GUARDS; gap_side cuts 0.5 um out of one side."""
    cv = Canvas(name)
    layers = layers or (["tap", "psdm"] if kind == "p" else ["tap", "nsdm", "nwell"])
    for side, b in side_boxes(INNER, TAP_W).items():
        pieces = [b]
        if side == gap_side:
            if side in ("top", "bottom"):
                pieces = [Box(b.x1, b.y1, b.cx - 0.25, b.y2), Box(b.cx + 0.25, b.y1, b.x2, b.y2)]
            else:
                pieces = [Box(b.x1, b.y1, b.x2, b.cy - 0.25), Box(b.x1, b.cy + 0.25, b.x2, b.y2)]
        for p in pieces:
            for ly in layers:
                cv.box(ly, p)
    cv.box("diff", GUARDS)
    cv.write(folder / f"{name}.gds")
    decl = {"cell": name, "rings": rings if rings is not None else
            [{"kind": kind, "net": "VSS", "guards": [GUARDS.x1, GUARDS.y1, GUARDS.x2, GUARDS.y2]}]}
    (folder / f"{name}.rings.json").write_text(json.dumps(decl))
    return folder


def run(folder):
    r = subprocess.run([sys.executable, "-m", "inirow_cells.checks.guard_ring", str(folder)],
                       cwd=ROOT, capture_output=True, text=True)
    return r.returncode, r.stdout


@pytest.mark.parametrize("kind", ["p", "n"])
def test_closed_ring_passes(tmp_path, kind):
    rc, out = run(write_cell(tmp_path, kind=kind))
    assert rc == 0 and "guard ring closed" in out and "open" not in out


@pytest.mark.parametrize("side", ["bottom", "right", "top", "left"])
@pytest.mark.parametrize("kind", ["p", "n"])
def test_gap_in_each_side_fails(tmp_path, kind, side):
    rc, out = run(write_cell(tmp_path, kind=kind, gap_side=side))
    assert rc == 1 and "guard ring open" in out


def test_declared_ring_absent_fails(tmp_path):
    rc, out = run(write_cell(tmp_path, layers=["met1"]))
    assert rc == 1 and "guard ring open" in out and "no p+ tap drawn" in out


def test_n_ring_outside_a_well_fails(tmp_path):
    rc, out = run(write_cell(tmp_path, kind="n", layers=["tap", "nsdm"]))
    assert rc == 1 and "guard ring open" in out


def test_guarded_box_larger_than_the_ring_fails(tmp_path):
    big = GUARDS.grown(0.5)
    rc, out = run(write_cell(tmp_path, rings=[{"kind": "p", "net": "VSS",
                                               "guards": [big.x1, big.y1, big.x2, big.y2]}]))
    assert rc == 1 and "guard ring open" in out


def test_one_open_ring_among_closed_ones_fails(tmp_path):
    write_cell(tmp_path, name="a_closed")
    write_cell(tmp_path, name="b_open", gap_side="left")
    rc, out = run(tmp_path)
    assert rc == 1 and "b_open" in out and out.count("guard ring closed") == 1


def test_missing_gds_fails(tmp_path):
    write_cell(tmp_path)
    (tmp_path / "ring_case.gds").unlink()
    rc, out = run(tmp_path)
    assert rc == 1 and "guard ring open" in out and "no such layout" in out


def test_garbled_gds_fails(tmp_path):
    write_cell(tmp_path)
    shutil.copy(CASES / "garbled.gds", tmp_path / "ring_case.gds")
    rc, out = run(tmp_path)
    assert rc == 1 and "guard ring open" in out and "unreadable layout" in out


@pytest.mark.parametrize("text", ["{", '{"cell": "ring_case"}',
                                  '{"cell": "ring_case", "rings": [{"kind": "x", "guards": [0,0,1,1]}]}',
                                  '{"cell": "ring_case", "rings": []}'])
def test_garbled_or_empty_declaration_fails(tmp_path, text):
    write_cell(tmp_path)
    (tmp_path / "ring_case.rings.json").write_text(text)
    rc, out = run(tmp_path)
    assert rc == 1 and "guard ring open" in out


def test_empty_folder_fails(tmp_path):
    rc, out = run(tmp_path)
    assert rc == 1 and "nothing was checked" in out


# four cc_pairs and two arrays with one ring each, guard_ring with two
RINGS_BUILT = 14      # one a primitive, two in guard_ring, six in the comparator


def test_built_cells_pass(tmp_path):
    subprocess.run([sys.executable, "-m", "inirow_cells.build", "layouts", "--out", str(tmp_path)],
                   cwd=ROOT, check=True, capture_output=True)
    rc, out = run(tmp_path / "gds")
    assert rc == 0 and out.count("guard ring closed") == RINGS_BUILT


def test_fault_patch_opens_every_ring(tmp_path):
    """The deliberate test bug, applied to a copy, makes the check fail."""
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "inirow_cells", copy / "inirow_cells",
                    ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["patch", "-s", "-p1", "-i",
                    str(ROOT / "tests/faults/guard_ring_segment_deleted.patch")],
                   cwd=copy, check=True)
    subprocess.run([sys.executable, "-m", "inirow_cells.build", "layouts", "--out", "build"],
                   cwd=copy, check=True, capture_output=True)
    r = subprocess.run([sys.executable, "-m", "inirow_cells.checks.guard_ring", "build/gds"],
                       cwd=copy, capture_output=True, text=True)
    assert r.returncode == 1 and r.stdout.count("guard ring open") == RINGS_BUILT
