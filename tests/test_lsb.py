"""The extracted comparator's LSB at the gate corners against the window a doubled bit 0 needs."""
import pytest

from inirow_cells.benches import run as bench_run
from inirow_cells.benches.render import render_bench
from inirow_cells.cells import CELLS
from inirow_cells.sizing import comparator as hand

DESIGN = CELLS["trimmed_comparator"]
TOP = 2 ** DESIGN.bits - 1


@pytest.fixture(scope="module")
def lsb_runs(tmp_path_factory, extracted_comparator):
    """The extracted cell's step from code 0 to 1 at every gate corner."""
    folder = tmp_path_factory.mktemp("lsb")
    deck = render_bench("trim_sweep", DESIGN.bits, first=0, last=1)
    netlist = extracted_comparator
    steps = bench_run.steps_bound("trim_sweep", DESIGN.bits, 0, 1)
    jobs = [bench_run.Job(folder / name, deck, netlist, name, steps) for name in hand.CORNERS]
    outcomes = bench_run.run_many(jobs, workers=2)
    return {name: outcome.value()["lsb_mv"] for name, outcome in zip(hand.CORNERS, outcomes)}


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="trim_step is pending at sf_hot: the LSB reads 1.36 mV there, past the "
                          "window, and the step row fails without the fault")
def test_doubled_lsb_is_caught_at_the_strongest_corner(lsb_runs):
    # A doubled bit 0 breaks the 1.2 mV step row only while 2 x LSB >= 1.44 mV somewhere
    strongest = max(lsb_runs.values())
    assert hand.LSB_WINDOW[0] * 1e3 <= strongest <= hand.LSB_WINDOW[1] * 1e3
    assert 2 * strongest >= 1.44


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="trim_step is pending at sf_hot: the LSB spreads 1.58 times, 1.36 mV at "
                          "sf_hot against 0.86 mV at ff_cold")
def test_lsb_spread_leaves_the_range(lsb_runs):
    # the weakest corner's steps to the top code, at half the LSB for the loaded end, reach 25 mV
    assert max(lsb_runs.values()) / min(lsb_runs.values()) < 1.5
    assert TOP * min(lsb_runs.values()) * 0.5 >= 25
