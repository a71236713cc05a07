"""The seven-bit comparator's ports and benches, and the bounds on its bits and codes."""
import dataclasses
import re

import pytest

from test_benches import OFF_GRID_MV, RESOLUTION, behavioural
from inirow_cells import DesignError
from inirow_cells.benches import run as br
from inirow_cells.benches.render import (BENCHES, RenderError, checked_codes, render_bench,
                                         trim_bits)
from inirow_cells.blocks.comparator import TrimmedComparator
from inirow_cells.conditions import SETTINGS, bracket_mv
from inirow_cells.netlist.render import render_cell
from inirow_cells.sizes import SIX_BIT_FOUR_ARRAYS

BITS = 7
TOP = 127
DESIGN = TrimmedComparator.of(dataclasses.replace(SIX_BIT_FOUR_ARRAYS, bits=BITS))
PORTS = ("VDD VSS CLK INP INN OUTP OUTN tp[0] tp[1] tp[2] tp[3] tp[4] tp[5] tp[6] "
         "tn[0] tn[1] tn[2] tn[3] tn[4] tn[5] tn[6]").split()


def codes_set(deck: str) -> list[int]:
    """The codes that a deck sets, in its order, after its vectors are declared."""
    measured = deck.split("let vsupply = v(vdd)", 1)[1]
    return [int(code) for code in re.findall(r"^let code = (-?\d+)$", measured, re.MULTILINE)]


def set_code_divisors(deck: str) -> list[int]:
    """The powers of two by which the deck's code setting picks each bit, in its order. Every
    place that sets the code must pick them alike."""
    settings = []
    for block in deck.split("* trim code: positive loads the P side")[1:]:
        found = re.findall(r"^ *let bit = floor\(mag / (\d+)\) - 2 \* floor\(mag / (\d+)\)$",
                           block, re.MULTILINE)
        assert [int(high) for _, high in found] == [2 * int(low) for low, _ in found]
        settings.append([int(low) for low, _ in found])
    assert settings and all(s == settings[0] for s in settings), settings
    return settings[0]


