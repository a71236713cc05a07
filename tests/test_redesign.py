"""The redesign's trim units sit on the O nodes only."""
import dataclasses

import pytest

from inirow_cells import DesignError
from inirow_cells.blocks.comparator import TrimmedComparator
from inirow_cells.sizing import comparator as hand
from inirow_cells.sizing.design import COMPARATOR, REDESIGN


def test_no_unit_on_the_x_nodes():
    block = TrimmedComparator.of(REDESIGN)
    assert set(block.arrays()) == {"op", "on"}
    # dummies hold their gates on VSS
    gates = {d.g for d in block.devices() if d.name.startswith("CAP")}
    assert gates == {"op", "on", "VSS"}
    per_node = [d for d in block.devices() if d.name.startswith("CAPOP_") and d.g == "op"]
    assert len(per_node) == 2 ** REDESIGN.bits - 1


def test_signed_off_design_keeps_four_arrays():
    assert set(TrimmedComparator.of(COMPARATOR).arrays()) == {"xp", "op", "xn", "on"}


def test_o_nodes_must_carry_units():
    with pytest.raises(DesignError, match="unit_w_o"):
        TrimmedComparator.of(dataclasses.replace(REDESIGN, unit_w_o=0.0)).validate()


def test_hand_model_adds_nothing_on_x():
    kit = hand.read_kit()
    tt = hand.Corner("tt", 1.8, 27)
    assert hand.unit_on(kit, REDESIGN, tt, "x") == 0.0
    assert hand.unit_on(kit, REDESIGN, tt, "o") > 0.0

    # One unit on O moves the threshold by (Id/gm) dC dVo / (Cx dVx + Co dVo)
    s = hand.swings(kit, REDESIGN, tt)
    removed = (hand.node_capacitance(kit, REDESIGN, tt, "x") * s["dvx"]
               + hand.node_capacitance(kit, REDESIGN, tt, "o") * s["dvo"])
    expected = hand.id_over_gm(REDESIGN, tt) * hand.unit_on(kit, REDESIGN, tt, "o") \
        * s["dvo"] / removed
    assert hand.trim_step(kit, REDESIGN, tt) == pytest.approx(expected, rel=1e-9)
    assert 0.5e-3 < expected < 1.5e-3
