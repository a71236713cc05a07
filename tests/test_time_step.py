"""The benches' time step against a fifth of it at the fastest decision."""
import pytest

from inirow_cells.benches import run as bench_run
from inirow_cells.benches.render import render_bench
from inirow_cells.cells import CELLS
from inirow_cells.conditions import SETTINGS
from inirow_cells.netlist.render import render_cell

DESIGN = CELLS["trimmed_comparator"]


@pytest.fixture(scope="module")
def steps(tmp_path_factory):
    """The step from code 0 to 1 on the schematic at ff_cold, at the benches' time step and at
    a fifth of it. ff_cold decides fastest, and the schematic has no wiring to slow it."""
    folder = tmp_path_factory.mktemp("step")
    netlist = render_cell(DESIGN)
    bound = bench_run.steps_bound("trim_sweep", DESIGN.bits, 0, 1)
    jobs = [bench_run.Job(folder / str(step), render_bench("trim_sweep", DESIGN.bits, first=0,
                                                           last=1, t_step=step),
                          netlist, "ff_cold", bound)
            for step in (SETTINGS["t_step"], SETTINGS["t_step"] / 5)]
    return [outcome.value()["lsb_mv"] for outcome in bench_run.run_many(jobs, workers=2)]


def test_bench_time_step_resolves_the_fastest_decision(steps):
    coarse, fine = steps
    assert coarse == pytest.approx(fine, abs=0.05)
    assert coarse > 0
