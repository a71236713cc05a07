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
