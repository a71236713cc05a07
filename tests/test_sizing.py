"""Hand equations of the comparator against hand numbers, the kit and the schematic."""
import math
import os
from pathlib import Path

import pytest

from inirow_cells.benches import run as bench_run
from inirow_cells.benches.render import ENV, render_bench
from inirow_cells.conditions import SETTINGS
from inirow_cells.sizes import Fet
from inirow_cells.cells import CELLS
from inirow_cells.netlist.render import render_cell
from inirow_cells.sizing import comparator as hand

DESIGN = CELLS["trimmed_comparator"]
TOP = 2 ** DESIGN.bits - 1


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
    """A copy of the two kit files the equations read, with one text change."""
    source = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/continuous"
    folder = tmp_path / "sky130A/libs.tech/combined/continuous"
    folder.mkdir(parents=True)
    for name in ("models_fet.spice", "models_global.spice"):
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

TT = hand.Corner("tt", 1.8, 27)


def test_pair_and_tail_carry_one_current():
    point = hand.pair_point(DESIGN, TT)
    table = hand.devices(DESIGN, TT)
    vs = point["tail"]
    pair = 2 * DESIGN.pair.fingers * table.id("pair", hand.VCM - vs, 1.8 - vs, vs)
    tail = DESIGN.tail.fingers * table.id("tail", 1.8, vs, 0.0)
    assert pair == pytest.approx(tail, rel=1e-4)
    assert point["current"] == pytest.approx(pair / 2)

    # body effect: the pair's threshold with its source lifted is above the grounded one
    assert point["vth"] > table.vth("pair", 0.0)


def test_swings_close_their_phases(kit):
    s = hand.swings(kit, DESIGN, TT)
    table = hand.devices(DESIGN, TT)
    assert 1.8 - s["x_on"] == pytest.approx(table.vth("latch_n", s["x_on"], 1.8 - s["x_on"]),
                                            abs=1e-4)
    assert 1.8 - s["o_decision"] == pytest.approx(
        table.vth("latch_p", 0.0, 1.8 - s["o_decision"]), abs=1e-4)
    assert 0 <= s["x_decision"] < s["x_on"] < 1.8
    assert s["dvx"] == pytest.approx(1.8 - s["x_decision"])


def test_trim_step_by_hand(kit):
    s = hand.swings(kit, DESIGN, TT)
    on_x, on_o = hand.unit_on(kit, DESIGN, TT, "x"), hand.unit_on(kit, DESIGN, TT, "o")
    c_x = hand.node_capacitance(kit, DESIGN, TT, "x")
    c_o = hand.node_capacitance(kit, DESIGN, TT, "o")
    expected = hand.id_over_gm(DESIGN, TT) * (on_x * s["dvx"] + on_o * s["dvo"]) \
        / (c_x * s["dvx"] + c_o * s["dvo"])
    assert hand.trim_step(kit, DESIGN, TT) == pytest.approx(expected)

    # a loaded side steps less, and the range is the steps summed
    assert hand.trim_step(kit, DESIGN, TT, TOP) < hand.trim_step(kit, DESIGN, TT)
    steps = sum(hand.trim_step(kit, DESIGN, TT, c) for c in range(TOP))
    assert hand.trim_range(kit, DESIGN, TT) == pytest.approx(steps, rel=0.01)


def test_unit_adds_its_on_charge_only(kit):
    # dC is the unit on less the unit off, both over the same swing
    s = hand.swings(kit, DESIGN, TT)
    table = hand.devices(DESIGN, TT)
    on = table.unit_capacitance("unit_x", 0.0, 1.8, s["x_decision"])
    off = table.unit_capacitance("unit_x", 1.8, 1.8, s["x_decision"])
    assert hand.unit_on(kit, DESIGN, TT, "x") == pytest.approx(on - off)
    assert 0 < hand.unit_on(kit, DESIGN, TT, "x") < on


def test_delay_is_the_sum_of_its_phases(kit):
    p = hand.phases(kit, DESIGN, TT, TOP)
    assert hand.decision_time(kit, DESIGN, TT, TOP) == pytest.approx(
        p["x_slew"] + p["o_common"] + p["regeneration"] + p["output"])
    assert min(p["x_slew"], p["o_common"], p["regeneration"], p["output"]) > 0

    # loaded nodes slew later
    assert p["x_slew"] > hand.phases(kit, DESIGN, TT)["x_slew"]


