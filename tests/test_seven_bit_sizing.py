"""The seven-bit sizing runs' netlist edits and the report's readings of them."""
import pytest

from inirow_cells.sizing import grid, report, seven_bits


NETLIST = "\n".join([
    ".subckt trimmed_comparator VDD VSS xp cp[0] dp[0]",
    "XCAPXP_C0_0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15",
    "XCAPXP_C0_1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15",
    "XCAPXP_C1_0 dp[0] xp dp[0] VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15",
    "XCAPXP_C1_1 dp[0] VDD dp[1] VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15",
    "XCAPOP_C1_0 cp[0] op cp[0] VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15",
    "XCAPOP_C1_1 cp[1] op cp[1] VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15",
    "XCAPOP_C1_2 VSS VSS cp[0] VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15",
    ".ends",
])


def names(text):
    return [line.split()[0] for line in text.splitlines() if line.startswith("X")]


# Idle devices

def test_idle_devices_on_either_rail_go():
    kept = names(seven_bits.without_idle(NETLIST))
    assert "XCAPXP_C0_0" not in kept and "XCAPXP_C0_1" not in kept
    assert len(kept) == 5


def test_a_dummy_with_a_line_terminal_stays():
    kept = names(seven_bits.without_idle(NETLIST))
    assert "XCAPOP_C1_2" in kept and "XCAPXP_C1_1" in kept


def test_the_real_netlist_loses_only_idle_devices():
    sizes = seven_bits.CANDIDATES[0][1]
    whole = seven_bits.render_cell(seven_bits.TrimmedComparator.of(sizes))
    lean = seven_bits.without_idle(whole)
    gone = set(whole.splitlines()) - set(lean.splitlines())
    assert gone and all(len(set(line.split()[1:5])) == 1 for line in gone)


# Doubled LSB

def test_doubled_lsb_doubles_bit_0_on_both_kinds_of_line():
    doubled = names(seven_bits.doubled_lsb(NETLIST))
    assert "XCAPXP_C1_0_TWICE" in doubled and "XCAPOP_C1_0_TWICE" in doubled
    assert len(doubled) == len(names(NETLIST)) + 2


def test_doubled_lsb_leaves_dummies_and_bit_1():
    doubled = names(seven_bits.doubled_lsb(NETLIST))
    for name in ("XCAPOP_C1_1", "XCAPOP_C1_2", "XCAPXP_C1_1"):
        assert f"{name}_TWICE" not in doubled


def test_doubled_lsb_of_every_candidate_adds_one_unit_a_node():
    for _, sizes in seven_bits.CANDIDATES:
        netlist = seven_bits.netlist_of(sizes)
        added = [n for n in names(seven_bits.doubled_lsb(netlist)) if n.endswith("_TWICE")]
        assert sorted(n.split("_")[0] for n in added) == ["XCAPON", "XCAPOP", "XCAPXN",
                                                           "XCAPXP"]


# Gate over the points run

def figures(largest, span):
    return {"lsb": 0.5, "carries": {}, "largest": largest, "largest_at": 1,
            "least": 0.3, "least_at": 2, "range": span}


@pytest.mark.parametrize("first, second", [((1.0, 30.0), (0.8, 40.0)),
                                           ((0.8, 40.0), (1.0, 30.0))])
def test_gate_takes_the_largest_step_and_least_range_in_both_orders(first, second):
    gate = seven_bits.gate_of({"a": figures(*first), "b": figures(*second)})
    assert gate["largest"] == pytest.approx(1.0) and gate["range"] == pytest.approx(30.0)
    assert gate["ratio"] == pytest.approx(30.0)


def test_gate_just_past_the_step_limit_fails():
    points = {p.name: figures(grid.STEP_LIMIT, 40.0) for p in grid.grid()}
    assert seven_bits.gate_of(points)["forward"]
    points["tt_1.8V_27C"] = figures(grid.STEP_LIMIT + 0.001, 40.0)
    assert not seven_bits.gate_of(points)["forward"]


def test_gate_just_under_the_range_limit_fails():
    points = {p.name: figures(1.0, grid.RANGE_LIMIT) for p in grid.grid()}
    assert seven_bits.gate_of(points)["forward"]
    points["fs_1.62V_-40C"] = figures(1.0, grid.RANGE_LIMIT - 0.01)
    assert not seven_bits.gate_of(points)["forward"]


def test_gate_with_a_failed_point_fails():
    points = {p.name: figures(1.0, 40.0) for p in grid.grid()}
    points["ss_1.62V_-40C"] = None
    gate = seven_bits.gate_of(points)
    assert not gate["forward"] and gate["failed"] == 1


