"""The redesign's trim units sit on the O nodes only."""
import dataclasses

import pytest

from inirow_cells import DesignError
from inirow_cells.blocks.comparator import TrimmedComparator
from inirow_cells.sizing import comparator as hand
from inirow_cells.sizes import COMPARATOR, O_ONLY_REDESIGN, Fet


def test_no_unit_on_the_x_nodes():
    block = TrimmedComparator.of(O_ONLY_REDESIGN)
    assert set(block.arrays()) == {"op", "on"}
    # dummies hold their gates on VSS
    gates = {d.g for d in block.devices() if d.name.startswith("CAP")}
    assert gates == {"op", "on", "VSS"}
    per_node = [d for d in block.devices() if d.name.startswith("CAPOP_") and d.g == "op"]
    assert len(per_node) == 2 ** O_ONLY_REDESIGN.bits - 1


def test_signed_off_design_keeps_four_arrays():
    assert set(TrimmedComparator.of(COMPARATOR).arrays()) == {"xp", "op", "xn", "on"}


def test_o_nodes_must_carry_units():
    with pytest.raises(DesignError, match="unit_w_o"):
        TrimmedComparator.of(dataclasses.replace(O_ONLY_REDESIGN, unit_w_o=0.0)).validate()


def test_hand_model_adds_nothing_on_x():
    kit = hand.read_kit()
    tt = hand.Corner("tt", 1.8, 27)
    assert hand.unit_on(kit, O_ONLY_REDESIGN, tt, "x") == 0.0
    assert hand.unit_on(kit, O_ONLY_REDESIGN, tt, "o") > 0.0

    # One unit on O moves the threshold by (Id/gm) dC dVo / (Cx dVx + Co dVo)
    s = hand.swings(kit, O_ONLY_REDESIGN, tt)
    removed = (hand.node_capacitance(kit, O_ONLY_REDESIGN, tt, "x") * s["dvx"]
               + hand.node_capacitance(kit, O_ONLY_REDESIGN, tt, "o") * s["dvo"])
    expected = hand.id_over_gm(O_ONLY_REDESIGN, tt) * hand.unit_on(kit, O_ONLY_REDESIGN, tt, "o") \
        * s["dvo"] / removed
    assert hand.trim_step(kit, O_ONLY_REDESIGN, tt) == pytest.approx(expected, rel=1e-9)
    assert 0.5e-3 < expected < 1.5e-3


def test_latch_gm_with_x_near_ground():
    # A weak tail lets X fall so low that the table cannot place the tail under it
    weak = dataclasses.replace(COMPARATOR, pair=Fet(2.0, 0.5, 24), tail=Fet(1.0, 0.15, 1))
    tt = hand.Corner("tt", 1.8, 27)
    with pytest.raises(ValueError, match="no room for the tail node"):
        hand.pair_point(weak, tt, 0.02)
    with pytest.raises(ValueError, match="no tail node voltage"):
        hand.pair_point(weak, tt, 0.03)
    for x in (0.02, 0.03, 0.2):
        gm_n, gm_p = hand.latch_gm(weak, tt, 1.0, x)
        assert 0 < gm_n < float("inf") and gm_p > 0
