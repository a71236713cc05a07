"""Hand equations of the comparator against hand numbers, the kit and the schematic."""
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from conftest import CASES
from inirow_cells.benches import run as bench_run
from inirow_cells.benches.render import render_bench
from inirow_cells.sizing.design import Fet
from inirow_cells.cells import CELLS
from inirow_cells.sizing import comparator as hand

DESIGN = CELLS["trimmed_comparator"]


@pytest.fixture(scope="module")
def kit():
    return hand.read_kit()


# Kit figures

def test_kit_constants_are_the_model_files(kit):
    assert kit.a_vt == {"n": pytest.approx(3.356e-3), "p": pytest.approx(5.856e-3)}
    assert kit.tox["n"] == pytest.approx(4.148e-9)
    assert kit.overlap["n"] == pytest.approx(2.449068e-10)
    assert kit.geometry["p"] == "1"


def test_pelgrom_by_hand(kit):
    # 1 x 0.15 um nfet: 3.356 mV um / sqrt(0.15) x 1.4187 x 1.21 x 1.3723
    factor = (0.064 / 0.15 + 0.992) * (0.245 + 0.965) * (0.056 / 0.15 + 0.999)
    expected = 3.356e-3 / math.sqrt(0.15) * factor
    assert kit.sigma_vth("n", Fet(1.0, 0.15, 1)) == pytest.approx(expected, rel=1e-6)
    assert kit.sigma_vth("n", Fet(1.0, 0.15, 4)) == pytest.approx(expected / 2, rel=1e-6)


def fake_kit(tmp_path: Path, change=None) -> str:
    """A copy of the three kit files the equations read, with one text change."""
    source = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/continuous"
    folder = tmp_path / "sky130A/libs.tech/combined/continuous"
    folder.mkdir(parents=True)
    for name in ("models_fet.spice", "models_global.spice", "parameters_fet_tt.spice"):
        text = (source / name).read_text()
        if change and change[0] == name:
            text = text.replace(change[1], change[2])
        (folder / name).write_text(text)
    return str(tmp_path)


def test_missing_kit_fails(tmp_path):
    with pytest.raises(hand.KitError, match="models_fet.spice"):
        hand.read_kit(str(tmp_path))


def test_changed_mismatch_term_fails(tmp_path):
    root = fake_kit(tmp_path, ("models_fet.spice", "AGAUSS(0,1.0,1)/sqrt(l*w*mult)",
                               "AGAUSS(0,1.0,1)/sqrt(l*w)"))
    with pytest.raises(hand.KitError, match="mismatch term"):
        hand.read_kit(root)


def test_garbled_constant_fails(tmp_path):
    root = fake_kit(tmp_path, ("models_global.spice", "sw_mm_vth0_sky130_fd_pr__nfet_01v8 = ",
                               "sw_mm_vth0_sky130_fd_pr__nfet_01v8 = x"))
    with pytest.raises(hand.KitError, match="matching constant"):
        hand.read_kit(root)


# Equations against hand numbers

def test_pair_currents_balance(kit):
    corner = hand.Corner("tt", 1.8, 27)
    vov, current = hand.pair_overdrive(kit, DESIGN, corner)
    assert 0.05 < vov < 0.4
    assert current == pytest.approx(hand.beta(corner, "n", DESIGN.pair) * vov ** 2
                                    / (1 + vov / (hand.CRITICAL_FIELD * DESIGN.pair.l * 1e-6)))


def test_trim_step_by_hand(kit):
    corner = hand.Corner("tt", 1.8, 27)
    vov, _ = hand.pair_overdrive(kit, DESIGN, corner)
    on = kit.cox("n") * DESIGN.unit_w_x * DESIGN.unit_l * (1 - corner.vth(kit, "n") / 1.8)
    expected = vov / 2 * (on / hand.node_capacitance(kit, DESIGN, corner, "x")
                          + on / hand.node_capacitance(kit, DESIGN, corner, "o"))
    assert hand.trim_step(kit, DESIGN, corner) == pytest.approx(expected)

    # a loaded side steps less
    assert hand.trim_step(kit, DESIGN, corner, 63) < hand.trim_step(kit, DESIGN, corner)


def test_largest_of_twenty():
    # P(all 20 of |z| below 2.80) = (2 Phi(2.80) - 1)^20 = 0.9
    assert hand.largest_of(20, 0.9) == pytest.approx(2.80, abs=0.01)
    assert hand.largest_of(1, 0.6827) == pytest.approx(1.0, abs=0.001)


def test_drift_bound_follows_the_swing(kit, monkeypatch):
    bound = hand.drift_bound(kit, DESIGN)
    monkeypatch.setattr(hand, "sensitivity_swing", lambda k, d: 0.2)
    assert hand.drift_bound(kit, DESIGN) == pytest.approx(2e-3 / (2.80 * 0.2), rel=0.01)
    assert bound > 0


# Equations against a second simulation

UNIT_DECK = """* one trim unit's charge over a full fall of its node, on and off
.lib {kit}/sky130A/libs.tech/combined/sky130.lib.spice tt
.param ctl=0
VG g 0 pwl(0 1.8 1n 1.8 11n 0)
VC c 0 {{ctl}}
X1 c g c 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
.control
set num_threads=1
foreach level 0 1.8
  alterparam ctl=$level
  reset
  tran 10p 11n
  meas tran charge integ i(vc) from=1n to=11n
  let farad = abs(charge) / 1.8
  echo unit $level $&farad
end
.endc
.end
"""


def test_unit_capacitance_against_ngspice(kit, tmp_path):
    (tmp_path / "deck.sp").write_text(UNIT_DECK.format(kit=os.environ["PDK_ROOT"]))
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/spinit",
                tmp_path / ".spiceinit")
    text = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True,
                          text=True, timeout=120).stdout
    values = dict(re.findall(r"^unit (\S+) (\S+)", text, re.MULTILINE))
    on, off = float(values["0"]), float(values["1.8"])

    # off: the two overlaps; on: overlaps and the channel above the unit's threshold
    corner = hand.Corner("tt", 1.8, 27)
    assert hand.unit_off(kit, DESIGN, "x") == pytest.approx(off, rel=0.1)
    assert hand.unit_on(kit, DESIGN, corner, "x") + hand.unit_off(kit, DESIGN, "x") \
        == pytest.approx(on, rel=0.25)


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


def test_doubled_lsb_is_caught_at_the_strongest_corner(lsb_runs):
    # A doubled bit 0 breaks the 1.2 mV step row only while 2 x LSB >= 1.44 mV somewhere
    strongest = max(lsb_runs.values())
    assert hand.LSB_WINDOW[0] * 1e3 <= strongest <= hand.LSB_WINDOW[1] * 1e3
    assert 2 * strongest >= 1.44


def test_lsb_spread_leaves_the_range(lsb_runs):
    # the weakest corner's 63 steps, at half the LSB for the loaded end, reach 25 mV
    assert max(lsb_runs.values()) / min(lsb_runs.values()) < 1.5
    assert 63 * min(lsb_runs.values()) * 0.5 >= 25


@pytest.mark.xfail(strict=True, reason="known miss: the one-phase hand LSB is several times the "
                                       "simulated one (doc/sizing.md)")
def test_hand_lsb_within_a_factor_of_two(kit, lsb_runs):
    corner = hand.Corner("tt", 1.8, 27)
    ratio = hand.trim_step(kit, DESIGN, corner) * 1e3 / lsb_runs["tt"]
    assert 0.5 < ratio < 2
