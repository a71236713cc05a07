"""Tests of the device table from the kit's models."""
import re
import shutil

import numpy as np
import pytest

from inirow_cells.sizing import kit_devices as kd
from inirow_cells.sizing.kit_devices import Corner, KitTableError, Size

TT = Corner("tt", 1.8, 27.0)
SIZES = [Size("pair", "n", 2.0, 0.5), Size("latch_n", "n", 1.0, 0.15),
         Size("latch_p", "p", 1.0, 0.15), Size("unit", "n", 0.42, 0.20)]

OP_DECK = """\
* one nfet 1.0/0.15 at one bias
.lib {library} tt
.temp 27
VG g 0 dc {vgs} ac 1
VD d 0 {vds}
VB b 0 {vb}
XM1 d g 0 b sky130_fd_pr__nfet_01v8 W=1.0 L=0.15

.control
set num_threads=1
op
let drain = -i(VD)
echo "id = $&drain"

* gm at the pins, from the drain current at 1 Hz
ac lin 1 1 1
let transconductance = -real(i(VD))
echo "gm = $&transconductance"
quit
.endc

.end
"""

RAMP_DECK = """\
* one nfet unit 0.42/0.20 on, its gate falling from 1.8 V to 0 in 100 ns
.lib {library} tt
.temp 27
VN x 0 pwl(0 1.8 10n 1.8 110n 0)
VC c 0 0
XU c x c 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.20

.control
set num_threads=1
tran 0.1n 120n
meas tran charge integ i(VN) from=10n to=110n
let capacitance = charge / 1.8
echo "c = $&capacitance"
quit
.endc

.end
"""


@pytest.fixture(scope="module")
def table(tmp_path_factory):
    return kd.table(SIZES, TT, folder=tmp_path_factory.mktemp("devices"))


def library() -> str:
    return str(kd.kit_library(kd.kit_root()))


def echoed(text: str, name: str) -> float:
    values = re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)
    assert len(values) == 1, f"{name} echoed {len(values)} times"
    return float(values[0])


# Figures against a second simulation

def test_nfet_current_and_gm_match_a_plain_op(table, tmp_path):
    vgs, vds, vsb = 0.8, 0.9, 0.2
    deck = OP_DECK.format(library=library(), vgs=vgs, vds=vds, vb=-vsb)
    text = kd.simulate(tmp_path, deck, points=2)
    assert table.id("latch_n", vgs, vds, vsb) == pytest.approx(echoed(text, "id"), rel=0.01)
    assert table.gm("latch_n", vgs, vds, vsb) == pytest.approx(echoed(text, "gm"), rel=0.01)


def test_vth_rises_with_body_bias_and_pfet_vth_is_a_magnitude(table):
    nfet = [table.vth("latch_n", vsb) for vsb in table.vsb]
    assert np.all(np.diff(nfet) > 0)
    assert nfet[3] - nfet[0] > 0.02
    assert 0.2 < table.vth("latch_p", 0.0) < 1.2


def test_unit_on_exceeds_off_and_matches_a_transient(table, tmp_path):
    on = table.unit_capacitance("unit", 0.0, 1.8, 0.0)
    off = table.unit_capacitance("unit", 1.8, 1.8, 0.0)
    # The overlap capacitance is common to both states, hence well under a factor of 3
    assert on > 1.5 * off
    assert table.unit_capacitance("unit", 0.0, 1.8, 1.1) > 2 * table.unit_capacitance(
        "unit", 1.8, 1.8, 1.1)

    text = kd.simulate(tmp_path, RAMP_DECK.format(library=library()), points=1200)
    assert on == pytest.approx(echoed(text, "c"), rel=0.05)


def test_junction_capacitance_falls_with_reverse_bias(table):
    for kind in ("n", "p"):
        low = table.junction_capacitance(kind, 0.7, 0.0)
        high = table.junction_capacitance(kind, 1.8, 1.1)
        assert all(figure > 0 for figure in low + high)
        assert high[0] < low[0] and high[1] <= low[1]


# Cache

def test_second_call_runs_nothing(table, monkeypatch):
    assert kd.table(SIZES, TT, folder=table.folder) is table
    kd.cached_table.cache_clear()
    monkeypatch.setattr(kd, "simulate", lambda *args, **kwargs: pytest.fail("ngspice ran"))
    again = kd.table(SIZES, TT, folder=table.folder)
    assert again.id("pair", 0.7, 0.6, 0.1) == table.id("pair", 0.7, 0.6, 0.1)


