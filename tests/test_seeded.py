"""Seeded bisection against the full bracket on the comparator's schematic."""
import re

import pytest

from inirow_cells.benches import run as bench_run
from inirow_cells.benches.render import ENV, render_bench
from inirow_cells.conditions import SETTINGS, bracket_mv
from inirow_cells.cells import CELLS
from inirow_cells.netlist.render import render_cell
from inirow_cells.sizing.comparator import CORNERS

DESIGN = CELLS["trimmed_comparator"]
CODES = (-40, 1, 62)

# The full bisection first, then the seeded one from a guess 0.7 resolutions off its result
DECK = """* seeded against full bisection at code {{ code }}
{% import "comparator.j2" as bench with context %}
{{ bench.circuit(bits) }}

.control
{{ bench.start(["full_th"]) }}
let code = {{ code }}
{{ bench.set_code() }}
{{ bench.full("full") }}
let full_th = th
let guess = th + {{ 0.7 * resolution / 1000 }}
{{ bench.seeded("seeded") }}
echo fallbacks to the full bracket $&fallbacks
if failed = 0
  let th = 1000 * th
  let full_th = 1000 * full_th
  echo seeded_mv = $&th
  echo full_mv = $&full_th
end
.endc
.end
"""


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("seeded")
    netlist = render_cell(DESIGN)
    values = dict(SETTINGS, bits=DESIGN.bits, bracket=bracket_mv(DESIGN.bits))
    steps = 2 * (2 + SETTINGS["max_steps"]) + 4
    jobs, keys = [], []
    for corner in CORNERS:
        for code in CODES:
            deck = ENV.from_string(DECK).render(values, code=code)
            jobs.append(bench_run.Job(folder / f"{corner}_{code}", deck, netlist, corner, steps))
            keys.append((corner, code))
    outcomes = bench_run.run_many(jobs, workers=2)
    return {key: outcome for key, outcome in zip(keys, outcomes)}


@pytest.mark.parametrize("corner", list(CORNERS))
def test_seeded_agrees_with_full(runs, corner):
    for code in CODES:
        figures = runs[(corner, code)].value()
        assert figures["seeded_mv"] == pytest.approx(figures["full_mv"], abs=0.05), code


@pytest.mark.parametrize("corner", list(CORNERS))
def test_seeded_bracket_holds(runs, corner):
    # A fallback would make the comparison full against full
    for code in CODES:
        text = (runs[(corner, code)].folder / "ngspice.out").read_text()
        assert re.search(r"^fallbacks to the full bracket 0$", text, re.MULTILINE), code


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
