"""Figures of the grid runs and the gate that a candidate passes before energy is compared."""
import pytest

from inirow_cells.sizing import grid


def thresholds(lsb=0.9, top=40.0):
    """Thresholds (mV) at the carry codes, every step lsb, and the top code at top."""
    th = {code: code * lsb for code in grid.CARRIES}
    th[63] = top
    return th


def test_the_grid_has_45_points():
    names = {p.name for p in grid.grid()}
    assert len(names) == 45


def test_limits_are_five_percent_inside_the_rows():
    assert grid.STEP_LIMIT == pytest.approx(1.14)
    assert grid.RANGE_LIMIT == pytest.approx(26.3)


def test_sweep_figures_by_hand():
    th = thresholds()
    th[4] = th[3] + 1.1
    f = grid.sweep_figures(th)
    assert f["lsb"] == pytest.approx(0.9)
    assert f["carries"][4] == pytest.approx(1.1)
    assert f["largest"] == pytest.approx(1.1) and f["largest_at"] == 4
    assert f["range"] == pytest.approx(40.0)


@pytest.mark.parametrize("low, high", [(0.5, 0.7), (0.7, 0.5)])
def test_least_step_picked_in_both_orders(low, high):
    th = thresholds()
    th[2] = th[1] + low
    th[3] = th[2] + high
    f = grid.sweep_figures(th)
    assert f["least"] == pytest.approx(0.5)
    assert f["least_at"] == (2 if low < high else 3)


def test_missing_top_code_fails():
    th = thresholds()
    del th[63]
    with pytest.raises(grid.GridError, match="code 63"):
        grid.sweep_figures(th)


def test_missing_threshold_figure_fails():
    with pytest.raises(grid.GridError, match="code 4"):
        grid.thresholds({"th_p3_mv": 1.0}, (3, 4))


def figures(step=1.0, rng=30.0, least=0.5):
    return {"lsb": step, "carries": {}, "largest": step, "largest_at": 1, "least": least,
            "least_at": 2, "range": rng}


@pytest.mark.parametrize("step, rng, forward", [
    (1.14, 26.3, True), (1.141, 30.0, False), (1.0, 26.29, False)])
def test_candidate_gate_just_past_each_limit(step, rng, forward):
    result = grid.goes_forward({"a": figures(), "b": figures(step, rng)}, ["a", "b"])
    assert result["forward"] is forward


@pytest.mark.parametrize("first, second", [(1.1, 0.9), (0.9, 1.1)])
def test_worst_point_picked_in_both_orders(first, second):
    result = grid.goes_forward({"a": figures(first, 30 + first),
                                "b": figures(second, 30 + second)}, ["a", "b"])
    assert result["largest_at"] == ("a" if first > second else "b")
    assert result["range_at"] == ("a" if first < second else "b")


def test_a_step_down_or_a_failed_point_stops_the_candidate():
    assert not grid.goes_forward({"a": figures(least=-0.01)}, ["a"])["forward"]
    result = grid.goes_forward({"a": figures(), "b": None}, ["a", "b"])
    assert not result["forward"] and result["missing"] == ["b"]
    result = grid.goes_forward({"a": figures()}, ["a", "c"])
    assert not result["forward"] and result["missing"] == ["c"]
    with pytest.raises(grid.GridError):
        grid.goes_forward({})


def test_codes_deck_refuses_repeated_or_out_of_range_codes():
    with pytest.raises(grid.GridError):
        grid.codes_deck(6, (3, 3))
    with pytest.raises(grid.GridError):
        grid.codes_deck(6, (0, 64))


def test_codes_deck_echoes_each_threshold_once():
    deck = grid.codes_deck(6, (-4, 3, 4))
    from inirow_cells.benches import run as bench_run
    assert bench_run.echoed_figures(deck) == {"th_m4_mv", "th_p3_mv", "th_p4_mv"}
