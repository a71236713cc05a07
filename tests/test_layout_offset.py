"""Wiring capacitance and layout offset of the comparator, on cases."""
from pathlib import Path

import pytest

from inirow_cells.studies.layout_offset import StudyError, agree, shifts, wiring

CASES = Path(__file__).parent / "cases"


def test_wiring_sums_each_node_by_hand():
    caps = wiring((CASES / "extracted_caps.spice").read_text())
    assert caps["xp"] == pytest.approx(1.5)
    assert caps["xn"] == pytest.approx(2.0)
    assert caps["op"] == pytest.approx(0.3)
    assert caps["on"] == pytest.approx(0.4)


def test_wiring_refuses_a_node_without_capacitors():
    text = (CASES / "extracted_caps.spice").read_text().replace("C2 xn VSS 2e-15\n", "")
    with pytest.raises(StudyError, match="xn"):
        wiring(text)


@pytest.mark.parametrize("line", ["C9 xp VSS 1.0e-15x", "C9 xp VSS", "C9 xp VSS -1e-15"])
def test_wiring_refuses_a_garbled_capacitor(line):
    text = (CASES / "extracted_caps.spice").read_text().replace(".ends", f"{line}\n.ends")
    with pytest.raises(StudyError):
        wiring(text)


@pytest.mark.parametrize("schematic, extracted, expected", [(0.1, -0.2, -0.3), (-0.2, 0.1, 0.3)])
def test_shift_is_extracted_less_schematic(schematic, extracted, expected):
    found = {"schematic": {"untrimmed_mv": schematic, "top_mv": 30.0, "bottom_mv": -30.0},
             "extracted": {"untrimmed_mv": extracted, "top_mv": 30.0 + expected,
                           "bottom_mv": -30.0 + expected}}
    code0, middle = shifts(found)
    assert code0 == pytest.approx(expected)
    assert middle == pytest.approx(expected)


@pytest.mark.parametrize("first, second, same", [
    (-0.265, -0.24, True),
    (1.0, 1.56, True),                               # within 0.1 + 0.3 x 1.56
    (1.0, 1.58, False),                              # just past it
    (1.58, 1.0, False),                              # the other order
    (-0.3, 0.3, False),                              # a swapped sense
    (-0.6, -0.3, False),                             # a factor of 2
])
def test_estimates_agree_within_the_bound(first, second, same):
    assert agree(first, second) is same