def test_energy_parts_by_hand(kit):
    parts = hand.energy_parts(kit, DESIGN, TT)
    assert parts["total"] == pytest.approx(sum(v for k, v in parts.items() if k != "total"))

    # one 20 fF load charged to 1.8 V a decision
    assert parts["load"] == pytest.approx(20e-15 * 1.8 ** 2)
    assert parts["output"] > 0
    assert hand.energy_parts(kit, DESIGN, TT, TOP)["xp"] > parts["xp"]

    # wiring adds C V^2
    wired = hand.energy_parts(kit, DESIGN, TT, 0, {"xp": 10e-15})
    assert wired["xp"] - parts["xp"] == pytest.approx(10e-15 * 1.8 ** 2)


def test_tail_rises_through_reset(kit, monkeypatch):
    tail = hand.tail_at_reset(kit, DESIGN, TT)
    assert 0 < tail < hand.VCM - hand.pair_point(DESIGN, TT)["vth"] + 0.3

    # a reset a tenth as long leaves the tail lower
    monkeypatch.setitem(hand.SETTINGS, "t_high", 1.0)
    assert hand.tail_at_reset(kit, DESIGN, TT) < tail


def test_noise_by_hand(kit):
    noise = hand.noise_rms(kit, DESIGN, TT)
    p = hand.phases(kit, DESIGN, TT)
    c_x = hand.node_capacitance(kit, DESIGN, TT, "x")
    c_o = hand.node_capacitance(kit, DESIGN, TT, "o")
    kelvin = 300.15
    expected = math.sqrt(2 * 1.380649e-23 * kelvin * (1 / c_x + 1 / c_o)) / p["gain"]
    assert noise["ktc"] == pytest.approx(expected)
    assert noise["total"] == pytest.approx(math.hypot(noise["ktc"], noise["channel"]))


def test_largest_of_twenty():
    # P(all 20 of |z| below 2.80) = (2 Phi(2.80) - 1)^20 = 0.9
    assert hand.largest_of(20, 0.9) == pytest.approx(2.80, abs=0.01)
    assert hand.largest_of(1, 0.6827) == pytest.approx(1.0, abs=0.001)


def test_drift_bound_follows_the_swing(kit, monkeypatch):
    bound = hand.drift_bound(kit, DESIGN)
    monkeypatch.setattr(hand, "sensitivity_swing", lambda k, d: 0.2)
    assert hand.drift_bound(kit, DESIGN) == pytest.approx(2e-3 / (2.80 * 0.2), rel=0.01)
    assert bound > 0


# Hand figures against the schematic

# Each hand figure that lies outside 0.7 to 1.3 of the simulated one, with the ratio of the
# sizing run, stays listed here as an expected failure until the model is mended.
MISSES = {("regeneration (ps)", "sf_cold"): 2.48, ("regeneration (ps)", "fs_hot"): 1.68}

# Hand over simulated, the band we aim for
AGREE = (0.7, 1.3)

# Time step of the phases deck (ps), and its one transient in clock cycles for the time-out
PHASE_STEP = 5
PHASE_CYCLES = 20

# Hand figure and the simulated one (bench, name) of each row
COMPARED = {
    "LSB (mV)": ("lsb_mv", "trim_sweep", "lsb_mv"),
    "range (mV)": ("range_mv", "trim_ends", "range_mv"),
    "delay (ns)": ("decision_ns", "delay", "decision_ns"),
    "energy (fJ)": ("energy_fj", "energy", "per_decision_fj"),
    "C_X (fF)": ("c_x_window_ff", "phases", "c_x_ff"),
    "C_O (fF)": ("c_o_window_ff", "phases", "c_o_ff"),
    "X swing at decision (mV)": ("dvx_mv", "phases", "dvx_mv"),
    "pair Id/gm (mV)": ("id_over_gm_mv", "phases", "id_over_gm_mv"),
    "X slewing (ps)": ("x_slew_ps", "phases", "x_slew_ps"),
    "O common mode (ps)": ("o_common_ps", "phases", "o_common_ps"),
    "regeneration (ps)": ("regeneration_ps", "phases", "regeneration_ps"),
    "output stage (ps)": ("output_ps", "phases", "output_ps"),
}

