"""Hand equations of the seven-bit comparator: pfet X units, the figures, the floor and the cost."""
import dataclasses
import json
import math
from pathlib import Path

import pytest

from inirow_cells import DesignError
from inirow_cells.sizes import FOUR_ARRAYS, SIX_BIT_FOUR_ARRAYS, Fet
from inirow_cells.sizing import comparator as hand
from inirow_cells.sizing import kit_devices

BASE = dataclasses.replace(SIX_BIT_FOUR_ARRAYS, bits=7)
NFET_X = BASE
PFET_X = dataclasses.replace(BASE, unit_kind_x="p")
TT = hand.Corner("tt", 1.8, 27)
UNIT = Fet(0.42, 0.15)


@pytest.fixture(scope="module")
def kit():
    return hand.read_kit()


@pytest.fixture(scope="module")
def pfet_figures():
    return hand.seven_bit_figures(PFET_X)


# pfet units on X

def test_pfet_unit_is_the_oxide_deep_in_inversion(kit):
    # X near ground, line at the supply: the channel and both overlaps
    oxide = hand.channel(kit, "p", UNIT) + 2 * hand.overlap(kit, "p", UNIT)
    deep = hand.pfet_unit(0.42, 0.15, TT).capacitance(True, 0.1, 0.0)
    assert deep == pytest.approx(oxide, rel=0.15)


def test_pfet_unit_adds_nothing_before_the_node_falls_a_threshold(kit):
    vtp = hand.devices(PFET_X, TT).vth("reset", 0.0)
    early = hand.added(kit, PFET_X, TT, "x", 1.8, 1.8 - vtp / 2)
    assert abs(early) < 0.1 * hand.channel(kit, "p", UNIT)


def test_pfet_unit_added_by_hand(kit):
    # Inverted once X is |Vtp| below the supply: Cox W L (dVx - |Vtp|) / dVx over the swing,
    # less the depletion that the off unit keeps. 0.227 fF against 0.291 fF at tt.
    s = hand.swings(kit, PFET_X, TT)
    vtp = hand.devices(PFET_X, TT).vth("reset", 0.0)
    by_hand = hand.channel(kit, "p", UNIT) * (s["dvx"] - vtp) / s["dvx"]
    assert 0.6 * by_hand < hand.unit_on(kit, PFET_X, TT, "x") < 1.0 * by_hand


def test_pfet_unit_off_is_its_overlaps_and_a_depleted_channel(kit):
    s = hand.swings(kit, PFET_X, TT)
    off = hand.unit_capacitance(PFET_X, TT, "x", False, 1.8, s["x_decision"])
    overlaps = 2 * hand.overlap(kit, "p", UNIT)
    assert overlaps < off < overlaps + 0.5 * hand.channel(kit, "p", UNIT)


def test_pfet_units_leave_the_o_nodes_and_the_table_alone(kit):
    assert hand.unit_on(kit, PFET_X, TT, "o") == pytest.approx(hand.unit_on(kit, NFET_X, TT, "o"))
    assert "unit_x" not in hand.device_sizes(PFET_X)
    assert hand.device_sizes(NFET_X)["unit_x"] == ("n", UNIT)


def test_library_reads_the_same_figures(kit):
    alone = hand.devices(NFET_X, TT)
    with hand.library([NFET_X, PFET_X]):
        shared = hand.devices(NFET_X, TT)
        assert shared is not alone
        for name in ("pair", "latch_n", "latch_p", "tail"):
            assert shared.id(name, 0.9, 0.6, 0.2) == alone.id(name, 0.9, 0.6, 0.2)
        assert shared.unit_capacitance("unit_x", 0.0, 1.8, 0.3) \
            == alone.unit_capacitance("unit_x", 0.0, 1.8, 0.3)


