"""Generators refuse a garbled design with a clear error and write nothing."""
import subprocess
import sys

import pytest

from conftest import CASES, ROOT
from inirow_cells import DesignError
from inirow_cells.draw.canvas import Box, Canvas
from inirow_cells.primitives.cc_pair import CcPair
from inirow_cells.primitives.moscap_array import MoscapArray


def build(tmp_path, what, case):
    return subprocess.run([sys.executable, "-m", "inirow_cells.build", what, "--out",
                           str(tmp_path / "out"), "--design", str(CASES / case)],
                          cwd=ROOT, capture_output=True, text=True)


@pytest.mark.parametrize("case, says", [
    ("width_below_rule.json", "below the least 0.42 um"),
    ("ratio_negative.json", "negative"),
    ("ratio_not_a_number.json", "not a number"),
    ("length_below_rule.json", "below the least 0.15 um"),
    ("design_garbled.json", "design file"),
    ("parameter_unknown.json", "unknown parameter"),
])
@pytest.mark.parametrize("what", ["layouts", "netlists"])
def test_garbled_design_is_refused_and_nothing_written(tmp_path, what, case, says):
    r = build(tmp_path, what, case)
    assert r.returncode == 1
    assert says in r.stderr
    assert not (tmp_path / "out").exists()


def test_width_at_the_rule_builds(tmp_path):
    r = build(tmp_path, "layouts", "width_at_rule.json")
    assert r.returncode == 0, r.stderr
    assert (tmp_path / "out" / "gds" / "cc_pair.gds").is_file()


def test_unknown_layer_is_refused():
    with pytest.raises(DesignError, match="unknown layer 'met9'"):
        Canvas("x").box("met9", Box(0, 0, 1, 1))


def test_off_grid_width_is_refused():
    with pytest.raises(DesignError, match="off the 0.005 um grid"):
        CcPair(w=1.002).draw()


@pytest.mark.parametrize("fingers", [2, 6, 0, 4.0])
def test_fingers_not_a_multiple_of_four_is_refused(fingers):
    with pytest.raises(DesignError, match="multiple of 4"):
        CcPair(fingers=fingers).validate()


def test_ratio_just_below_half_draws_and_half_is_refused():
    CcPair(imbalance=0.49, w=2.0).validate()
    with pytest.raises(DesignError, match="not below 0.5"):
        CcPair(imbalance=0.5, w=2.0).validate()


def test_bits_out_of_range_is_refused():
    with pytest.raises(DesignError, match="bits"):
        MoscapArray(bits=0).validate()
    with pytest.raises(DesignError, match="bits"):
        MoscapArray(bits=9).validate()
