"""The benches' time step against a fifth of it at one carry of the extracted cell."""
import pytest

from inirow_cells.benches import run as bench_run
from inirow_cells.cells import CELLS
from inirow_cells.sizing import grid

DESIGN = CELLS["trimmed_comparator"]
CARRY = (31, 32)
CORNER = "ff_cold"
AGREE_MV = 0.02


@pytest.fixture(scope="module")
def thresholds(tmp_path_factory, extracted_comparator):
    """Thresholds at both codes of the carry, resolved to 0.002 mV, with the benches' error
    control and with its largest step and relative tolerance a fifth. ff_cold decides
    fastest, so it is the cheapest corner where the step still matters. The fine run searches
    from the first run's thresholds, because its cycles cost four times as much."""
    folder = tmp_path_factory.mktemp("step")
    deck = grid.codes_deck(DESIGN.bits, CARRY, 0.9, resolution=grid.STEP_RESOLUTION)
    chosen = bench_run.run(bench_run.Job(folder / "chosen", deck, extracted_comparator, CORNER,
                                         grid.steps_bound(2)))
    chosen = grid.thresholds(chosen.value(), CARRY)
    step = chosen[CARRY[1]] - chosen[CARRY[0]]
    deck = grid.codes_deck(DESIGN.bits, CARRY, step, first_guess=chosen[CARRY[0]],
                           resolution=grid.STEP_RESOLUTION, **grid.fifth({}))
    fine = bench_run.run(bench_run.Job(folder / "fifth", deck, extracted_comparator, CORNER,
                                       grid.steps_bound(2, grid.FIFTH_COST)))
    return chosen, grid.thresholds(fine.value(), CARRY)


def test_carry_thresholds_agree_with_a_fifth_of_the_step(thresholds):
    chosen, fine = thresholds
    for code in CARRY:
        assert chosen[code] == pytest.approx(fine[code], abs=AGREE_MV)


def test_carry_step_is_a_step_up(thresholds):
    chosen, _ = thresholds
    assert 0.3 < chosen[32] - chosen[31] < 1.2


def test_fifth_divides_the_step_and_the_tolerance():
    fine = grid.fifth({})
    assert fine["t_step"] == pytest.approx(20)
    assert fine["relative_tolerance"] == pytest.approx(2e-4)
    fine = grid.fifth(grid.SIZING)
    assert fine["relative_tolerance"] == pytest.approx(2e-5)
