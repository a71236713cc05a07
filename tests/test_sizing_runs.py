"""The sizing runs: the doubled-LSB netlist, the candidates' arrays and the report's tables."""
import dataclasses

import pytest

from inirow_cells.blocks.comparator import TrimmedComparator
from inirow_cells.netlist.render import render_cell
from inirow_cells.sizes import COMPARATOR, FOUR_ARRAYS
from inirow_cells.sizing import report, seven_bits


def bit0_units(netlist: str) -> dict[str, int]:
    counts = {}
    for line in netlist.splitlines():
        f = line.split()
        if len(f) > 4 and f[0].startswith("XCAP") and f[1] in ("cp[0]", "cn[0]") \
                and f[3] == f[1] and f[2] != "VSS":
            counts[f[2]] = counts.get(f[2], 0) + 1
    return counts


@pytest.mark.parametrize("sizes, before", [
    (COMPARATOR, {"xp": 1, "xn": 1, "op": 1, "on": 1}),
    (dataclasses.replace(COMPARATOR, low_bits_on_x=1), {"xp": 1, "xn": 1})])
def test_doubled_lsb_doubles_every_bit0_unit(sizes, before):
    netlist = render_cell(TrimmedComparator.of(sizes))
    assert bit0_units(netlist) == before
    doubled = seven_bits.doubled_lsb(netlist)
    assert bit0_units(doubled) == {node: 2 * n for node, n in before.items()}
    assert len(doubled.splitlines()) == len(netlist.splitlines()) + sum(before.values())


def test_chosen_design_has_units_on_all_four_nodes():
    arrays = TrimmedComparator.of(FOUR_ARRAYS).arrays()
    assert set(arrays) == {"xp", "xn", "op", "on"}
    assert all(array.units for array in arrays.values())


@pytest.mark.parametrize("split, x_units, o_units", [(0, 63, 63), (1, 1, 62), (2, 3, 60)])
def test_low_bits_on_x_split_the_units(split, x_units, o_units):
    arrays = TrimmedComparator.of(dataclasses.replace(COMPARATOR, low_bits_on_x=split)).arrays()
    assert (arrays["xn"].units, arrays["on"].units) == (x_units, o_units)


def rows(differences):
    out = []
    for k, d in enumerate(differences):
        for which, value in (("chosen", 10.0 + d), ("fifth", 10.0)):
            out.append({"netlist": "n", "which": which, "corner": "c", "pair": [k, k + 100],
                        "thresholds": {str(k): value, str(k + 100): value}})
    return out


@pytest.mark.parametrize("differences", [(0.004, -0.015), (-0.015, 0.004)])
def test_time_step_worst_difference_in_both_orders(differences):
    _, worst = report.time_step_rows(rows(differences))
    assert worst == pytest.approx(0.015)


def test_time_step_failed_run_fails_the_comparison():
    data = rows((0.001,))
    data[1]["thresholds"] = None
    lines, worst = report.time_step_rows(data)
    assert worst is None and any("failed" in line for line in lines)


def test_seconds_a_cycle_by_hand():
    data = [{"netlist": "n", "which": "chosen", "seconds": 25.0, "cycles": 10},
            {"netlist": "n", "which": "chosen", "seconds": 45.0, "cycles": 30},
            {"netlist": "n", "which": "fifth", "seconds": 99.0, "cycles": 1}]
    assert report.seconds_a_cycle(data, "n", "chosen") == pytest.approx((20 + 40) / 40)
    assert report.seconds_a_cycle(data, "m", "chosen") is None


# Spread against the gate's allowance

def sweep(lsb, span, largest=None):
    return {"lsb": lsb, "range": span, "largest": lsb if largest is None else largest}


def test_spread_by_hand():
    # 30 mV over 0.6 mV is 50, over 26.3 / 1.14 about 2.167; 1.2 over 0.6 is 2
    found = report.spread({"weak": sweep(0.6, 30.0), "strong": sweep(1.1, 60.0, 1.2)})
    assert found["spread"] == pytest.approx(2.0)
    assert found["allowed"] == pytest.approx(50 / (26.3 / 1.14))
    assert (found["largest_at"], found["least_at"]) == ("strong", "weak")


@pytest.mark.parametrize("span, holds", [(1.2 * 26.3 / 1.14 + 0.01, True),
                                          (1.2 * 26.3 / 1.14 - 0.01, False)])
def test_spread_holds_exactly_when_the_ratio_does(span, holds):
    found = report.spread({"weak": sweep(0.6, span), "strong": sweep(1.2, 70.0)})
    assert (found["spread"] <= found["allowed"]) is holds


def test_spread_picks_in_either_order():
    weak, strong = sweep(0.6, 30.0), sweep(1.2, 60.0)
    for figures in ({"weak": weak, "strong": strong}, {"strong": strong, "weak": weak}):
        found = report.spread(figures)
        assert (found["largest_at"], found["least_at"]) == ("strong", "weak")


@pytest.mark.parametrize("figures", [{}, {"a": None}, {"a": sweep(0.0, 30.0)}])
def test_spread_without_a_step_fails(figures):
    with pytest.raises(report.ReportError):
        report.spread(figures)


def test_lsb_table_tells_failed_from_not_run():
    lines = report.lsb_table({"tt_1.8V_27C": 1.0, "tt_1.62V_-40C": None})
    tt = next(line for line in lines if line.startswith("| tt |"))
    cells = [c.strip() for c in tt.strip("|").split("|")]
    assert cells[1] == "failed" and cells[5] == "1.000" and cells[2] == "not run"
    assert len(lines) == 2 + 5
