"""Failing cases of the four-array candidate's review, on its schematic."""
import dataclasses

import pytest

from inirow_cells.benches import run as bench_run
from inirow_cells.benches.render import render_bench
from inirow_cells.blocks.comparator import TrimmedComparator
from inirow_cells.conditions import spec_row
from inirow_cells.netlist.render import render_cell
from inirow_cells.sizes import SIX_BIT_FOUR_ARRAYS
from inirow_cells.sizing import comparator as hand
from inirow_cells.sizing import grid, kit_devices, seven_bits

STEP_ROW = spec_row("trim_step")["max"]
ENERGY_ROW = spec_row("energy")["max"]
AGREE_MV = 0.02
HAND_FACTOR = 1.3

# Worst points of the grid runs
SF_HOT_HIGH = grid.point("sf", 1.98, 125)
FS_COLD_LOW = grid.point("fs", 1.62, -40)
TT_HOT_HIGH = grid.point("tt", 1.98, 125)
FF_COLD = grid.point("ff", 1.98, -40)

# The candidate's two top codes
TOP = 2 ** SIX_BIT_FOUR_ARRAYS.bits - 1
TOP_CODES = (TOP - 1, TOP)

# Bits below j on X only, the rest on O only
LOW_BIT_ON_X = dataclasses.replace(SIX_BIT_FOUR_ARRAYS, low_bits_on_x=1)
LOW_BITS_ON_X = dataclasses.replace(SIX_BIT_FOUR_ARRAYS, low_bits_on_x=2)


def job(folder, sizes, corner, codes, first_guess=None, step_guess=0.9, **settings):
    """A codes run of one design at one point. The time-out is four times the runs' own, because
    a cycle at the sizing runs' tolerance, or at a fifth of it, costs up to four times more."""
    deck = grid.codes_deck(sizes.bits, codes, step_guess, first_guess=first_guess, **settings)
    return bench_run.Job(folder, deck, render_cell(TrimmedComparator.of(sizes)), corner,
                         4 * grid.steps_bound(len(codes)))


def thresholds(outcome, codes) -> dict[int, float]:
    return grid.thresholds(outcome.value(), codes)


# Candidate: step at the strongest point, range at the weakest

@pytest.fixture(scope="module")
def ends(tmp_path_factory):
    """LSB at sf, 1.98 V, 125 C, where the LSB peaks, and the top code's threshold at fs,
    1.62 V, -40 C, where the range is least, both at the sizing runs' error control."""
    folder = tmp_path_factory.mktemp("ends")
    jobs = [job(folder / "strongest", SIX_BIT_FOUR_ARRAYS, SF_HOT_HIGH, (0, 1), first_guess=0.0,
                **grid.SIZING),
            job(folder / "weakest", SIX_BIT_FOUR_ARRAYS, FS_COLD_LOW, TOP_CODES, first_guess=27.6,
                step_guess=0.4, **grid.SIZING)]
    strongest, weakest = bench_run.run_many(jobs, workers=2)
    return thresholds(strongest, (0, 1)), thresholds(weakest, TOP_CODES)


@pytest.mark.xfail(strict=True, reason="listed miss F1: LSB 1.50 mV at sf, 1.98 V, 125 C",
                   raises=AssertionError)
def test_candidate_step_holds_at_slow_n_fast_p_hot_and_high_supply(ends):
    strongest, _ = ends
    assert strongest[1] - strongest[0] <= STEP_ROW


@pytest.mark.xfail(strict=True, reason="listed miss F2: 1.50 mV LSB against a 28.1 mV range, no "
                                       "node weight meets 1.14 mV and 26.3 mV together",
                   raises=AssertionError)
def test_candidate_spread_leaves_room_for_both_limits(ends):
    # Node weight scales the LSB and the range alike, so their ratio decides whether any weight
    # fits both limits of the grid's gate
    strongest, weakest = ends
    lsb = strongest[1] - strongest[0]
    assert lsb / weakest[TOP] <= grid.STEP_LIMIT / grid.RANGE_LIMIT, (lsb, weakest[TOP])


@pytest.mark.xfail(strict=True, reason="listed miss F3: 570 fJ at tt and the top code on the "
                                       "schematic, before any wiring",
                   raises=AssertionError)
def test_candidate_energy_holds_at_tt(tmp_path):
    # The top code only, its threshold to 0.5 mV: the inputs alternate 10 mV about it
    deck = render_bench("energy", SIX_BIT_FOUR_ARRAYS.bits, codes=[TOP],
                        resolution=0.5, **grid.SIZING)
    outcome = bench_run.run(bench_run.Job(
        tmp_path / "energy", deck, render_cell(TrimmedComparator.of(SIX_BIT_FOUR_ARRAYS)), "tt",
        4 * bench_run.steps_bound("energy", SIX_BIT_FOUR_ARRAYS.bits)))
    assert outcome.value()["per_decision_fj"] <= ENERGY_ROW


# Benches' error control on the candidate

@pytest.fixture(scope="module")
def top_codes(tmp_path_factory):
    """Thresholds at the two top codes at ff_cold, resolved to 0.002 mV, with the benches' error
    control and with its largest step and relative tolerance a fifth."""
    folder = tmp_path_factory.mktemp("top_codes")
    jobs = [job(folder / which, SIX_BIT_FOUR_ARRAYS, FF_COLD, TOP_CODES, first_guess=45.4,
                step_guess=0.56, resolution=grid.STEP_RESOLUTION, **settings)
            for which, settings in (("chosen", {}), ("fifth", grid.fifth({})))]
    return [thresholds(outcome, TOP_CODES) for outcome in bench_run.run_many(jobs, workers=2)]


