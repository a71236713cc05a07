"""Tests of the comparator benches and their runner, on a behavioural comparator."""
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import CASES, ROOT
from inirow_cells.benches import run as br
from inirow_cells.benches.render import ENV, FIXED_PORTS, render_bench
from inirow_cells.conditions import SETTINGS, bracket_mv
from inirow_cells.cells import CELLS
from inirow_cells.netlist.render import environment

DESIGN = CELLS["trimmed_comparator"]
TOP = 2 ** DESIGN.bits - 1
BRACKET = bracket_mv(DESIGN.bits)
RESOLUTION = SETTINGS["resolution"]

# The case subckt puts every threshold this far above its params
OFF_GRID_MV = 0.00037

# Two full-bracket thresholds or a seeded and a full one, each within half its last bracket
STEP_TOLERANCE = 0.018

GOOD = (CASES / "trim_ends_ngspice.out").read_text()


def behavioural(bits: int = DESIGN.bits, **params) -> str:
    """The behavioural comparator with `bits` trim bits a side and some of its params changed.
    The case is drawn with six bits, and its ports and code sum are written again for `bits`."""
    text = (CASES / "behavioural_comparator.spice").read_text()
    ports = " ".join([*FIXED_PORTS, *(f"t{side}[{k}]" for side in "pn" for k in range(bits))])
    text, count = re.subn(r"^\.subckt trimmed_comparator .*$",
                          lambda _: f".subckt trimmed_comparator {ports}", text, count=1,
                          flags=re.MULTILINE)
    assert count == 1, "no subckt line in the behavioural comparator"
    terms = "\n".join(f"+ {sign} {'w1' if k == 1 else 2 ** k} * u(v(t{side}[{k}], VSS) - "
                      f"v(VDD, VSS) / 2)" for side, sign in (("p", "+"), ("n", "-"))
                      for k in range(bits))
    text, count = re.subn(r"^Bcode code VSS V = .*?\n(?=\n)",
                          lambda _: f"Bcode code VSS V = 0\n{terms}\n", text, count=1,
                          flags=re.MULTILINE | re.DOTALL)
    assert count == 1, "no code sum in the behavioural comparator"

    # no jump within the codes unless asked for
    params = {"jump_code": 2 ** bits, **params}
    for name, value in params.items():
        text, count = re.subn(rf"(?<=\s){name}=\S+", f"{name}={value}", text, count=1)
        assert count == 1, f"no param {name} in the behavioural comparator"
    return text


def threshold_mv(code: int, th0=0.37, lsb=1.0, curve=0.0, jump=0.0, jump_code=TOP + 1) -> float:
    return th0 + lsb * code + curve * code ** 2 + (jump if code >= jump_code else 0) + OFF_GRID_MV


# Clock driver alone and with a bare capacitor, from the benches' own macros
CLOCK_DECK = """\
* clock driver energy, {{ "20 fF" if load else "nothing" }} on CLK
{% import "comparator.j2" as bench with context %}
VDD vdd 0 {vdd}
VDDCLK vddclk 0 {vdd}
{{ bench.clock_driver() }}
{% if load %}CLOAD clk 0 20f{% endif %}

.control
{{ bench.start() }}
{{ bench.energy(cycles) }}
let e_cycle = 1e15 * e_cycle
echo per_cycle_fj = $&e_cycle
.endc
.end
"""


def clock_deck(load: bool) -> str:
    return ENV.from_string(CLOCK_DECK).render(SETTINGS, load=load)


def bench_job(folder, bench, params, **changes) -> br.Job:
    # Only the energy bench's clock inverter uses the kit's devices
    steps = br.steps_bound(bench, DESIGN.bits, changes.get("first"), changes.get("last"))
    return br.Job(folder, render_bench(bench, DESIGN.bits, **changes), behavioural(**params), "tt",
                  steps, models=bench == "energy")


