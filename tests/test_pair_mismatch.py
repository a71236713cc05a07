"""Tests of the cc_pair mismatch study."""
import math
import re
import statistics
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import CASES
from inirow_cells.sizes import Fet
from inirow_cells.cells import CELLS
from inirow_cells.sizing.comparator import read_kit
from inirow_cells.netlist.render import render_cell
from inirow_cells.studies import pair_mismatch as pm

GOOD = (CASES / "pair_mismatch_ngspice.out").read_text()
GOOD_VALUES = [-24.45, -6.53349, 19.4679, 23.7096, 22.1316]


# Parse

def test_good_output_parses():
    assert pm.parse_samples(GOOD, 5) == GOOD_VALUES
    assert pm.errors_in(GOOD) == []


@pytest.mark.parametrize("bad", [
    GOOD.replace("sample 2 vos_mv = 19.4679", "sample 2 vos_mv = 19.46.79"),
    GOOD.replace("sample 2 vos_mv = 19.4679", "sample 2 vos_mv = "),
    GOOD.replace("sample 2 vos_mv = 19.4679", "sample 2 vos_mv = 19.4679 extra"),
    GOOD.replace("sample 2 vos_mv = 19.4679", "sample 3 vos_mv = 22.6181"),
    GOOD.replace("sample 2 vos_mv = 19.4679", "sample 2 no convergence: residual 0.003"),
], ids=["number", "empty", "trailing", "index", "unconverged"])
def test_garbled_sample_line_fails(bad):
    with pytest.raises(pm.StudyError):
        pm.parse_samples(bad, 5)


def test_missing_sample_fails():
    with pytest.raises(pm.StudyError, match="4 sample lines where 5"):
        pm.parse_samples(GOOD.replace("sample 4 vos_mv = 22.1316\n", ""), 5)


def test_empty_output_fails():
    with pytest.raises(pm.StudyError, match="0 sample lines"):
        pm.parse_samples("", 5)


@pytest.mark.parametrize("value", ["nan", "inf", "-inf"])
def test_non_finite_sample_fails(value):
    with pytest.raises(pm.StudyError, match="not a finite number"):
        pm.parse_samples(GOOD.replace("19.4679", value), 5)


def test_unconverged_sample_is_an_error():
    text = GOOD.replace("sample 2 vos_mv = 19.4679", "sample 2 no convergence: residual 0.003")
    assert pm.errors_in(text) == ["sample 2 no convergence: residual 0.003"]


def test_ngspice_error_is_found():
    text = GOOD + 'Error: RHS "(i1 - i2) / gm2" invalid\n'
    assert pm.errors_in(text) == ['Error: RHS "(i1 - i2) / gm2" invalid']


# Statistics and compare

def test_spread():
    sigma, mean = pm.spread([1.0, 2.0, 3.0])
    assert (sigma, mean) == (1.0, 2.0)


@pytest.mark.parametrize("schematic, extracted, agree", [
    (4.0, 5.0, True),
    (4.0, 3.0, True),
    (100.0, 126.0, False),
    (100.0, 74.0, False),
    (10.0, 20.0, False),
    (20.0, 10.0, False),
], ids=["1.25", "0.75", "1.26", "0.74", "2", "0.5"])
def test_compare(schematic, extracted, agree):
    ratio, ok = pm.compare(schematic, extracted)
    assert ratio == pytest.approx(extracted / schematic)
    assert ok is agree


def test_draw_without_spread_fails():
    with pytest.raises(pm.StudyError):
        pm.compare(0.0, 1.0)


# Study without ngspice

def test_missing_netlist_fails(tmp_path, capsys):
    report = tmp_path / "report.md"
    rc = pm.main(["--samples", "5", "--schematic", str(tmp_path / "absent.spice"),
                  "--extracted", str(tmp_path / "absent_too.spice"), "--out", str(tmp_path / "out"),
                  "--report", str(report)])
    assert rc == 1
    assert "schematic netlist" in capsys.readouterr().out
    assert "failed and gave no figures" in report.read_text()


def fake_ngspice(code: str) -> subprocess.Popen:
    return subprocess.Popen([sys.executable, "-c", code], stdout=subprocess.PIPE,
                            stderr=subprocess.PIPE, text=True)


def test_time_out_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(pm, "time_out", lambda samples: 0.5)
    with pytest.raises(pm.StudyError, match="ran past"):
        pm.finish_run(fake_ngspice("import time; time.sleep(30)"), tmp_path, 5)


def test_error_with_exit_status_zero_fails(tmp_path):
    code = f"import sys; print({GOOD!r}); print('Error: no such vector', file=sys.stderr)"
    with pytest.raises(pm.StudyError, match="printed 'Error: no such vector'"):
        pm.finish_run(fake_ngspice(code), tmp_path, 5)


def test_deck_seeds_before_the_loop():
    deck = pm.render_deck(Path("/cells/cc_pair.spice"), 5, 7, "/kit")
    assert deck.startswith("* ")
    assert ".lib /kit/sky130A/libs.tech/combined/sky130.lib.spice tt_mm" in deck
    assert deck.index("setseed 7") < deck.index("while n < 5")
    assert not re.search(r"^\s*set rndseed", deck, re.MULTILINE)
    assert re.findall(r"set num_threads=(\d+)", deck) == ["1"]


# ngspice

def pelgrom_sigma_mv(pdk_root: str, w: float, l: float, fingers: int) -> float:
    """Sigma of vos from the kit's vth0 mismatch term, one instance a finger."""
    kit = read_kit(pdk_root)
    return kit.sigma_vth("n", Fet(w, l, fingers)) * math.sqrt(2) * 1000


REPEAT_SAMPLES = 5
HAND_SAMPLES = 100


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """The study's deck on the rendered schematic."""
    folder = tmp_path_factory.mktemp("pair_mismatch")
    netlist = folder / "cc_pair.spice"
    netlist.write_text(render_cell(CELLS["cc_pair"]))
    pdk_root = pm.check_inputs({"schematic": netlist})

    plan = {"first": (netlist, REPEAT_SAMPLES), "second": (netlist, REPEAT_SAMPLES),
            "hand": (netlist, HAND_SAMPLES)}
    return folder, pdk_root, pm.run_decks(plan, folder, pm.SEED, pdk_root)


def sample_lines(folder: Path) -> list[str]:
    return [line for line in (folder / "ngspice.out").read_text().splitlines()
            if line.startswith("sample")]


def test_two_runs_print_equal_figures(runs):
    folder, _, values = runs
    assert len(sample_lines(folder / "first")) == REPEAT_SAMPLES
    assert sample_lines(folder / "first") == sample_lines(folder / "second")
    assert len(set(values["first"])) == REPEAT_SAMPLES


def test_spread_matches_pelgrom(runs):
    _, pdk_root, values = runs
    design = CELLS["cc_pair"]
    expected = pelgrom_sigma_mv(pdk_root, design.w, design.l, design.fingers)

    # 100 samples give sigma within about 7 % (one sigma), and a factor of 2 is far outside 15 %
    assert statistics.stdev(values["hand"]) == pytest.approx(expected, rel=0.15)
