"""Failing cases of the seven-bit design's review, on its schematic and on a model of its loop."""
import importlib.util
from pathlib import Path

import numpy as np
import pytest

from inirow_cells import DesignError
from inirow_cells.benches import run as bench_run
from inirow_cells.benches.render import render_bench
from inirow_cells.blocks.comparator import TrimmedComparator
from inirow_cells.conditions import spec_row
from inirow_cells.sizes import FOUR_ARRAYS
from inirow_cells.sizing import grid, seven_bits

DELAY_ROW = spec_row("delay")["max"]
CALIBRATION_ROW = spec_row("calibration")["max"]
NOISE_ROW = spec_row("noise")["max"]
SAMPLES = spec_row("calibration")["samples"]

# The doubled-LSB catch wants the LSB at sf_hot at 0.72 mV or above, so twice that
CATCH_MV = 2 * 0.72

# Chance of a calibration row failure in one run of its samples that we accept
ACCEPTED = 0.05

SF_HOT = grid.point("sf", 1.98, 125)


def case_module(name: str):
    path = Path(__file__).parent / "cases" / f"{name}.py"
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


LOOP = case_module("calibration_noise")
RUNS = case_module("seven_bit_review_runs")


# Layout

@pytest.mark.xfail(strict=True, raises=DesignError,
                   reason="W1: the generator draws no pfet X array, so the chosen design has no "
                          "layout and no extracted netlist for the binding rows")
def test_chosen_design_draws():
    TrimmedComparator.of(FOUR_ARRAYS).draw()


# Schematic runs: three short runs, two at a time

def codes_job(folder, netlist, where, codes, first_guess=0.0, step_guess=0.9):
    deck = grid.codes_deck(7, codes, step_guess, first_guess=first_guess, **grid.SIZING)
    return bench_run.Job(folder, deck, netlist, where, grid.steps_bound(len(codes), grid.FIFTH_COST))


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """The doubled-LSB patch's step at sf_hot, the worst code's delay at ss_hot with the node
    budget and 8 fF on each output net, and the carry into the top bit below zero at sf_hot."""
    folder = tmp_path_factory.mktemp("seven_bit_review")
    netlist = seven_bits.netlist_of(FOUR_ARRAYS)

    # Thresholds to 0.1 mV move the 1 mV overdrive by 5 % at most and save a fifth of the run
    delay_deck = render_bench("delay", 7, **dict(grid.SIZING, resolution=0.1))
    jobs = [bench_run.Job(folder / "delay", delay_deck, RUNS.loaded(netlist, 8e-15, 8e-15),
                          "ss_hot", grid.FIFTH_COST * bench_run.steps_bound("delay", 7)),
            codes_job(folder / "doubled", seven_bits.doubled_lsb(netlist), SF_HOT, (0, 1)),
            codes_job(folder / "carry", netlist, SF_HOT, (-63, -64), -41.0, -0.5)]
    delay, doubled, carry = bench_run.run_many(jobs, workers=2)
    th = grid.thresholds(doubled.value(), (0, 1))
    below = grid.thresholds(carry.value(), (-63, -64))
    return {"delay": delay.value()["decision_ns"], "doubled": th[1] - th[0],
            "carry": below[-63] - below[-64]}


def test_doubled_lsb_breaks_the_step_row_with_margin_at_sf_hot(runs):
    assert runs["doubled"] >= CATCH_MV, runs


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="W2: 3.12 ns at ss_hot with 8 fF on each node and on each output net")
def test_delay_holds_with_the_node_budget_and_light_output_wiring(runs):
    assert runs["delay"] <= DELAY_ROW, runs


def test_carry_into_the_top_bit_below_zero_holds(runs):
    assert 0.0 <= runs["carry"] <= grid.STEP_LIMIT, runs


# Calibration loop with comparator noise, on the model

@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="W3: at 0.8 mV rms and tt the plain loop ends past one local step in "
                          "about 16 % of samples with 15 votes")
def test_loop_holds_the_residual_with_the_noise_row_at_tt():
    found = LOOP.study(LOOP.TT, NOISE_ROW, votes=15, samples=20_000)
    assert found["over_in_30"] <= ACCEPTED, found


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="W3: the plain loop's residual reaches one step without noise, so 0.1 mV "
                          "rms and 63 votes break it in 1.2 % of samples")