PLAN = {
    # trim_ends
    "ends_top_outside": ("trim_ends", dict(th0=33.6, lsb=1.0), {}),
    "ends_bottom_outside": ("trim_ends", dict(th0=-33.6, lsb=1.0), {}),
    "ends_top_inside": ("trim_ends", dict(th0=26.25, lsb=1.1), {}),
    "ends_bottom_inside": ("trim_ends", dict(th0=-26.88, lsb=1.09), {}),
    # trim_sweep over a few codes
    "sweep_rising": ("trim_sweep", dict(curve=0.03), dict(first=-3, last=3)),
    "sweep_falling": ("trim_sweep", dict(curve=-0.03), dict(first=-3, last=3)),
    "sweep_negative": ("trim_sweep", dict(jump=-1.3, jump_code=1), dict(first=-2, last=3)),
    "sweep_past_limit": ("trim_sweep", dict(jump=0.22, jump_code=1), dict(first=-2, last=3)),
    "sweep_two_checks": ("trim_sweep", dict(curve=0.03), dict(first=-3, last=3, checked=[0, 2])),
    "sweep_negative_large": ("trim_sweep", dict(jump=-2.5, jump_code=1), dict(first=-2, last=3)),
    "sweep_barely_rising": ("trim_sweep", dict(w1=2.99), {}),
    "ends_fine": ("trim_ends", {}, dict(resolution=0.001)),
    "ends_dead_band": ("trim_ends", dict(dp=15, dn=15), {}),
    "sweep_carry_up": ("trim_sweep", dict(w1=2.3), dict(first=0, last=12)),
    "sweep_carry_down": ("trim_sweep", dict(w1=2.3), dict(first=-12, last=0)),
    "sweep_mirrored": ("trim_sweep", dict(w1=2.3), dict(first=-12, last=12)),
    # delay
    "delay_top_slow": ("delay", dict(delay_slope=0.004), {}),
    "delay_bottom_slow": ("delay", dict(delay_slope=-0.004), {}),
    # energy
    "energy": ("energy", {}, {}),
    "energy_stops": ("energy", dict(stop=100), {}),
    # a comparator that never decides
    **{f"undecided_{bench}": (bench, dict(decides=0), dict(first=-2, last=2)
                              if bench == "trim_sweep" else {})
       for bench in ("trim_ends", "trim_sweep", "delay", "energy")},
}


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Every ngspice run of this file, two at a time."""
    out = tmp_path_factory.mktemp("benches")
    jobs = [bench_job(out / name, bench, params, **changes)
            for name, (bench, params, changes) in PLAN.items()]
    netlist = behavioural()
    for load in (False, True):
        name = "clock_loaded" if load else "clock_bare"
        jobs.append(br.Job(out / name, clock_deck(load), netlist, "tt", SETTINGS["cycles"] + 2))
    names = [Path(job.folder).name for job in jobs]
    return dict(zip(names, br.run_many(jobs, workers=2)))


def output(outcome: br.Outcome) -> str:
    return (outcome.folder / "ngspice.out").read_text()


def echoed_thresholds(outcome: br.Outcome) -> dict[int, float]:
    """Thresholds in mV that trim_sweep echoes, by code."""
    found = re.findall(r"^code (-?\d+) threshold (\S+) cycles \d+$", output(outcome),
                       re.MULTILINE)
    return {int(code): 1000 * float(value) for code, value in found}


def echoed_cycles(outcome: br.Outcome) -> dict[int, int]:
    """Clock cycles that trim_sweep spent on each code."""
    found = re.findall(r"^code (-?\d+) threshold \S+ cycles (\d+)$", output(outcome),
                       re.MULTILINE)
    return {int(code): int(cycles) for code, cycles in found}


def carry(code: int) -> int:
    """Bits that the step onto code flips, as the sweep counts them."""
    magnitude = abs(code - 1)
    count = 0
    while magnitude and magnitude % 2 == (1 if code > 0 else 0):
        magnitude //= 2
        count += 1
    return count


def echoed_delays(outcome: br.Outcome) -> list[tuple[int, float]]:
    found = re.findall(r"^code (-?\d+) overdrive \S+ mV delay (\S+) ns$", output(outcome),
                       re.MULTILINE)
    return [(int(code), float(value)) for code, value in found]


# trim_ends

@pytest.mark.parametrize("name, th0, label, edges", [
    ("ends_top_outside", 33.6, "top code", "-1 -1"),
    ("ends_bottom_outside", -33.6, "bottom code", "1 1"),
])
def test_threshold_outside_the_bracket_fails(runs, name, th0, label, edges):
    code = TOP if label == "top code" else -TOP
    assert threshold_mv(code, th0) == pytest.approx(math.copysign(BRACKET + 1, th0) + OFF_GRID_MV)

    outcome = runs[name]
    with pytest.raises(br.BenchError, match="no figures printed"):
        outcome.value()
    assert outcome.error.failures == [
        f"{label}: the full bracket does not hold decisions {edges} at its edges"]
    assert "range_mv" not in output(outcome)


@pytest.mark.parametrize("name, th0, lsb", [("ends_top_inside", 26.25, 1.1),
                                            ("ends_bottom_inside", -26.88, 1.09)])
def test_threshold_inside_the_bracket_is_found(runs, name, th0, lsb):
    figures = runs[name].value()
    top, bottom = threshold_mv(TOP, th0, lsb), threshold_mv(-TOP, th0, lsb)
    assert max(top, -bottom) == pytest.approx(BRACKET - 0.05, abs=1e-3)
    assert figures["top_mv"] == pytest.approx(top, abs=RESOLUTION)
    assert figures["bottom_mv"] == pytest.approx(bottom, abs=RESOLUTION)


@pytest.mark.parametrize("name, th0, lsb, side", [("ends_top_inside", 26.25, 1.1, "bottom"),
                                                  ("ends_bottom_inside", -26.88, 1.09, "top")])
def test_range_is_the_smaller_end(runs, name, th0, lsb, side):
    figures = runs[name].value()
    top, bottom = threshold_mv(TOP, th0, lsb), threshold_mv(-TOP, th0, lsb)
    smaller = -figures["bottom_mv"] if side == "bottom" else figures["top_mv"]
    assert abs(top + bottom) > 10
    assert figures["range_mv"] == pytest.approx(smaller, abs=1e-3)
    assert figures["range_mv"] == pytest.approx(min(top, -bottom), abs=RESOLUTION)


# trim_sweep

@pytest.mark.parametrize("name, curve, largest_at", [("sweep_rising", 0.03, 2),
                                                     ("sweep_falling", -0.03, -3)])
def test_unequal_steps(runs, name, curve, largest_at):
    figures = runs[name].value()
    steps = {code: threshold_mv(code + 1, curve=curve) - threshold_mv(code, curve=curve)
             for code in range(-3, 3)}
    assert max(steps, key=steps.get) == largest_at
    assert figures["step_max_mv"] == pytest.approx(max(steps.values()), abs=STEP_TOLERANCE)
    assert figures["step_min_mv"] == pytest.approx(min(steps.values()), abs=STEP_TOLERANCE)

    # the largest step where the curve puts it
    thresholds = echoed_thresholds(runs[name])
    assert sorted(thresholds) == list(range(-3, 4))
    measured = {code: thresholds[code + 1] - thresholds[code] for code in range(-3, 3)}
    assert max(measured, key=measured.get) == largest_at


def weighted(code: int, w1: float) -> float:
    """The trim code with bit 1 weighing w1 units, signed."""
    m = abs(code)
    bit1 = (m >> 1) & 1
    return math.copysign(m - 2 * bit1 + w1 * bit1, code)


@pytest.mark.parametrize("name, first, last", [("sweep_carry_up", 0, 12),
                                               ("sweep_carry_down", -12, 0)])
def test_carry_seeds_from_the_same_carry(runs, name, first, last):
    # Bit 1 at 2.3 units makes the steps 1.0, 1.3 and 0.7 mV by carry. A code whose carry the
    # sweep has seen is predicted within about two resolutions and costs at most five cycles.
    # The first step of a carry is predicted from the trend, which misses by 0.3 mV or more,
    # and its search takes eight cycles or more but needs no fallback.
    outcome = runs[name]
    assert outcome.error is None
    assert re.search(r"^fallbacks to the full bracket 0$", output(outcome), re.MULTILINE)
    for code, value in echoed_thresholds(outcome).items():
        expected = 0.37 + weighted(code, 2.3) + OFF_GRID_MV
        assert value == pytest.approx(expected, abs=STEP_TOLERANCE), code

    cycles = echoed_cycles(outcome)
    seen = {carry(first + 1)}
    unseen = []
    for code in range(first + 2, last + 1):
        if carry(code) in seen:
            assert cycles[code] <= 5, code
        else:
            assert cycles[code] >= 8, code
            unseen.append(code)
        seen.add(carry(code))
    assert len(unseen) == 3


def test_mirror_predicts_the_p_side(runs):
    # Each code on the P side takes its mirror image's step on the N side, so even the first
    # step of a carry there costs at most five cycles
    outcome = runs["sweep_mirrored"]
    cycles = echoed_cycles(outcome)
    assert sorted(cycles) == list(range(-12, 13))
    assert all(cycles[code] <= 5 for code in range(1, 13)), cycles
    assert max(cycles[code] for code in range(-10, 1)) >= 8


def test_search_is_checked_at_code_zero(runs):
    figures = runs["sweep_rising"].value()
    text = output(runs["sweep_rising"])
    assert re.search(r"^code 0 full bisection \S+$", text, re.MULTILINE)
    assert len(re.findall(r"full bisection", text)) == 1
    assert abs(figures["search_against_full_mv"]) <= RESOLUTION


def patched(folder: Path, patch: str):
    """Templates of a copy with a deliberate test bug applied."""
    shutil.copytree(ROOT / "inirow_cells" / "benches" / "templates",
                    folder / "inirow_cells" / "benches" / "templates")
    done = subprocess.run(["patch", "-p1", "-d", str(folder), "-i", str(CASES / patch)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return environment(folder / "inirow_cells" / "benches" / "templates")


def gaps(outcome: br.Outcome) -> dict[int, float]:
    """Full bisection minus search, in mV, at each checked code."""
    text = output(outcome)
    full = dict(re.findall(r"^code (-?\d+) full bisection (\S+)$", text, re.MULTILINE))
    return {int(code): 1000 * (float(full[code]) - float(searched))
            for code, searched in re.findall(r"^code (-?\d+) threshold (\S+) cycles \d+$", text,
                                             re.MULTILINE) if code in full}


# Gaps wanted at codes 0 and 2 in mV; one check at code 0 alone, then two in both orders
WANTED = {"inside_up": (0.045, None), "past_up": (0.055, None),
          "inside_down": (-0.045, None), "past_down": (-0.055, None),
          "larger_first": (-0.045, 0.03), "larger_second": (0.03, -0.045)}


@pytest.fixture(scope="module")
def biased(runs, tmp_path_factory):
    """The rising sweep with its searched thresholds at the checked codes moved so that the
    check sees the gaps wanted, on a patched copy of the templates."""
    # The check restores the searched threshold, so code 0's gap is the same with one check
    measured = gaps(runs["sweep_two_checks"])
    copy = tmp_path_factory.mktemp("biased")
    env = patched(copy, "search_bias.patch")
    jobs = []
    for name, (at_zero, at_two) in WANTED.items():
        checked = [0] if at_two is None else [0, 2]
        bias = [(measured[0] - at_zero) / 1000,
                0.0 if at_two is None else (measured[2] - at_two) / 1000]
        deck = render_bench("trim_sweep", DESIGN.bits, env=env, first=-3, last=3,
                            checked=checked, search_bias=[f"{b:.9f}" for b in bias])
        steps = br.steps_bound("trim_sweep", DESIGN.bits, -3, 3)
        jobs.append(br.Job(copy / name, deck, behavioural(curve=0.03), "tt", steps,
                           models=False))
    return dict(zip(WANTED, br.run_many(jobs, workers=2)))


@pytest.mark.parametrize("name", ["inside_up", "inside_down"])
def test_search_just_inside_the_check_passes(biased, name):
    figures = biased[name].value()
    assert figures["search_against_full_mv"] == pytest.approx(WANTED[name][0], abs=1e-4)


@pytest.mark.parametrize("name", ["past_up", "past_down"])
def test_search_just_past_the_check_fails(biased, name):
    outcome = biased[name]
    with pytest.raises(br.BenchError, match="differ by"):
        outcome.value()
    assert not re.search(r"^\w+ = ", output(outcome), re.MULTILINE)


@pytest.mark.parametrize("name", ["larger_first", "larger_second"])
def test_check_prints_the_larger_gap(biased, name):
    assert biased[name].value()["search_against_full_mv"] == pytest.approx(-0.045, abs=1e-4)


# Deliberate test bugs in the search and the cycle, each on a copy

BROKEN = {
    "search_bracket_wide.patch": ("trim_sweep", dict(w1=2.3), dict(first=-12, last=12),
                                  "the search left a bracket"),
    "search_side_swapped.patch": ("trim_sweep", dict(w1=2.3), dict(first=-12, last=12),
                                  "the search left a bracket"),
    "transient_ends_early.patch": ("trim_ends", dict(decides=0), {},
                                   "before a decision"),
}


@pytest.fixture(scope="module")
def broken(tmp_path_factory):
    out = tmp_path_factory.mktemp("broken")
    jobs = []
    for patch, (bench, params, changes, _) in BROKEN.items():
        env = patched(out / f"copy_{patch}", patch)
        steps = br.steps_bound(bench, DESIGN.bits, changes.get("first"), changes.get("last"))
        jobs.append(br.Job(out / patch, render_bench(bench, DESIGN.bits, env=env, **changes),
                           behavioural(**params), "tt", steps, models=False))
    return dict(zip(BROKEN, br.run_many(jobs, workers=2)))


def test_netlist_without_a_tail_net_runs(runs):
    # An extracted fault can lose the tail net's name, and its starting value must not stop
    # the bench
    assert " tail " not in behavioural()
    assert runs["sweep_rising"].value()["step_max_mv"] > 0


@pytest.mark.parametrize("patch", list(BROKEN))
def test_broken_search_fails(broken, patch):
    outcome = broken[patch]
    with pytest.raises(br.BenchError):
        outcome.value()
    assert any(BROKEN[patch][3] in line for line in outcome.error.failures), \
        outcome.error.failures
    assert not re.search(r"^\w+ = ", output(outcome), re.MULTILINE)


def test_negative_step(runs):
    figures = runs["sweep_negative"].value()
    assert figures["step_min_mv"] == pytest.approx(-0.3, abs=STEP_TOLERANCE)
    assert figures["step_min_mv"] < 0
    assert figures["step_max_mv"] == pytest.approx(1.0, abs=STEP_TOLERANCE)


def test_largest_change_is_taken_either_way(runs):
    # -1.5 mV at code 1 beside 1.0 mV steps, and -0.3 mV beside them in the case above
    figures = runs["sweep_negative_large"].value()
    assert figures["step_max_mv"] == pytest.approx(1.5, abs=STEP_TOLERANCE)
    assert figures["step_min_mv"] == pytest.approx(-1.5, abs=STEP_TOLERANCE)
    assert runs["sweep_negative"].value()["step_max_mv"] == pytest.approx(1.0,
                                                                          abs=STEP_TOLERANCE)


def test_bisection_out_of_steps_fails(runs):
    # 17 halvings of the full bracket leave 1.46 uV, past a resolution of 1 uV
    outcome = runs["ends_fine"]
    with pytest.raises(br.BenchError):
        outcome.value()
    assert any("ran out of steps" in line for line in outcome.error.failures)


@pytest.mark.xfail(strict=True, reason="listed miss: a step within one resolution of 0 is read "
                                       "with either sign (review S3)")
def test_step_just_above_zero_reads_positive(runs):
    # Bit 1 at 2.99 units makes the step from magnitude 3 to 4 rise by 10 uV
    assert runs["sweep_barely_rising"].value()["step_min_mv"] >= 0


@pytest.mark.xfail(strict=True, reason="listed miss: a band of no decision wider than half a "
                                       "resolution either side fails the measure (review S4)")
def test_dead_band_of_fifteen_microvolts_is_measured(runs):
    figures = runs["ends_dead_band"].value()
    assert figures["top_mv"] == pytest.approx(threshold_mv(TOP), abs=RESOLUTION)


def test_step_past_the_limit(runs):
    # One resolution past 1.2 mV, so that the bisection's error cannot pull it under
    figures = runs["sweep_past_limit"].value()
    assert figures["step_max_mv"] > 1.2
    assert figures["step_max_mv"] == pytest.approx(1.22, abs=STEP_TOLERANCE)
    assert figures["step_min_mv"] == pytest.approx(1.0, abs=STEP_TOLERANCE)


# delay

@pytest.mark.parametrize("name, slow_code", [("delay_top_slow", TOP),
                                             ("delay_bottom_slow", -TOP)])
def test_delay_is_the_worst_of_six(runs, name, slow_code):
    figures = runs[name].value()
    delays = echoed_delays(runs[name])
    assert sorted(code for code, _ in delays) == sorted([-TOP, 0, TOP] * 2)
    assert figures["decision_ns"] == pytest.approx(max(value for _, value in delays), abs=1e-5)
    assert {code for code, value in delays if value == max(v for _, v in delays)} == {slow_code}

    # the regeneration starts at 1.2 crossing times, 0.004 ns a code later at the slow end
    zero = [value for code, value in delays if code == 0]
    assert figures["decision_ns"] - max(zero) == pytest.approx(1.2 * 0.004 * TOP, rel=0.02)


# A comparator that never decides

@pytest.mark.parametrize("bench", ["trim_ends", "trim_sweep", "delay", "energy"])
def test_no_decision_gives_no_figure(runs, bench):
    outcome = runs[f"undecided_{bench}"]
    with pytest.raises(br.BenchError):
        outcome.value()
    assert any("does not hold decisions 0 0" in line for line in outcome.error.failures)
    assert not re.search(r"^\w+ = ", output(outcome), re.MULTILINE)


# energy

def test_clock_driver_reads_the_capacitor(runs):
    bare = runs["clock_bare"].value()["per_cycle_fj"]
    loaded = runs["clock_loaded"].value()["per_cycle_fj"]
    assert bare > 0
    assert loaded - bare == pytest.approx(20e-15 * 1.8 ** 2 * 1e15, rel=0.02)


def test_energy_counts_every_toggle(runs):
    figures = runs["energy"].value()
    toggles = re.findall(r"^code (-?\d+) energy \S+ J toggles (\d+) of (\d+)$",
                         output(runs["energy"]), re.MULTILINE)
    cycles = str(SETTINGS["cycles"])
    assert toggles == [(str(code), cycles, cycles) for code in (-TOP, 0, TOP)]

    # The behavioural comparator draws nothing, so its decision costs the bare clock driver
    # Loose, because the bare driver's few fJ move by about 10 % with the transient's time steps.
    bare = runs["clock_bare"].value()["per_cycle_fj"]
    assert figures["per_decision_fj"] == pytest.approx(bare, rel=0.15)


def test_comparator_that_stops_toggling_fails(runs):
    outcome = runs["energy_stops"]
    with pytest.raises(br.BenchError, match="no figures printed"):
        outcome.value()
    assert len(outcome.error.failures) == 3
    assert all(re.fullmatch(r"code -?\d+: only [0-7] of 8 decisions toggled", line)
               for line in outcome.error.failures)
    assert "per_decision_fj" not in output(outcome)


# Output parsing

def test_good_output_parses():
    assert br.parse(GOOD) == {"top_mv": 41.7958, "bottom_mv": -21.1984, "range_mv": 21.1984}


@pytest.mark.parametrize("case, message", [
    ("trim_ends_garbled_figure.out", "garbled figure line 'range_mv = abc'"),
    ("trim_ends_error_line.out", "ngspice printed 'Error: no such vector th_top'"),
    ("trim_ends_empty.out", "no figures printed"),
])
def test_garbled_output_fails(case, message):
    with pytest.raises(br.BenchError, match=re.escape(message)):
        br.parse((CASES / case).read_text())


@pytest.mark.parametrize("value", ["nan", "inf", "-inf", ""])
def test_non_finite_figure_fails(value):
    with pytest.raises(br.BenchError):
        br.parse(GOOD.replace("range_mv = 21.1984", f"range_mv = {value}"))


def test_lower_case_error_fails():
    text = GOOD.replace("bisection steps 32", "bisection steps 32\nmeasure tp: error: out of interval")
    with pytest.raises(br.BenchError, match="printed"):
        br.parse(text)


def test_figure_twice_fails():
    with pytest.raises(br.BenchError, match="twice"):
        br.parse(GOOD + "range_mv = 21.1984\n")


def test_figure_beside_a_failure_fails():
    text = GOOD.replace("bisection steps 32", "top code: threshold within one resolution of "
                                              "the bracket edge")
    with pytest.raises(br.BenchError, match="beside") as caught:
        br.parse(text)
    assert caught.value.failures == ["top code: threshold within one resolution of the "
                                     "bracket edge"]


def test_figures_that_the_deck_echoes():
    deck = render_bench("trim_ends", DESIGN.bits)
    assert br.echoed_figures(deck) == {"top_mv", "bottom_mv", "range_mv"}
    assert br.echoed_figures("* deck\n.control\necho bisection steps $&steps\n.endc\n") == set()


@pytest.mark.parametrize("left_out", ["top_mv", "range_mv"])
def test_figure_left_out_fails(left_out):
    text = "\n".join(line for line in GOOD.splitlines() if not line.startswith(left_out))
    with pytest.raises(br.BenchError, match=f"figure {left_out} is missing"):
        br.parse(text, "", {"top_mv", "bottom_mv", "range_mv"})


def test_error_on_the_error_stream_fails():
    with pytest.raises(br.BenchError, match="printed 'Error: no such vector th_top'"):
        br.parse(GOOD, "Warning: vdd: no DC value\nError: no such vector th_top\n")
    assert br.parse(GOOD, "Warning: vdd: no DC value\n") == br.parse(GOOD)


def test_figure_on_the_error_stream_is_not_read():
    with pytest.raises(br.BenchError, match="figure range_mv is missing"):
        br.parse(GOOD.replace("range_mv = 21.1984\n", ""), "range_mv = 21.1984\n",
                 {"top_mv", "bottom_mv", "range_mv"})


def test_measure_lines_are_no_figures():
    text = "tclk                =  2.250000e-10\n" + GOOD
    assert "tclk" not in br.parse(text)


# Runner

def test_corners_follow_the_limits():
    assert {name: (c.process, c.vdd, c.temp) for name, c in br.CORNERS.items()} == {
        "tt": ("tt", 1.8, 27), "ss_hot": ("ss", 1.62, 125), "ff_cold": ("ff", 1.98, -40),
        "sf_cold": ("sf", 1.62, -40), "fs_hot": ("fs", 1.98, 125), "sf_hot": ("sf", 1.98, 125)}


def test_run_folder_header(tmp_path):
    pdk_root = os.environ["PDK_ROOT"]
    br.write_run(tmp_path, "* title\nVDD vdd 0 {vdd}\n", "* cell\n", "ss_hot", pdk_root)
    lines = (tmp_path / "deck.sp").read_text().splitlines()
    assert lines == ["* title",
                     f".lib {pdk_root}/sky130A/libs.tech/combined/sky130.lib.spice ss",
                     ".include dut.spice", ".param vdd=1.62", ".temp 125",
                     "VDD vdd 0 {vdd}"]
    assert (tmp_path / "dut.spice").read_text() == "* cell\n"
    assert (tmp_path / ".spiceinit").is_file()


def test_run_folder_header_without_models(tmp_path):
    br.write_run(tmp_path, "* title\nVDD vdd 0 {vdd}\n", "* cell\n", "tt", models=False)
    lines = (tmp_path / "deck.sp").read_text().splitlines()
    assert lines == ["* title", ".include dut.spice", ".param vdd=1.8", ".temp 27",
                     "VDD vdd 0 {vdd}"]


def test_kit_device_without_models_fails(tmp_path):
    deck = ("* one kit fet\nVDD vdd 0 {vdd}\n"
            "X1 vdd vdd 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15\n"
            ".control\nop\nprint i(vdd)\necho current = 1\n.endc\n.end\n")
    outcome = br.run(br.Job(tmp_path, deck, "* cell\n", "tt", 1, models=False))
    assert outcome.figures is None
    assert outcome.error is not None


def test_missing_pdk_root_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(br.BenchError, match="PDK_ROOT is not set"):
        br.write_run(tmp_path, "* title\n", "", "tt")


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(br.BenchError, match="not one of"):
        br.write_run(tmp_path, "* title\n", "", "tt_hot", os.environ["PDK_ROOT"])


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    (tmp_path / "deck.sp").write_text("* title\n.end\n")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(br.BenchError, match="ngspice is not on PATH"):
        br.start(tmp_path)


def test_missing_ngspice_fails_in_run_many(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    job = br.Job(tmp_path / "run", "* title\n.end\n", "", "tt", 1)
    outcome, = br.run_many([job], workers=1)
    with pytest.raises(br.BenchError, match="ngspice is not on PATH"):
        outcome.value()


def fake_ngspice(folder: Path, code: str) -> subprocess.Popen:
    (folder / "deck.sp").write_text(render_bench("trim_ends", DESIGN.bits))
    with open(folder / br.OUTPUT, "w") as out, open(folder / br.ERRORS, "w") as err:
        return subprocess.Popen([sys.executable, "-c", code], stdout=out, stderr=err)


def test_time_out_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(br, "time_out", lambda steps: 0.5)
    with pytest.raises(br.BenchError, match="ran past"):
        br.finish(fake_ngspice(tmp_path, "import time; time.sleep(30)"), tmp_path, 1)


def test_exit_status_fails(tmp_path):
    code = f"import sys; print({GOOD!r}); sys.exit(1)"
    with pytest.raises(br.BenchError, match="exit status 1"):
        br.finish(fake_ngspice(tmp_path, code), tmp_path, 1)


def test_good_run_parses(tmp_path):
    code = f"print({GOOD!r})"
    assert br.finish(fake_ngspice(tmp_path, code), tmp_path, 1) == br.parse(GOOD)


def test_missing_error_file_fails(tmp_path):
    process = fake_ngspice(tmp_path, f"print({GOOD!r})")
    process.wait()
    (tmp_path / br.ERRORS).unlink()
    with pytest.raises(br.BenchError, match="ngspice.err is missing"):
        br.finish(process, tmp_path, 1)


# A stand-in ngspice first on PATH, whose deck title says what it writes on which stream

def stand_in_run(folder: Path, mode: str) -> br.Outcome:
    deck = render_bench("trim_ends", DESIGN.bits).split("\n", 1)[1]
    return br.run(br.Job(folder, f"* stand-in ngspice: {mode}\n{deck}", "", "tt", 1,
                         models=False))


def test_figure_split_by_a_warning_is_read_whole(tmp_path, stand_in_ngspice):
    outcome = stand_in_run(tmp_path, "split figure")
    assert outcome.value() == {"top_mv": 41.7958, "bottom_mv": -21.1984, "range_mv": 21.1984}
    assert (tmp_path / br.ERRORS).read_text().startswith("Warning: vdd")


def test_error_on_stderr_alone_fails_quoted(tmp_path, stand_in_ngspice):
    outcome = stand_in_run(tmp_path, "error on stderr")
    with pytest.raises(br.BenchError, match="exit status 1: 'Error: no such vector th_top'"):
        outcome.value()
    assert (tmp_path / br.OUTPUT).read_text().startswith("Circuit")


def test_error_on_stderr_fails_with_exit_status_zero(tmp_path, stand_in_ngspice):
    outcome = stand_in_run(tmp_path, "error on stderr, exit 0")
    with pytest.raises(br.BenchError, match="printed 'Error: no such vector th_top'"):
        outcome.value()


@pytest.mark.parametrize("mode, says", [
    ("garbled figure", "garbled figure line 'range_mv = 21.19.84'"),
    ("cut figure", "figure range_mv is missing, last line 'range_m'"),
    ("extra figure", "line 'MP = 27.000000' is not a figure that the deck echoes"),
    ("no such mode", "exit status 2: \"stand-in ngspice: no mode 'no such mode'\""),
])
def test_bad_figure_lines_fail_quoted(tmp_path, stand_in_ngspice, mode, says):
    outcome = stand_in_run(tmp_path, mode)
    with pytest.raises(br.BenchError, match=re.escape(says)):
        outcome.value()


def test_shared_run_folder_fails(tmp_path):
    job = br.Job(tmp_path / "run", "* title\n.end\n", "", "tt", 1)
    with pytest.raises(br.BenchError, match="share a run folder"):
        br.run_many([job, job])


# Trim bits from the built netlist

def test_trim_bits_are_read_from_the_netlist(tmp_path):
    from inirow_cells.benches.render import RenderError, trim_bits
    from inirow_cells.netlist.render import render_cell

    good = tmp_path / "cell.spice"
    good.write_text(render_cell(DESIGN))
    assert trim_bits(good) == DESIGN.bits

    # a side short of its top pin, the sides swapped, another cell, a missing file
    last = DESIGN.bits - 1
    lopsided = tmp_path / "lopsided.spice"
    lopsided.write_text(good.read_text().replace(f" tn[{last}]", "", 1))
    fixed, trims = DESIGN.ports[:7], DESIGN.ports[7:]
    swapped = tmp_path / "swapped.spice"
    swapped.write_text(good.read_text().replace(
        " ".join(DESIGN.ports), " ".join([*fixed, *trims[DESIGN.bits:], *trims[:DESIGN.bits]]), 1))
    assert swapped.read_text() != good.read_text()
    other = tmp_path / "other.spice"
    other.write_text(good.read_text().replace(".subckt trimmed_comparator", ".subckt other"))
    for path, says in ((lopsided, "not the benches'"), (swapped, "not the benches'"),
                       (other, "no subcircuit"), (tmp_path / "missing.spice", "No such file")):
        with pytest.raises(RenderError, match=says):
            trim_bits(path)
