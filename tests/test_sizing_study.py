"""The sizing report from synthetic bench results."""
import pytest

from inirow_cells.sizing import options, study
from inirow_cells.sizing.comparator import CORNERS

FIGURES = {
    "trim_sweep": {"step_max_mv": 1.0, "step_min_mv": 0.5, "lsb_mv": 0.9, "last_step_mv": 0.5},
    "trim_ends": {"top_mv": 40.0, "bottom_mv": -41.0, "range_mv": 40.0},
    "delay": {"decision_ns": 2.0},
    "energy": {"per_decision_fj": 550.0},
    "phases": {"c_x_ff": 32.0, "c_o_ff": 28.0, "dvx_mv": 1500.0, "id_over_gm_mv": 115.0,
               "x_slew_ps": 200.0, "o_common_ps": 220.0, "regeneration_ps": 250.0,
               "output_ps": 220.0},
    "delay_bare": {"decision_ns": 1.8},
    "energy_bare": {"per_decision_fj": 500.0},
}


def runs(lsb=None, failed=()):
    """The same synthetic results for every design the study simulates."""
    return {label: results(lsb, failed) for label in study.designs()}


def results(lsb=None, failed=()):
    out = {}
    for bench, figures in FIGURES.items():
        for corner in CORNERS:
            entry = {"figures": dict(figures), "error": None, "seconds": 40.0, "cycles": 80,
                     "fallbacks": 0}
            if bench == "trim_sweep" and lsb:
                entry["figures"]["lsb_mv"] = lsb[corner]
            if (bench, corner) in failed:
                entry.update(figures=None, error="no figures printed", cycles=None)
            out[(bench, corner)] = entry
    return out


def test_strongest_corner_is_the_largest_lsb():
    for lsb in ({"tt": 0.9, "ss_hot": 0.95, "ff_cold": 0.85, "sf_cold": 0.8, "fs_hot": 1.05},
                {"tt": 1.05, "ss_hot": 0.95, "ff_cold": 0.85, "sf_cold": 0.8, "fs_hot": 0.9}):
        text = study.report(runs(lsb), {}, "run test", "abc1234", False)
        strongest = max(lsb, key=lsb.get)
        assert (f"The strongest corner on the schematic is {strongest}, where the simulated "
                "LSB is 1.050 mV, inside") in text


@pytest.mark.parametrize("largest, words", [(1.11, "outside"), (1.10, "inside"), (0.71, "outside")])
def test_lsb_window_is_named_just_past_its_ends(largest, words):
    lsb = {"tt": 0.7, "ss_hot": 0.7, "ff_cold": 0.7, "sf_cold": 0.7, "fs_hot": largest}
    text = study.report(runs(lsb), {}, "run test", "abc1234", False)
    assert f"LSB is {largest:.3f} mV, {words} the 0.72 to 1.1 mV window" in text


def test_failed_run_is_shown_and_listed():
    text = study.report(runs(failed=[("delay", "ss_hot")]), {}, "run test", "abc1234", False)
    rows = [line for line in text.splitlines() if line.startswith("| ss_hot |")]
    assert any("| failed |" in row for row in rows)
    assert "- attempt 1, delay at ss_hot: no figures printed" in text


def test_seconds_a_cycle():
    assert study.per_cycle(results(), "tt") == "0.50"
    assert study.per_cycle(results(failed=[("trim_sweep", "tt")]), "tt") == "failed"


def test_report_names_its_run_and_state():
    text = study.report(runs(), {}, "run abc1234", "abc1234", True)
    assert "This is run abc1234, made from uncommitted changes on abc1234." in text


def test_offset_spread_fails_on_a_missing_sample():
    assert study.offset_spread([1.0, -1.0, 3.0]) == "2.0"
    assert study.offset_spread([1.0, None, 3.0]) == "failed"
    assert study.offset_spread([]) == "failed"


def test_missing_attempt_reads_failed():
    assert "| failed |" in study.report(runs(), {}, "run test", "abc1234", False)


def test_agreement_just_past_its_ends():
    assert study.agrees(0.70) and study.agrees(1.30)
    assert not study.agrees(0.699) and not study.agrees(1.301)
    assert not study.agrees(None)