def test_garbled_cache_fails(table, tmp_path):
    folder = tmp_path / "copy"
    shutil.copytree(table.folder, folder)
    cache = folder / kd.CACHE
    cache.write_text(cache.read_text()[:-100])
    with pytest.raises(KitTableError, match="garbled cache"):
        kd.table(SIZES, TT, folder=folder)


# Failures

def node_file(table, tmp_path):
    run = kd.plan(tuple(SIZES), TT, kd.kit_library(kd.kit_root()))
    names = run.levels[0]["vectors"]
    lines = (table.folder / run.levels[0]["file"]).read_text().splitlines()
    return tmp_path / "node.dat", names, lines


@pytest.mark.parametrize("damage", ["number", "short", "nan", "empty line"])
def test_garbled_data_file_fails(table, tmp_path, damage):
    path, names, lines = node_file(table, tmp_path)
    fields = lines[5].split()
    if damage == "number":
        fields[2] = fields[2].replace("e", "x")
    elif damage == "short":
        fields = fields[:-1]
    elif damage == "nan":
        fields[2] = "nan"
    else:
        fields = []
    lines[5] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(KitTableError):
        kd.read_data(path, names, kd.gate_axis(TT.vdd))


def test_missing_vector_fails(table, tmp_path):
    path, names, lines = node_file(table, tmp_path)
    path.write_text("\n".join(" ".join(line.split()[:-1]) for line in lines) + "\n")
    with pytest.raises(KitTableError, match="is missing"):
        kd.read_data(path, names, kd.gate_axis(TT.vdd))


def test_missing_data_file_fails(table, tmp_path):
    folder = tmp_path / "copy"
    shutil.copytree(table.folder, folder)
    (folder / "grid7.dat").unlink()
    run = kd.plan(tuple(SIZES), TT, kd.kit_library(kd.kit_root()))
    with pytest.raises(KitTableError, match="grid7.dat"):
        kd.collect(folder, run, TT)


def test_missing_pdk_root_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitTableError, match="PDK_ROOT is not set"):
        kd.table(SIZES, TT, folder=tmp_path)
    with pytest.raises(KitTableError, match="is missing"):
        kd.table(SIZES, TT, folder=tmp_path, pdk_root=str(tmp_path))


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(KitTableError, match="ngspice is not on PATH"):
        kd.simulate(tmp_path / "run", "* one deck\n.end\n", points=1)


@pytest.mark.parametrize("mode, says", [("error on stderr", "exit status 1: 'Error: no such"),
                                        ("error on stderr, exit 0", "printed 'Error: no such")])
def test_error_on_stderr_fails(tmp_path, stand_in_ngspice, mode, says):
    with pytest.raises(KitTableError, match=says):
        kd.simulate(tmp_path, f"* stand-in ngspice: {mode}\n.end\n", points=1)
    assert (tmp_path / "ngspice.err").read_text().startswith("Error: no such vector")


@pytest.mark.parametrize("lookup", [
    lambda t: t.id("latch_n", 1.85, 0.9, 0.0),
    lambda t: t.gm("latch_n", 0.9, 0.005, 0.0),
    lambda t: t.gds("latch_p", 0.9, 0.9, 1.85),
    lambda t: t.gmb("latch_p", 0.9, 0.9, -0.05),
    lambda t: t.vth("latch_n", 1.85),
    lambda t: t.id("tail", 0.9, 0.9, 0.0),
    lambda t: t.unit_capacitance("unit", 0.9, 1.8, 0.0),
    lambda t: t.unit_capacitance("latch_p", 0.0, 1.8, 0.0),
    lambda t: t.unit_capacitance("unit", 0.0, 1.9, 0.0),
    lambda t: t.junction_capacitance("n", 0.0, 1.8),
], ids=["vgs", "vds", "vsb", "negative vsb", "vth vsb", "name", "control", "pfet unit",
        "swing", "rising"])
def test_lookup_outside_the_grid_fails(table, lookup):
    with pytest.raises(KitTableError):
        lookup(table)


def one_table(folder: str) -> float:
    kd.cached_table.cache_clear()
    result = kd.table([Size("lone", "n", 0.42, 0.15)], TT, folder=folder)
    return float(result.id("lone", 1.8, 1.8))


def test_two_processes_share_one_table(tmp_path):
    # Two processes that start one table at once: the second waits and reads the first's cache
    from concurrent.futures import ProcessPoolExecutor
    folder = str(tmp_path / "shared")
    with ProcessPoolExecutor(2) as pool:
        currents = list(pool.map(one_table, [folder, folder]))
    assert currents[0] == currents[1] > 0
    assert len(list((tmp_path / "shared").glob("deck.sp"))) == 1