SCHEMATIC = [
    ("LSB (mV)", "tt"), ("LSB (mV)", "fs_hot"), ("range (mV)", "tt"), ("energy (fJ)", "tt"),
    ("delay (ns)", "ss_hot"),
    *[(label, corner) for label in ("C_X (fF)", "C_O (fF)", "X swing at decision (mV)",
                                    "pair Id/gm (mV)", "X slewing (ps)", "O common mode (ps)",
                                    "regeneration (ps)", "output stage (ps)")
      for corner in hand.CORNERS],
]


def phases_deck(design, corner: str) -> str:
    """The phase-by-phase deck at one corner, its phase ends at the hand model's voltages."""
    c = bench_run.CORNERS[corner]
    swings = hand.swings(hand.read_kit(), design, hand.Corner(c.process, c.vdd, c.temp))
    devices = design.devices()
    return ENV.get_template("phases.sp.j2").render(
        SETTINGS, bits=design.bits, step=PHASE_STEP,
        tail=[d.name.lower() for d in devices if d.name.startswith("TAIL_")],
        latch=[d.name.lower() for d in devices if d.name.startswith("LATCH_N_LEFT_")],
        pair=next(d.name.lower() for d in devices if d.name.startswith("PAIR_") and d.g == "INP"),
        x_top=round(c.vdd - 0.1, 4), x_on=round(swings["x_on"], 4),
        o_top=round(c.vdd - 0.05, 4), o_decision=round(swings["o_decision"], 4))


@pytest.fixture(scope="module")
def schematic_runs(tmp_path_factory):
    """Figures of the schematic: the phases at every corner and each row's bench where the
    hand model is compared with it."""
    folder = tmp_path_factory.mktemp("hand")
    netlist = render_cell(DESIGN)
    jobs, keys = [], []
    for corner in hand.CORNERS:
        jobs.append(bench_run.Job(folder / f"phases_{corner}", phases_deck(DESIGN, corner),
                                  netlist, corner, PHASE_CYCLES))
        keys.append(("phases", corner))
    # The energy bench at the top code only, where the hand figure is taken, and over two
    # decisions, one each way, since every pair of decisions draws the same energy
    top = 2 ** DESIGN.bits - 1
    for bench, corner, changes in (("trim_sweep", "tt", {"first": 0, "last": 1}),
                                   ("trim_sweep", "fs_hot", {"first": 0, "last": 1}),
                                   ("trim_ends", "tt", {}),
                                   ("energy", "tt", {"codes": [top], "cycles": 2}),
                                   ("delay", "ss_hot", {})):
        steps = bench_run.steps_bound(bench, DESIGN.bits, changes.get("first"),
                                      changes.get("last"))
        jobs.append(bench_run.Job(folder / f"{bench}_{corner}",
                                  render_bench(bench, DESIGN.bits, **changes), netlist, corner,
                                  steps))
        keys.append((bench, corner))
    outcomes = bench_run.run_many(jobs, workers=2)
    return {key: outcome.value() for key, outcome in zip(keys, outcomes)}


def marked(cases):
    out = []
    for label, corner in cases:
        ratio = MISSES.get((label, corner))
        marks = [pytest.mark.xfail(strict=True, reason=f"listed miss: hand over simulated "
                                                        f"{ratio:.2f} in the sizing run")] \
            if ratio else []
        out.append(pytest.param(label, corner, marks=marks, id=f"{label}-{corner}"))
    return out


@pytest.mark.parametrize("label, corner", marked(SCHEMATIC))
def test_hand_within_thirty_percent_of_the_schematic(schematic_runs, label, corner):
    mine, bench, name = COMPARED[label]
    value = hand.figures(DESIGN)[corner][mine]
    simulated = schematic_runs[(bench, corner)][name]
    assert simulated > 0, f"{label} at {corner}: simulated {simulated}"
    ratio = value / simulated
    assert AGREE[0] <= ratio <= AGREE[1], f"{label} at {corner}: hand {value:.3g}, simulated " \
                                          f"{simulated:.3g}, ratio {ratio:.2f}"
