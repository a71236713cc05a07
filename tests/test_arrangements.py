"""Trim arrangements by hand against the model's own terms."""
import dataclasses

import pytest

from inirow_cells.sizes import COMPARATOR
from inirow_cells.sizing import arrangements
from inirow_cells.sizing import comparator as hand

TT = ("tt", 1.8, 27)
CORNER = hand.Corner(*TT)


@pytest.fixture(scope="module")
def kit():
    return hand.read_kit()


@pytest.fixture(scope="module")
def result(kit):
    return arrangements.evaluate(COMPARATOR, [TT], workers=1)


def at_tt(result, low_bits):
    return result["arrangements"][arrangements.label(low_bits)]["points"][0]


# Against the model

def test_fixed_ratio_is_the_trim_law(kit, result):
    point = at_tt(result, None)
    assert point["lsb_mv"] == pytest.approx(hand.trim_step(kit, COMPARATOR, CORNER) * 1e3,
                                            rel=1e-12)
    assert point["range_mv"] == pytest.approx(hand.trim_range(kit, COMPARATOR, CORNER) * 1e3,
                                              rel=1e-12)


@pytest.mark.parametrize("low_bits", [None, 2])
def test_ratio_by_hand(kit, result, low_bits):
    # r = dC_x dVx / (dC_o dVo), each dC the unit on less the unit off over its swing
    s = hand.swings(kit, COMPARATOR, CORNER, low_bits)
    table = hand.devices(COMPARATOR, CORNER)
    charge = {}
    for node in "xo":
        low = s[f"{node}_decision"]
        on = table.unit_capacitance(f"unit_{node}", 0.0, 1.8, low)
        off = table.unit_capacitance(f"unit_{node}", 1.8, 1.8, low)
        charge[node] = (on - off) * (1.8 - low)
    assert at_tt(result, low_bits)["r"] == pytest.approx(charge["x"] / charge["o"], rel=1e-9)


def test_low_bits_count_their_units(kit):
    # j = 2: X carries 3 units, O 60, in place of 63 each
    table = hand.devices(COMPARATOR, CORNER)
    for node, fewer in (("x", 60), ("o", 3)):
        low = 0.6 if node == "x" else 1.2
        off = table.unit_capacitance(f"unit_{node}", 1.8, 1.8, low)
        drop = (hand.node_capacitance(kit, COMPARATOR, CORNER, node, low)
                - hand.node_capacitance(kit, COMPARATOR, CORNER, node, low, low_bits=2))
        assert drop == pytest.approx(fewer * off, rel=1e-9)
    assert [hand.units_on(COMPARATOR, "x", c, 2) for c in (3, 4, 63)] == [3, 0, 3]
    assert [hand.units_on(COMPARATOR, "o", c, 2) for c in (3, 4, 63)] == [0, 4, 60]


def test_pool_gives_the_figures_of_one_process(result):
    pooled = arrangements.evaluate(COMPARATOR, [("ss", 1.62, 125), TT], [None, 2], workers=2)
    for low_bits in (None, 2):
        name = arrangements.label(low_bits)
        assert pooled["arrangements"][name]["points"][1] == at_tt(result, low_bits)
        assert pooled["arrangements"][name]["energy_fj"] == \
            result["arrangements"][name]["energy_fj"]


# Carry and extremes

@pytest.mark.parametrize("low_bits", arrangements.LOW_BITS)
def test_carry_turns_negative_past_the_bound(low_bits):
    bound = arrangements.bound(low_bits)
    assert bound == pytest.approx(2 ** low_bits / (2 ** low_bits - 1))
    assert arrangements.carry_step(1e-3, bound * (1 + 1e-6), low_bits) < 0
    assert arrangements.carry_step(1e-3, bound * (1 - 1e-6), low_bits) > 0


def test_strongest_and_weakest_in_both_orders():
    for values in ({"ff_1.98V_-40C": 1.4, "ss_1.62V_125C": 0.9},
                   {"ss_1.62V_125C": 0.9, "ff_1.98V_-40C": 1.4}):
        picked = arrangements.extremes(values)
        assert (picked["greatest_at"], picked["greatest"]) == ("ff_1.98V_-40C", 1.4)
        assert (picked["least_at"], picked["least"]) == ("ss_1.62V_125C", 0.9)


def test_table_marks_what_was_not_run(result):
    text = arrangements.markdown({"signed-off": result},
                                 {("signed-off", "fixed ratio"): {"lsb_strongest_mv": 1.25,
                                                                  "range_least_mv": None}})
    row = next(line for line in text.splitlines() if "| fixed ratio |" in line)
    assert "| 1.250 |" in row and "not run" in row
    assert "simulated" not in arrangements.markdown({"signed-off": result})


# Garbled input

@pytest.mark.parametrize("design, grid, arranged, message", [
    (COMPARATOR, [TT], [4], "low bits j = 4"),
    (COMPARATOR, [TT], [0], "low bits j = 0"),
    (dataclasses.replace(COMPARATOR, unit_w_x=-0.42), [TT], [None], "unit_w_x = -0.42"),
    (dataclasses.replace(COMPARATOR, unit_w_x=0.0), [TT], [1], "need X units"),
    (dataclasses.replace(COMPARATOR, low_bits_on_x=2), [TT], [None], "low_bits_on_x = 2"),
    (COMPARATOR, [], [None], "grid is empty"),
    (COMPARATOR, [("xx", 1.8, 27)], [None], "process 'xx'"),
])
def test_garbled_input_fails(design, grid, arranged, message):
    with pytest.raises(arrangements.ArrangementError, match=message):
        arrangements.evaluate(design, grid, arranged, workers=1)
