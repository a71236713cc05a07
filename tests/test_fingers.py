"""Finger check: kit instances in the schematic against gate fingers in the layout."""
import shutil
import subprocess
import sys

import pytest

from conftest import CASES, ROOT
from inirow_cells.build import build
from inirow_cells.checks.fingers import CheckError, check_cell, instance_counts, main


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("built")
    build("layouts", out)
    build("netlists", out)
    return out


def copy_cell(built, folder, cell="cc_pair", edit=None):
    (folder / "gds").mkdir()
    (folder / "spice").mkdir()
    shutil.copy(built / "gds" / f"{cell}.gds", folder / "gds")
    text = (built / "spice" / f"{cell}.spice").read_text()
    (folder / "spice" / f"{cell}.spice").write_text(edit(text) if edit else text)
    return folder / "gds" / f"{cell}.gds", folder / "spice" / f"{cell}.spice"


def test_every_built_cell_matches(built):
    assert main([str(built / "gds"), str(built / "spice")]) == 0


@pytest.mark.parametrize("cell, summary", [
    ("cc_pair", "n 10 written, 10 drawn, p 0 written, 0 drawn"),         # 2 x 4 fingers, 2 dummies
    ("cc_pair_p", "n 0 written, 0 drawn, p 10 written, 10 drawn"),
    ("moscap_array", "n 117 written, 117 drawn, p 0 written, 0 drawn"),  # 9 rows of 13 fingers
    ("guard_ring", "n 1 written, 1 drawn, p 1 written, 1 drawn"),
])
def test_counts_equal_the_hand_count(built, cell, summary):
    assert check_cell(built / "gds" / f"{cell}.gds", built / "spice" / f"{cell}.spice",
                      cell) == f"{cell}: {summary}"


def drop_one(text):
    lines = text.splitlines(keepends=True)
    first = next(i for i, line in enumerate(lines) if line.startswith("X"))
    return "".join(lines[:first] + lines[first + 1:])


def repeat_one(text):
    lines = text.splitlines(keepends=True)
    first = next(i for i, line in enumerate(lines) if line.startswith("X"))
    copy = lines[first].replace("X", "Xcopy", 1)
    return "".join(lines[:first + 1] + [copy] + lines[first + 1:])


def one_to_pfet(text):
    return text.replace("nfet_01v8", "pfet_01v8", 1)


@pytest.mark.parametrize("edit", [drop_one, repeat_one, one_to_pfet],
                         ids=["schematic one short", "schematic one over", "kind swapped"])
def test_one_finger_off_fails(built, tmp_path, edit):
    gds, spice = copy_cell(built, tmp_path, edit=edit)
    with pytest.raises(CheckError, match="counts differ"):
        check_cell(gds, spice, "cc_pair")


def test_layout_with_more_fingers_fails(built, tmp_path):
    gds, spice = copy_cell(built, tmp_path)
    shutil.copy(built / "gds" / "cc_pair_8f.gds", gds)
    with pytest.raises(CheckError, match="n 10 written, 18 drawn"):
        check_cell(gds, spice, "cc_pair")


def test_merged_schematic_with_m_fails(built):
    with pytest.raises(CheckError, match="carries m="):
        check_cell(built / "gds" / "cc_pair.gds", CASES / "cc_pair_merged.spice", "cc_pair")


def test_m_of_one_fails_although_counts_agree(built, tmp_path):
    gds, spice = copy_cell(built, tmp_path, edit=lambda t: t.replace("L=0.150 ", "L=0.150 m=1 ", 1))
    with pytest.raises(CheckError, match="carries m="):
        check_cell(gds, spice, "cc_pair")


def test_own_subcircuits_are_flattened():
    counts = instance_counts(CASES / "pair_of_pairs.spice", "pair_of_pairs")
    assert counts == {"n": 4, "p": 2}


@pytest.mark.parametrize("case, says", [
    ("spice_garbled.spice", "unparsed line"),
    ("spice_no_ends.spice", "has no .ends"),
    ("spice_unknown_model.spice", "instantiates unknown"),
    ("absent.spice", "no such schematic"),
    ("pair_of_pairs.spice", "no subcircuit cc_pair_8f"),
])
def test_garbled_or_missing_schematic_fails(built, case, says):
    with pytest.raises(CheckError, match=says):
        check_cell(built / "gds" / "cc_pair.gds", CASES / case,
                   "cc_pair_8f" if case == "pair_of_pairs.spice" else "cc_pair")


@pytest.mark.parametrize("gds, says", [("garbled.gds", "unreadable layout"),
                                       ("absent.gds", "no such layout")])
def test_garbled_or_missing_layout_fails(built, gds, says):
    with pytest.raises(CheckError, match=says):
        check_cell(CASES / gds, built / "spice" / "cc_pair.spice", "cc_pair")


def test_command_fails_on_one_bad_cell_and_on_an_empty_folder(built, tmp_path):
    gds, spice = copy_cell(built, tmp_path, edit=drop_one)
    r = subprocess.run([sys.executable, "-m", "inirow_cells.checks.fingers", str(gds.parent),
                        str(spice.parent)], cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 1 and "fingers differ: cc_pair" in r.stdout
    empty = tmp_path / "empty"
    empty.mkdir()
    assert main([str(empty), str(empty)]) == 1