def test_seven_bit_codes_give_the_carry_from_63_to_64():
    th = {code: 0.5 * code for code in seven_bits.CODES}
    th[64] = th[63] + 0.9
    th[127] = th[64] + 0.4 * 63
    f = grid.sweep_figures(th, seven_bits.TOP)
    assert f["carries"][64] == pytest.approx(0.9) and f["largest_at"] == 64
    assert f["range"] == pytest.approx(th[127])


def test_a_missing_code_fails():
    row = {"figures": {grid.figure_name(c): 0.5 * c for c in seven_bits.CODES if c != 64}}
    with pytest.raises(grid.GridError):
        report.code_figures(row, seven_bits.CODES, seven_bits.TOP)


# Idle comparison

def test_idle_table_without_runs_is_not_a_pass():
    lines, worst = seven_bits.idle_table({})
    assert worst is None and "not run" in lines[-1]


def test_idle_table_takes_the_largest_difference():
    codes = (0, 1, 63, 64, 127)
    whole = {grid.figure_name(c): 0.5 * c for c in codes}
    lean = dict(whole, **{grid.figure_name(64): 32.03})
    idle = {}
    for p in (seven_bits.DOUBLED_POINT, grid.point("fs", 1.62, -40)):
        idle[("idle", "whole", p.name)] = {"figures": whole, "seconds": 1.0}
        idle[("idle", "without_idle", p.name)] = {"figures": lean, "seconds": 1.0}
    _, worst = seven_bits.idle_table(idle)
    assert worst == pytest.approx(0.03)


def test_report_without_a_chosen_candidate_fails(monkeypatch):
    monkeypatch.setattr(seven_bits, "CHOSEN", None)
    with pytest.raises(report.ReportError):
        seven_bits.markdown({"runs": {}, "idle": {}, "hand": {}}, "abc")


def test_the_chosen_candidate_is_the_design_of_record():
    from inirow_cells.sizes import FOUR_ARRAYS
    assert seven_bits.CANDIDATES[seven_bits.CHOSEN - 1][1] == FOUR_ARRAYS


def test_grid_rows_have_as_many_columns_as_the_header():
    f = {"lsb": 0.5, "carries": {c: 0.5 for c in seven_bits.CARRIES}, "largest": 0.5,
         "least": 0.4, "range": 40.0}
    lines = report.grid_rows({"tt_1.8V_27C": f}, seven_bits.CARRIES)
    assert len({line.count("|") for line in lines}) == 1


# Time step and wiring

def test_time_step_just_at_the_resolution_is_not_converged():
    assert "is converged" in seven_bits.converged_text(seven_bits.CONVERGED_MV - 0.0001)
    assert "not converged" in seven_bits.converged_text(seven_bits.CONVERGED_MV)


def test_time_step_without_a_run_is_not_shown_converged():
    assert "not shown converged" in seven_bits.converged_text(None)


def test_wiring_goes_on_the_four_nodes_inside_the_cell():
    wired = seven_bits.with_wiring(NETLIST).splitlines()
    caps = [line for line in wired if line.startswith("Cwiring")]
    assert [line.split()[1] for line in caps] == ["xp", "xn", "op", "on"]
    assert all(line.split()[3] == "8e-15" for line in caps)
    assert wired.index(caps[-1]) == len(wired) - 2


def test_wiring_on_a_netlist_without_the_cell_fails():
    with pytest.raises(report.ReportError):
        seven_bits.with_wiring(NETLIST.replace(".ends", "* no end"))
    with pytest.raises(report.ReportError):
        seven_bits.with_wiring(NETLIST, cell="other_cell")


@pytest.mark.parametrize("point, corner", [("sf_1.98V_125C", "sf_hot"), ("ss_1.62V_125C", "ss_hot"),
                                           ("ff_1.98V_125C", None), ("sf_1.8V_125C", None)])
def test_a_grid_point_is_named_by_its_gate_corner_only_where_one_lies(point, corner):
    assert seven_bits.gate_corner_of(point) == corner


def test_top_step_is_127_less_126_and_a_missing_run_gives_none():
    point = seven_bits.STEP_POINTS[0].name
    runs = {("time_step", "chosen", point, "126_127"):
            {"figures": {grid.figure_name(126): 70.0, grid.figure_name(127): 70.4}}}
    steps = seven_bits.top_steps(runs)
    assert steps == {point: pytest.approx(0.4)}
    assert seven_bits.top_steps({}) == {}
