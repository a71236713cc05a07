"""Failing cases of the energy redesign's review, on its schematic."""
import jinja2
import pytest

from conftest import ROOT
from inirow_cells.benches import run as bench_run
from inirow_cells.benches.render import render_bench
from inirow_cells.blocks.comparator import TrimmedComparator
from inirow_cells.conditions import CORNERS, Corner
from inirow_cells.netlist.render import render_cell
from inirow_cells.sizes import O_ONLY_REDESIGN
from inirow_cells.sizing import comparator as hand

DESIGN = TrimmedComparator.of(O_ONLY_REDESIGN)
CASES = ROOT / "tests" / "cases" / "energy_review"

# The gate corner where the LSB peaks, and a point off the gate corners
SF_HOT = CORNERS["sf_hot"]
TT_LOW_COLD = Corner("tt_low_cold", "tt", 1.62, -40)
TT = Corner("tt", "tt", 1.8, 27)


def lsb(folder, corner) -> float:
    deck = render_bench("trim_sweep", DESIGN.bits, first=0, last=1)
    job = bench_run.Job(folder, deck, render_cell(DESIGN), corner,
                        bench_run.steps_bound("trim_sweep", DESIGN.bits, 0, 1))
    return bench_run.run(job).value()["lsb_mv"]


@pytest.mark.xfail(strict=True, reason="listed miss E1: 1.42 mV at sf, 1.98 V, 125 C")
def test_step_holds_at_slow_n_fast_p_hot_and_high_supply(tmp_path):
    step = lsb(tmp_path / "sf_hot", SF_HOT)
    assert step <= 1.2
    assert hand.LSB_WINDOW[0] * 1e3 <= step <= hand.LSB_WINDOW[1] * 1e3


@pytest.mark.xfail(strict=True, reason="listed miss E3: hand -12 % against -25 % simulated")
def test_hand_sensitivity_change_matches_the_schematic(tmp_path):
    # The LSB's move from tt, 1.8 V, 27 C to 1.62 V, -40 C, by hand and by simulation
    simulated = lsb(tmp_path / "low_cold", TT_LOW_COLD) / lsb(tmp_path / "tt", TT) - 1
    kit = hand.read_kit()
    by_hand = hand.trim_step(kit, O_ONLY_REDESIGN, hand.Corner("tt", 1.62, -40)) \
        / hand.trim_step(kit, O_ONLY_REDESIGN, hand.Corner("tt", 1.8, 27)) - 1
    assert simulated < 0 and by_hand < 0
    assert 0.7 <= by_hand / simulated <= 1.3, (by_hand, simulated)


def power_up(folder, ramp: str) -> dict:
    # ss_hot, 1 mV short of the code +63 threshold of the sizing run (47.998 mV)
    template = jinja2.Template((CASES / "power_up.sp.j2").read_text())
    job = bench_run.Job(folder, template.render(ramp=ramp, vin_mv=47.0), render_cell(DESIGN),
                        "ss_hot", 8)
    return bench_run.run(job).value()


@pytest.mark.xfail(strict=True, reason="listed miss E4: a supply that settles 1 ns before the "
                                       "first evaluation leaves the loaded O node low, and the "
                                       "first decision flips")
def test_first_decision_after_a_late_supply(tmp_path):
    early = power_up(tmp_path / "early", "1n")
    late = power_up(tmp_path / "late", "9n")

    # The early ramp decides as the steady state does, OUTN high
    assert early["on1"] > 1.5 and early["op1"] < 0.1
    assert late["r_op"] > 1.6, f"loaded O node at {late['r_op']:.3f} V when evaluation starts"
    assert late["on1"] > 1.5 and late["op1"] < 0.1