@pytest.mark.parametrize("ranges, worst", [((40.0, 30.0), "tt"), ((30.0, 40.0), "ss_hot")])
def test_least_range_is_the_worst_corner_in_both_orders(ranges, worst):
    found = results()
    found[("trim_ends", "tt")]["figures"]["range_mv"] = ranges[1]
    found[("trim_ends", "ss_hot")]["figures"]["range_mv"] = ranges[0]
    assert study.worst_corner(found, "range (mV)", ["tt", "ss_hot"]) == worst


@pytest.mark.parametrize("delays, worst", [((2.0, 2.5), "ss_hot"), ((2.5, 2.0), "tt")])
def test_longest_delay_is_the_worst_corner_in_both_orders(delays, worst):
    found = results()
    found[("delay", "tt")]["figures"]["decision_ns"] = delays[0]
    found[("delay", "ss_hot")]["figures"]["decision_ns"] = delays[1]
    assert study.worst_corner(found, "delay (ns)", ["tt", "ss_hot"]) == worst


def test_a_miss_is_listed_with_its_ratio_and_term():
    text = study.report(runs(), {}, "run test", "abc1234", False)
    misses = text.split("## Where the hand equations miss")[1].split("##")[0]
    assert "- regeneration (ps) at" in misses or "within the aim" in misses
    for line in misses.splitlines():
        if line.startswith("- "):
            assert "ratio" in line and "Missing:" in line


def test_diffusion_change_is_printed():
    text = study.report(runs(), {}, "run test", "abc1234", False)
    assert "| tt | 1.80 | 2.00 | +11 % | 500.00 | 550.00 | +10 % |" in text


def test_diffusion_is_taken_out_of_every_instance():
    line = "XA d g s b sky130_fd_pr__nfet_01v8 W=1.000 L=0.150 ad=0.14 as=0.285 pd=1.28 ps=2.57"
    assert study.without_diffusion(line) == \
        "XA d g s b sky130_fd_pr__nfet_01v8 W=1.000 L=0.150"


def energies(values: dict) -> dict:
    out = runs()
    for label, value in values.items():
        for corner in CORNERS:
            out[label][("energy", corner)]["figures"] = {"per_decision_fj": value}
    return out


@pytest.mark.parametrize("values, least", [
    ({"attempt 1": 440.0, "attempt 2": 330.0, "attempt 3": 380.0}, "2"),
    ({"attempt 1": 330.0, "attempt 2": 440.0, "attempt 3": 380.0}, "1"),
])
def test_least_energy_attempt_is_named_in_both_orders(values, least):
    text = study.report(energies(values), {}, "run test", "abc1234", False)
    assert f"The least, attempt {least}, reads 330 fJ." in text


def test_wiring_room_scales_with_the_side_of_the_cell(monkeypatch):
    # a cell of a quarter of the drawn area has half the wiring
    areas = iter([25.0, 100.0])
    monkeypatch.setattr(study, "drawn_area", lambda design: next(areas))
    assert study.wiring_room(None) == pytest.approx(study.WIRING_FJ / 2)
    assert study.WIRING_FJ == pytest.approx(375.3)


def test_worst_figure_fails_on_a_missing_corner():
    found = results()
    found[("trim_ends", "tt")]["figures"]["range_mv"] = 30.0
    assert study.figure_of(found, "trim_ends", "range_mv", min, list(CORNERS)) == (30.0, "tt")
    found[("trim_ends", "ss_hot")]["figures"] = None
    assert study.figure_of(found, "trim_ends", "range_mv", min, list(CORNERS)) == (None, None)


def test_options_table_prints_every_figure():
    figures = {"energy_fj": 397.4, "lsb_strongest_mv": 0.948, "strongest": "sf_cold",
               "lsb_weakest_mv": 0.75, "weakest": "fs_hot", "range_mv": 38.86, "delay_ns": 1.1,
               "sigma_mv": 3.95, "noise_mv": 0.39, "drift_mv": 1.36, "id_over_gm_mv": 94.6}
    line = options.markdown([("redesign", figures)])[-1]
    assert line == ("| redesign | 397 | 0.95 (sf_cold) | 0.75 (fs_hot) | 38.9 | 1.10 | 3.95 "
                    "| 0.39 | 1.36 | 95 |")