def test_loop_holds_the_residual_with_little_noise():
    found = LOOP.study(LOOP.TT, NOISE_ROW / 8, votes=63, samples=20_000)
    assert found["over_in_30"] <= ACCEPTED, found


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="W4: at the least LSB, 0.36 mV, the loop ends more than one code from "
                          "the nearest in about 8 % of samples with 15 votes")
def test_loop_ends_within_a_code_at_the_least_lsb():
    found = LOOP.study(LOOP.LEAST, NOISE_ROW, votes=15, samples=20_000)
    assert found["far"] <= ACCEPTED / SAMPLES, found


def test_loop_with_a_final_choice_holds_at_tt():
    found = LOOP.study(LOOP.TT, NOISE_ROW, votes=31, samples=20_000, refined=255)
    assert found["over_in_30"] <= ACCEPTED, found


# The model's own cases

def test_noiseless_loop_ends_just_before_the_crossing_either_side():
    curve = LOOP.trim_curve(LOOP.TT)
    rng = np.random.default_rng(1)

    # Crossing 0.3 of a step past code 10, then past code -10
    offsets = np.array([-(curve[10] + 0.3 * (curve[11] - curve[10])),
                        curve[10] + 0.3 * (curve[11] - curve[10])])
    final = LOOP.calibrate(offsets, curve, 0.0, 1, rng)
    assert list(final) == [10, -10]
    assert list(LOOP.ideal(offsets, curve)) == [10, -10]
    assert np.all(LOOP.residual_steps(offsets, final, curve) == pytest.approx(0.3))


def test_nearest_code_picks_either_neighbour():
    curve = LOOP.trim_curve(LOOP.TT)
    near_low = -(curve[20] + 0.4 * (curve[21] - curve[20]))
    near_high = -(curve[20] + 0.6 * (curve[21] - curve[20]))
    assert list(LOOP.ideal(np.array([near_low, near_high]), curve)) == [20, 21]
    assert list(LOOP.ideal(np.array([near_high, near_low]), curve)) == [21, 20]


def test_residual_just_past_one_step_counts_over():
    curve = LOOP.trim_curve(LOOP.TT)
    offset = np.array([-(curve[30] + 1.001 * (curve[31] - curve[30]))])
    assert LOOP.residual_steps(offset, np.array([30]), curve)[0] > CALIBRATION_ROW
    assert LOOP.residual_steps(offset, np.array([31]), curve)[0] < CALIBRATION_ROW


@pytest.mark.parametrize("thresholds", [
    {0: 0.0, 1: 0.5},
    {0: 0.0, 1: 0.5, 127: float("nan")},
    {0: 0.0, 1: 0.5, 64: 0.4, 127: 50.0},
])
def test_trim_curve_refuses_missing_garbled_or_falling_thresholds(thresholds):
    with pytest.raises(LOOP.ModelError):
        LOOP.trim_curve(thresholds)


def test_majority_refuses_an_even_count():
    with pytest.raises(LOOP.ModelError):
        LOOP.decide(np.zeros(3), 0.8, 4, np.random.default_rng(1))


def test_study_refuses_negative_noise():
    with pytest.raises(LOOP.ModelError):
        LOOP.study(LOOP.TT, -0.1, 1, samples=100)


# The wiring that the delay case adds

def test_wiring_lands_inside_the_cell_on_nodes_and_outputs():
    netlist = ".subckt other A\n.ends\n.subckt trimmed_comparator VDD VSS\nR1 xp VSS 1\n.ends\n"
    loaded = RUNS.loaded(netlist, 8e-15, 4e-15).splitlines()
    inside = loaded[loaded.index(".subckt trimmed_comparator VDD VSS"):]
    wires = [line for line in inside if line.startswith("Cwiring_")]
    assert [w.split()[1] for w in wires] == ["xp", "xn", "op", "on", "setp", "setn", "OUTP", "OUTN"]
    assert [float(w.split()[3]) for w in wires] == [8e-15] * 4 + [4e-15] * 4


def test_wiring_refuses_a_netlist_without_the_cell():
    with pytest.raises(ValueError):
        RUNS.loaded(".subckt other A\n.ends\n", 0.0, 4e-15)
