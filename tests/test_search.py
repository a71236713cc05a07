"""Hand search rows and the pick of the best in-time candidate."""
import math

import pytest

from inirow_cells.sizing import grid, search


def fixed(step=1.0, span=30.0, energy=900.0):
    return {"largest_step_mv": step, "largest_step_at": "sf_1.98V_125C",
            "lsb_weakest_mv": 0.5, "weakest": "fs_1.62V_-40C", "range_least_mv": span,
            "range_least_at": "fs_1.62V_-40C", "energy_fj": energy}


# Limits

def test_gate_at_and_just_past_its_limits():
    assert search.judged("a", fixed(grid.STEP_LIMIT, grid.RANGE_LIMIT), 2.0)["gate"]
    assert not search.judged("a", fixed(grid.STEP_LIMIT + 0.001, 30.0), 2.0)["gate"]
    assert not search.judged("a", fixed(1.0, grid.RANGE_LIMIT - 0.01), 2.0)["gate"]


def test_delay_at_and_just_past_the_row():
    assert search.judged("a", fixed(), search.DELAY_LIMIT)["in_time"]
    assert not search.judged("a", fixed(), search.DELAY_LIMIT + 0.001)["in_time"]


def test_ratio_by_hand():
    assert search.judged("a", fixed(1.2, 27.6), 2.0)["ratio"] == pytest.approx(23.0)


# Pick

def test_best_is_the_greatest_ratio_in_either_order():
    low = search.judged("low", fixed(1.2, 24.0), 2.0)
    high = search.judged("high", fixed(1.0, 25.0), 2.5)
    assert search.best([low, high])["name"] == "high"
    assert search.best([high, low])["name"] == "high"


def test_best_skips_a_late_candidate():
    late = search.judged("late", fixed(1.0, 30.0), 3.5)
    timely = search.judged("timely", fixed(1.0, 24.0), 2.9)
    assert search.best([late, timely])["name"] == "timely"
    assert search.best([timely, late])["name"] == "timely"
    assert search.best([late]) is None


# Garbled input

@pytest.mark.parametrize("figures, decision", [
    (dict(fixed(), largest_step_mv=None), 2.0),
    (dict(fixed(), range_least_mv=math.nan), 2.0),
    ({k: v for k, v in fixed().items() if k != "energy_fj"}, 2.0),
    (fixed(step=0.0), 2.0),
    (fixed(), -1.0),
    (fixed(), "2 ns"),
])
def test_garbled_input_fails(figures, decision):
    with pytest.raises(search.SearchError):
        search.judged("a", figures, decision)


def test_nothing_to_pick_fails():
    with pytest.raises(search.SearchError):
        search.best([])


def test_candidates_differ():
    names = [name for name, _ in search.candidates()]
    assert len(names) == len(set(names)) == 72