def levels(code: int, divisors: list[int]) -> list[int]:
    """Each bit's level for a code, the way the deck works it out."""
    return [abs(code) // d - 2 * (abs(code) // (2 * d)) for d in divisors]


# Cell

def test_seven_bit_cell_has_its_ports_in_the_benches_order(tmp_path):
    assert list(DESIGN.ports) == PORTS
    netlist = tmp_path / "cell.spice"
    netlist.write_text(render_cell(DESIGN))
    subckt = next(line for line in netlist.read_text().splitlines() if line.startswith(".subckt"))
    assert subckt.split()[2:] == PORTS
    assert trim_bits(netlist) == BITS


def test_seven_bit_cell_labels_every_port():
    cv, _ = DESIGN.draw()
    labels = {text for _, text, _, _ in cv.labels}
    assert labels == set(PORTS) | {"op", "on"}


# Benches

def test_sweep_visits_every_code_from_bottom_to_top():
    deck = render_bench("trim_sweep", BITS)
    assert codes_set(deck) == [-TOP, -TOP + 1]
    assert re.search(rf"^while code <= {TOP} & failed = 0$", deck, re.MULTILINE)
    assert re.search(r"^  let code = code \+ 1$", deck, re.MULTILINE)

    # every code's bits give back its magnitude, bit 6 from code 64 on
    divisors = set_code_divisors(deck)
    assert divisors == [2 ** k for k in range(BITS)]
    for code in range(-TOP, TOP + 1):
        assert sum(d * bit for d, bit in zip(divisors, levels(code, divisors))) == abs(code)
    assert levels(63, divisors)[-1] == 0 and levels(64, divisors)[-1] == 1


def test_sweep_tables_hold_the_top_code_and_the_top_carry():
    deck = render_bench("trim_sweep", BITS)
    assert "let mirror = 0 * vector(128)" in deck
    for table in ("up", "down", "up0", "down0"):
        assert f"let {table} = 0 * vector(7)" in deck


def test_sweep_checks_zero_the_top_carry_and_the_top_code():
    assert checked_codes(TOP, -TOP, TOP) == [0, 64, 127]
    assert checked_codes(63, -63, 63) == [0, 32, 63]
    deck = render_bench("trim_sweep", BITS)
    assert re.search(r"^    if code = 0 \| code = 64 \| code = 127$", deck, re.MULTILINE)


@pytest.mark.parametrize("bench", BENCHES)
def test_bench_drives_all_seven_bits_on_both_sides(bench):
    deck = render_bench(bench, BITS)
    instance = next(line for line in deck.splitlines() if line.startswith("XDUT"))
    assert instance.split()[8:-1] == PORTS[7:]
    sources = re.findall(r"^VT([PN])(\d+) t([pn])\[(\d+)\] 0 0$", deck, re.MULTILINE)
    assert sorted((side, int(k)) for side, k, _, _ in sources) == \
        sorted((side, k) for side in "PN" for k in range(BITS))
    assert f"full bracket +/-{bracket_mv(BITS):g} mV" in deck
    assert bracket_mv(BITS) == pytest.approx(TOP * 1.2 + 20)


@pytest.mark.parametrize("bench, codes", [("trim_ends", [TOP, -TOP]),
                                          ("delay", [-TOP, 0, TOP] * 3),
                                          ("energy", [-TOP, 0, TOP])])
def test_bench_sets_the_end_codes(bench, codes):
    deck = render_bench(bench, BITS)
    assert codes_set(deck) == codes


def test_sweep_step_bound_grows_with_the_codes():
    full = 2 + SETTINGS["max_steps"]
    six, seven = br.steps_bound("trim_sweep", 6), br.steps_bound("trim_sweep", BITS)
    per_code = (seven - six) // (2 * TOP - 126)
    assert per_code > 0
    assert seven == full + 2 * TOP * per_code
    assert six == full + 126 * per_code
    assert br.steps_bound("trim_sweep", BITS, -TOP, TOP) == seven
    assert br.steps_bound("trim_sweep", BITS, -63, 63) == six
    assert br.time_out(seven) > br.time_out(six)


# Bounds on bits and codes

@pytest.mark.parametrize("bits", [0, 9, -7, True, 7.0, "7", None])
def test_bits_out_of_range_fail(bits):
    for bench in BENCHES:
        with pytest.raises(RenderError, match="bits"):
            render_bench(bench, bits)
        with pytest.raises(br.BenchError, match="bits"):
            br.steps_bound(bench, bits)


@pytest.mark.parametrize("bits", [1, 8])
def test_bits_at_the_ends_render(bits):
    top = 2 ** bits - 1
    for bench in BENCHES:
        deck = render_bench(bench, bits)
        if bench == "trim_sweep":
            assert codes_set(deck) == [-top, -top + 1]
            assert f"while code <= {top} & failed = 0" in deck
        else:
            assert top in codes_set(deck) and -top in codes_set(deck)
        assert br.steps_bound(bench, bits) > 0


@pytest.mark.parametrize("bits", [0, 9])
def test_design_with_bits_out_of_range_fails(bits):
    with pytest.raises(DesignError, match="bits"):
        TrimmedComparator.of(dataclasses.replace(SIX_BIT_FOUR_ARRAYS, bits=bits)).validate()


def test_design_with_eight_bits_validates():
    TrimmedComparator.of(dataclasses.replace(SIX_BIT_FOUR_ARRAYS, bits=8)).validate()


def test_netlist_with_nine_bits_fails(tmp_path):
    trims = [f"t{side}[{k}]" for side in "pn" for k in range(9)]
    netlist = tmp_path / "nine.spice"
    netlist.write_text(f".subckt trimmed_comparator {' '.join(PORTS[:7] + trims)}\n.ends\n")
    with pytest.raises(RenderError, match="bits = 9"):
        trim_bits(netlist)


@pytest.mark.parametrize("ports, says", [
    (PORTS[:-1], "not the benches'"),
    (PORTS[:8] + PORTS[9:14] + PORTS[8:9] + PORTS[14:], "not the benches'"),
    (PORTS[:7] + PORTS[14:] + PORTS[7:14], "not the benches'"),
    (PORTS[:7], "no tp ports"),
])
def test_netlist_with_garbled_trim_ports_fails(tmp_path, ports, says):
    netlist = tmp_path / "garbled.spice"
    netlist.write_text(f".subckt trimmed_comparator {' '.join(ports)}\n.ends\n")
    with pytest.raises(RenderError, match=says):
        trim_bits(netlist)


@pytest.mark.parametrize("changes", [dict(first=-TOP - 1), dict(last=TOP + 1),
                                     dict(first=3, last=3), dict(first=4, last=3),
                                     dict(first=-7.0), dict(codes=[TOP + 1]),
                                     dict(codes=[0, -TOP - 1])])
def test_codes_out_of_range_fail(changes):
    with pytest.raises(RenderError, match="code"):
        render_bench("trim_sweep" if "codes" not in changes else "energy", BITS, **changes)


def test_codes_at_the_ends_render():
    assert codes_set(render_bench("trim_sweep", BITS, first=-TOP, last=-TOP + 1)) == [-TOP,
                                                                                        -TOP + 1]
    assert "while code <= 127 " in render_bench("trim_sweep", BITS, first=TOP - 1, last=TOP)
    assert codes_set(render_bench("energy", BITS, codes=[TOP])) == [TOP]


@pytest.mark.parametrize("first, last", [(-TOP - 1, TOP), (-TOP, TOP + 1), (3, 3)])
def test_sweep_bound_out_of_range_fails(first, last):
    with pytest.raises(br.BenchError, match="not a sweep"):
        br.steps_bound("trim_sweep", BITS, first, last)


# One short run on the behavioural comparator

def test_ends_reach_bit_six_on_both_sides(tmp_path):
    # With bit 6 left out, the ends would read 63 mV from zero instead of 127 mV
    outcome = br.run(br.Job(tmp_path, render_bench("trim_ends", BITS), behavioural(BITS), "tt",
                            br.steps_bound("trim_ends", BITS), models=False))
    figures = outcome.value()
    assert figures["top_mv"] == pytest.approx(0.37 + TOP + OFF_GRID_MV, abs=RESOLUTION)
    assert figures["bottom_mv"] == pytest.approx(0.37 - TOP + OFF_GRID_MV, abs=RESOLUTION)

