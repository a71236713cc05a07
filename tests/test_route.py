"""Trunks, rails and vias of the router, on small canvases."""
import pytest

from inirow_cells import DesignError
from inirow_cells.draw.canvas import Box, Canvas
from inirow_cells.draw.route import RAIL_PITCH, TRUNK_PITCH, Router
from inirow_cells.draw.wire import connect


def bus(cv, x1, x2, y):
    return cv.box("met1", Box(x1, y - 0.145, x2, y + 0.145))


def test_two_nets_a_pitch_apart_are_drawn():
    cv = Canvas("t")
    router = Router(cv)
    router.drop("a", 0.0, bus(cv, -0.5, 0.5, 0.0))
    router.drop("b", TRUNK_PITCH, bus(cv, -0.5 + TRUNK_PITCH, 0.5 + TRUNK_PITCH, 2.0))
    router.reach("a", 0.0, 3.0)
    router.reach("b", TRUNK_PITCH, 0.5)
    trunks = router.finish()
    assert set(trunks) == {("a", 0.0), ("b", TRUNK_PITCH)}


def test_trunks_of_two_nets_closer_than_a_pitch_are_refused():
    cv = Canvas("t")
    router = Router(cv)
    router.drop("a", 0.0, bus(cv, -0.5, 0.5, 0.0))
    router.drop("b", TRUNK_PITCH - 0.005, bus(cv, 0.0, 1.0, 2.0))
    router.reach("a", 0.0, 3.0)
    with pytest.raises(DesignError, match="trunks of"):
        router.finish()


def test_rails_of_two_nets_closer_than_a_pitch_are_refused():
    cv = Canvas("t")
    router = Router(cv)
    router.rail("a", 0.0, [0.0, 2.0])
    router.rail("b", RAIL_PITCH - 0.005, [4.0 * TRUNK_PITCH, 8.0 * TRUNK_PITCH])
    router.rail("b", RAIL_PITCH - 0.005, [-1.0, 1.0])
    with pytest.raises(DesignError, match="rails of"):
        router.finish()


def test_a_pin_is_not_lengthened_across_other_metal():
    cv = Canvas("t")
    router = Router(cv)
    pin = bus(cv, 0.0, 0.3, 0.0)
    bus(cv, 1.0, 2.0, 0.0)
    with pytest.raises(DesignError, match="cannot reach"):
        router.drop("a", 1.5, pin)


def test_connect_joins_three_pins_by_one_rail():
    cv = Canvas("t")
    router = Router(cv)
    pins = [bus(cv, 0.0, 2.0, 0.0), bus(cv, 3.0, 5.0, 4.0), bus(cv, -3.0, -1.0, 8.0)]
    y = connect(router, "a", pins)
    router.finish()
    assert len(cv.shapes["met3"]) == 1 and len(cv.shapes["via"]) == 3
    assert cv.shapes["met3"][0].y1 < y < cv.shapes["met3"][0].y2