@pytest.mark.xfail(strict=True, reason="listed miss F4: the benches' tolerance moves the top codes "
                                       "by 0.027 to 0.032 mV at ff_cold",
                   raises=AssertionError)
def test_bench_error_control_converged_on_the_candidate(top_codes):
    chosen, fine = top_codes
    for code in TOP_CODES:
        assert chosen[code] == pytest.approx(fine[code], abs=AGREE_MV)


# Low bits on X

@pytest.fixture(scope="module")
def low_bit(tmp_path_factory):
    """Codes 0, 1 and 2 of the low-bit arrangement at tt, 1.98 V, 125 C: one X unit, then two
    O units in its place."""
    folder = tmp_path_factory.mktemp("low_bit")
    outcome = bench_run.run(job(folder / "codes", LOW_BIT_ON_X, TT_HOT_HIGH, (0, 1, 2),
                                first_guess=0.0, **grid.SIZING))
    return thresholds(outcome, (0, 1, 2))


@pytest.mark.xfail(strict=True, reason="listed miss F5: one X unit steps 1.43 mV at tt, 1.98 V, "
                                       "125 C (1.77 mV at sf)",
                   raises=AssertionError)
def test_low_bit_arrangement_step_holds(low_bit):
    assert low_bit[1] - low_bit[0] <= STEP_ROW
    assert low_bit[2] - low_bit[1] >= 0


@pytest.mark.xfail(strict=True, reason="listed miss F6: with j = 2 the carry 3 to 4 steps 1.11 mV "
                                       "down at tt, 1.98 V, 125 C",
                   raises=AssertionError)
def test_two_low_bits_arrangement_is_monotonic(tmp_path):
    # Four O units replace three X units, each X unit worth about 1.75 O units here
    outcome = bench_run.run(job(tmp_path / "codes", LOW_BITS_ON_X, TT_HOT_HIGH, (3, 4),
                                **grid.SIZING))
    th = thresholds(outcome, (3, 4))
    assert th[4] - th[3] >= 0


def low_bits_by_hand(d, point: tuple, low_bits: int) -> dict:
    """One X unit's step and the carry from 2^j - 1 to 2^j (mV) by hand, with the bits below j
    on X only. The carry is taken to first order, the swings and Id/gm held at code 0's."""
    kit = hand.read_kit()
    corner = hand.Corner(*point)
    s = hand.swings(kit, d, corner, low_bits)
    id_over_gm = hand.id_over_gm(d, corner, low_bits)

    # Charge of one unit on each node, and of the side at code 0
    unit_x = hand.unit_on(kit, d, corner, "x", low_bits) * s["dvx"]
    unit_o = hand.unit_on(kit, d, corner, "o", low_bits) * s["dvo"]
    removed = (hand.node_capacitance(kit, d, corner, "x", low_bits=low_bits) * s["dvx"]
               + hand.node_capacitance(kit, d, corner, "o", low_bits=low_bits) * s["dvo"])

    # 2^j O units turn on and 2^j - 1 X units off, on a side loaded by those X units
    below = 2 ** low_bits - 1
    carry = id_over_gm * ((below + 1) * unit_o - below * unit_x) / (removed + below * unit_x)
    return {"s_x_mv": id_over_gm * unit_x / removed * 1e3, "carry_mv": carry * 1e3}


@pytest.fixture(scope="module")
def low_bit_by_hand(tmp_path_factory):
    # The kit table goes to a folder of the test's own, because the build's cache is shared
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(kit_devices, "BUILD", tmp_path_factory.mktemp("devices"))
        return low_bits_by_hand(LOW_BIT_ON_X, ("tt", 1.98, 125.0), 1)


@pytest.mark.xfail(strict=True, reason="listed miss F7: hand X unit step 1.95 mV against 1.43 mV, "
                                       "hand carry -0.57 mV against +0.19 mV",
                   raises=AssertionError)
def test_hand_low_bit_step_and_carry_match_the_schematic(low_bit, low_bit_by_hand):
    lsb = low_bit[1] - low_bit[0]
    carry = low_bit[2] - low_bit[1]
    assert 1 / HAND_FACTOR <= low_bit_by_hand["s_x_mv"] / lsb <= HAND_FACTOR
    assert (low_bit_by_hand["carry_mv"] > 0) == (carry > 0), (low_bit_by_hand["carry_mv"], carry)


# The candidate's gate

def passing_point() -> dict:
    return {"lsb": 0.9, "carries": {}, "largest": 0.9, "largest_at": 1, "least": 0.5,
            "least_at": 32, "range": 40.0}


def test_gate_stops_a_candidate_with_points_not_run():
    figures = {p.name: passing_point() for p in grid.grid()[1:]}
    assert not grid.goes_forward(figures)["forward"]
    assert not seven_bits.gate_of(figures)["forward"]


def test_gate_passes_a_whole_grid_inside_the_limits():
    figures = {p.name: passing_point() for p in grid.grid()}
    assert grid.goes_forward(figures)["forward"]
    assert seven_bits.gate_of(figures)["forward"]