def test_garbled_pfet_unit_cache_fails(tmp_path):
    path = tmp_path / hand.PFET_UNIT_FILE
    path.write_text(json.dumps({"key": {"a": 1}, "on": [0.0, 1.0], "off": [0.0]}))
    with pytest.raises(kit_devices.KitTableError, match="garbled"):
        hand.load_pfet_unit(path, {"a": 1}, TT)
    path.write_text("{")
    with pytest.raises(kit_devices.KitTableError, match="garbled"):
        hand.load_pfet_unit(path, {"a": 1}, TT)


# Complement inverters

def test_complement_inverters_leak_only(kit):
    # Top code: the P side's 7 bits on, their nfets off; the N side's off, their pfets off
    table = hand.devices(PFET_X, TT)
    fingers = sum(max(1, 2 ** k // 4) for k in range(7))
    current = fingers * (table.id("driver_n", 0.0, 1.8) + table.id("driver_p", 0.0, 1.8))
    expected = current * 1.8 * 20e-9
    assert hand.complement_leakage(PFET_X, TT, 127) == pytest.approx(expected, rel=1e-9)
    assert hand.complement_leakage(NFET_X, TT, 127) == 0.0
    assert hand.energy_parts(kit, PFET_X, TT, 127)["complement"] == pytest.approx(expected)


# Figures at a point

def test_steps_by_hand(kit):
    added, removed = hand.trim_terms(kit, PFET_X, TT)
    id_gm = hand.id_over_gm(PFET_X, TT)
    q = added / removed
    f = hand.point_figures(kit, PFET_X, TT)
    assert f["lsb_mv"] == pytest.approx(id_gm * math.log(1 + q) * 1e3, rel=1e-9)
    assert f["range_mv"] == pytest.approx(id_gm * math.log(1 + 127 * q) * 1e3, rel=1e-9)

    # a carry is about the step law at its code, and the top step is compressed by 1 + 127 q
    assert f["carries_mv"]["63_64"] == pytest.approx(id_gm * q / (1 + 63.5 * q) * 1e3, rel=0.01)
    assert f["compression"] == pytest.approx(1 / (1 + 126.5 * q), rel=0.02)
    assert f["step_max_mv"] == f["lsb_mv"]
    assert len(f["carries_mv"]) == 6


def test_energy_by_part_adds_up(kit):
    parts = hand.energy_by_part(kit, PFET_X, TT, 127)
    assert parts["total"] == pytest.approx(sum(v for k, v in parts.items() if k != "total"))
    assert min(parts.values()) >= 0


def test_arrays_on_by_hand(kit):
    # Every unit on the P side is inverted at the bottom of its fall: Cox W L (VDD - |Vt|) VDD
    # on X, the pfet's threshold, and half that on O, which falls in every other decision, with
    # the nfet's; the dip of the losing O node is left out
    table = hand.devices(PFET_X, TT)
    vtp, vtn = table.vth("reset", 0.0), table.vth("driver_n", 0.0)
    cox = hand.channel(kit, "p", UNIT)
    by_hand = 127 * cox * 1.8 * ((1.8 - vtp) + (1.8 - vtn) / 2)
    on = hand.energy_by_part(kit, PFET_X, TT, 127)["arrays_on"]
    assert 0.6 * by_hand < on < 1.2 * by_hand


def test_seven_bit_figures_pick_their_worst(pfet_figures):
    points = pfet_figures["points"]
    lsb = {name: f["lsb_mv"] for name, f in points.items()}
    assert pfet_figures["lsb_strongest"]["mv"] == max(lsb.values())
    assert pfet_figures["lsb_weakest"]["mv"] == min(lsb.values())
    assert pfet_figures["range_least"]["mv"] == min(f["range_mv"] for f in points.values())
    assert pfet_figures["energy_fj"]["total"] == pytest.approx(
        hand.energy_parts(hand.read_kit(), PFET_X, hand.ENERGY_POINT, 127)["total"] * 1e15)
    assert pfet_figures["delay_ns"] == pytest.approx(
        hand.decision_time(hand.read_kit(), PFET_X, hand.DELAY_POINT, 127) * 1e9)
    assert 0 < pfet_figures["arrays_share"] < 1


@pytest.mark.parametrize("change, message", [
    ({"unit_kind_x": "q"}, "unit_kind_x"),
    ({"bits": 0}, "bits"),
    ({"bits": 9}, "bits"),
    ({"bits": "7"}, "bits"),
    ({"unit_w_x": 0.40}, "w"),
    ({"unit_l": 0.14}, "l"),
])
def test_garbled_design_fails(change, message):
    with pytest.raises(DesignError, match=message):
        hand.seven_bit_figures(dataclasses.replace(BASE, **change))


def test_unknown_unit_kind_fails_in_the_equations():
    with pytest.raises(DesignError, match="not n or p"):
        hand.unit_kind(dataclasses.replace(BASE, unit_kind_x="pn"), "x")


def test_no_points_fails():
    with pytest.raises(ValueError, match="no points"):
        hand.seven_bit_figures(BASE, points=())


# The floor's rows

def point(step: float, span: float) -> dict:
    return {"step_max_mv": step, "range_mv": span}


def test_floor_rows_at_their_limits():
    assert hand.STEP_LIMIT_MV == 1.14 and hand.RANGE_LIMIT_MV == 26.3
    assert hand.floor_verdict({"a": point(1.14, 26.3)})["holds"]
    assert not hand.floor_verdict({"a": point(1.1401, 40.0)})["holds"]
    assert not hand.floor_verdict({"a": point(0.5, 26.2999)})["holds"]


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_floor_rows_pick_the_worst_point_in_either_order(order):
    figures = {"a": point(1.15, 60.0), "b": point(0.60, 26.0)}
    verdict = hand.floor_verdict({name: figures[name] for name in order})
    assert (verdict["step_point"], verdict["step_max_mv"]) == ("a", 1.15)
    assert (verdict["range_point"], verdict["range_mv"]) == ("b", 26.0)
    assert not verdict["holds"]


@pytest.mark.parametrize("per_point", [
    {},
    {"a": {"range_mv": 30.0}},
    {"a": point(float("nan"), 30.0)},
    {"a": point(1.0, "30")},
    {"a": point(True, 30.0)},
    {"a": None},
])
def test_floor_rows_refuse_garbled_figures(per_point):
    with pytest.raises(ValueError):
        hand.floor_verdict(per_point)


def ranked_designs(steps_and_ranges):
    """Designs in energy order, each standing for its (step, range) over one point."""
    return [(float(i), i, dataclasses.replace(BASE, tail=Fet(1.5, 0.15, i + 1)))
            for i in range(len(steps_and_ranges))]


@pytest.mark.parametrize("figures, chosen", [
    ([(1.1401, 30.0), (1.14, 26.3)], 1),
    ([(0.9, 26.2999), (1.2, 30.0), (1.0, 27.0)], 2),
    ([(1.0, 27.0), (1.1401, 30.0)], 0),
])
def test_lightest_passes_over_designs_just_past_a_row(monkeypatch, figures, chosen):
    by_tail = {i + 1: f for i, f in enumerate(figures)}
    monkeypatch.setattr(hand, "point_figures",
                        lambda kit, d, corner: point(*by_tail[d.tail.fingers]))
    found = hand.lightest(None, ranked_designs(figures), points=hand.SEVEN_BIT_POINTS[:1])
    assert found["index"] == chosen
    assert found["tried"] == chosen + 1


def test_lightest_holds_the_delay_row_when_asked(monkeypatch):
    monkeypatch.setattr(hand, "point_figures", lambda kit, d, corner: point(1.0, 30.0))
    monkeypatch.setattr(hand, "decision_time",
                        lambda kit, d, corner, code: (3.0001e-9 if d.tail.fingers == 1
                                                      else 2.9e-9))
    designs = ranked_designs([(1.0, 30.0)] * 2)
    assert hand.lightest(None, designs, hand.SEVEN_BIT_POINTS[:1])["index"] == 0
    assert hand.lightest(None, designs, hand.SEVEN_BIT_POINTS[:1], 3.0)["index"] == 1


def test_lightest_fails_when_none_holds(monkeypatch):
    monkeypatch.setattr(hand, "point_figures", lambda kit, d, corner: point(1.2, 30.0))
    with pytest.raises(ValueError, match="none of 2"):
        hand.lightest(None, ranked_designs([(1.2, 30.0)] * 2), hand.SEVEN_BIT_POINTS[:1])


def test_floor_units_stay_at_the_kit_least():
    assert hand.UNIT_LEAST == (0.42, 0.15)
    assert {(d.unit_w_x, d.unit_w_o, d.unit_l) for d in hand.floor_designs(BASE)} \
        == {(0.42, 0.42, 0.15)}


# Area and wiring of pfet X arrays

def test_wiring_coefficients_are_the_kit_nominal():
    c = hand.wiring_coefficients()
    assert c["m2_areacap"] == pytest.approx(17.5e-18)
    assert c["m2_perimeter"] == pytest.approx(37.76e-18)
    assert c["m3_areacap"] == pytest.approx(12.37e-18)


def test_missing_extraction_rules_fail(tmp_path):
    with pytest.raises(hand.KitError, match="sky130A.tech"):
        hand.wiring_coefficients(str(tmp_path))


def test_pfet_x_cost_by_hand():
    cost = hand.pfet_x_cost(PFET_X)

    # Per side: a channel of 7 lines (0.9 + 6 x 0.42 um), a ring side and its clearance for
    # each region (2 x 0.59 um), the 1.4 um region gap and 0.18 um of well: 6.18 um, over the
    # bank's 13.6 um height
    assert cost["area_um2"]["complement channel and rings"] == pytest.approx(2 * 6.18 * 13.6,
                                                                             rel=0.02)
    assert cost["area_um2"]["total"] == pytest.approx(sum(
        v for k, v in cost["area_um2"].items() if k != "total"))
    assert cost["lines_added"] == 14

    # A line: 13.6 um of 0.28 um met2 and some 37 um of 0.33 um met3, 17.5 and 12.4 aF/um2 and
    # 37.8 and 41.0 aF/um an edge
    wire = 13.6 * (17.5 * 0.28 + 2 * 37.76) + 36.8 * (12.37 * 0.33 + 2 * 40.99)
    assert cost["wire_f"] == pytest.approx(wire * 1e-18, rel=0.02)


def test_pfet_x_cost_refuses_an_unknown_unit_kind():
    with pytest.raises(DesignError, match="unit_kind_x"):
        hand.pfet_x_cost(dataclasses.replace(BASE, unit_kind_x="x"))


# Held to the chosen design's runs on the schematic

RUNS = json.loads((Path(__file__).parent / "cases" / "seven_bit_chosen_runs.json").read_text())
AGREE = (0.75, 1.33)


@pytest.fixture(scope="module")
def chosen():
    return hand.seven_bit_figures(FOUR_ARRAYS)


def agrees(by_hand: float, simulated: float) -> bool:
    return AGREE[0] <= by_hand / simulated <= AGREE[1]


def test_the_runs_are_of_the_chosen_design():
    from inirow_cells.sizing import seven_bits
    assert seven_bits.CANDIDATES[RUNS["candidate"] - 1][1] == FOUR_ARRAYS


@pytest.mark.parametrize("point", sorted(RUNS["points"]))
def test_hand_lsb_and_range_follow_the_runs(chosen, point):
    simulated, mine = RUNS["points"][point], chosen["points"][point]
    assert agrees(mine["lsb_mv"], simulated["lsb_mv"]), (mine["lsb_mv"], simulated["lsb_mv"])
    assert agrees(mine["range_mv"], simulated["range_mv"])


def test_hand_energy_and_delay_follow_the_runs(chosen):
    assert agrees(chosen["energy_fj"]["total"], RUNS["per_decision_fj"])
    assert agrees(chosen["delay_ns"], RUNS["decision_ns"])


@pytest.mark.parametrize("ratio", [0.74, 1.34, 0.5, 2.0])
def test_agreement_refuses_a_figure_just_outside(ratio):
    assert not agrees(ratio, 1.0)
