"""Short tests of the pin-driven macro decks' generator (benches/gen_rw.py)."""
import pathlib
import re
import sys

import pytest

BENCHES = pathlib.Path(__file__).resolve().parents[1] / "benches"
sys.path.insert(0, str(BENCHES))
import gen_rw as gen  # noqa: E402


def test_runs_of_ones_are_found():
    print("runs of ones in a level list")
    assert gen.pulses([0, 1, 1, 0, 1, 1, 0, 0, 1]) == [(1, 2), (4, 2), (8, 1)]
    assert gen.pulses([0, 0]) == []


def test_periodic_pin_becomes_one_pulse_source():
    print("an alternating pin at 4 us")
    text = gen.source([0, 1, 0, 1, 0, 1], 4e-6)
    assert text == "pulse(0 {vdd} 4010n 0.2n 0.2n 19.8n 40n 3)"


def test_period_of_a_slower_pin_is_not_halved():
    print("a pin high two cycles in four")
    text = gen.source([1, 1, 0, 0, 1, 1, 0, 0], 4e-6)
    assert text == "pulse(0 {vdd} 3990n 0.2n 0.2n 39.8n 80n 2)"


def test_irregular_pin_becomes_pwl_in_either_order():
    print("unequal pulses, short first and long first")
    short_first = gen.source([1, 0, 1, 1], 4e-6)
    long_first = gen.source([1, 1, 0, 1], 4e-6)
    assert short_first.startswith("pwl(") and long_first.startswith("pwl(")
    assert "3990n {0*vdd} 3990.2n {1*vdd} 4010n {1*vdd} 4010.2n {0*vdd}" in short_first
    assert "3990n {0*vdd} 3990.2n {1*vdd} 4030n {1*vdd} 4030.2n {0*vdd}" in long_first


def test_idle_pin_is_grounded():
    print("a pin that never rises")
    assert gen.source([0, 0, 0], 4e-6) == "0"


def test_garbled_cycle_fails():
    print("unknown cycle kinds and out-of-range rows")
    with pytest.raises(ValueError):
        gen.cycle_levels([("x", 0, 0)])
    with pytest.raises(ValueError):
        gen.cycle_levels([("w", 16, 0)])


def test_deck_checker_matches_the_written_data():
    print("the decks' expected bit 1 - (k + c) % 2 against every read's data")
    for cycles, first in ((gen.current_cycles(), 16), (gen.access_cycles(), 2)):
        reads = [(k, entry) for k, entry in enumerate(cycles) if entry[0] == "r"]
        assert reads[0][0] == first and reads[-1][0] == len(cycles) - 1
        for k, (_, _, data) in reads:
            assert all(data >> c & 1 == 1 - (k + c) % 2 for c in range(16))


def test_current_deck_reads_the_row_it_wrote():
    print("the current deck's addresses and data")
    written = {row: data for kind, row, data in gen.current_cycles() if kind == "w"}
    assert written == {r: gen.CHECKER[r] for r in range(16)}
    assert all(written[row] == data for kind, row, data in gen.current_cycles() if kind == "r")


def test_committed_decks_agree_with_the_generator():
    print("benches/rw_macro.inc, current.sp, access.sp and leak.sp")
    assert (BENCHES / "rw_macro.inc").read_text() == gen.macro_include()
    for name, make in (("current", gen.current), ("access", gen.access), ("leak", gen.leak)):
        text = (BENCHES / f"{name}.sp").read_text()
        assert text == make()
        assert text.startswith(f"* {name}: ")
        assert "set num_threads=1" in text and "echo usage:" in text
        assert len(text.splitlines()) < 120
        assert "set arr = xdut.xarr\n.include cell_offsets.inc\n" in text


def test_address_bits_are_binary_counters():
    print("the current deck's address periods")
    text = gen.current()
    for bit in range(4):
        period = re.search(rf"^va{bit} a{bit}_s 0 pulse\(.* (\S+)n \d+\)$", text, re.M).group(1)
        assert float(period) == 40 * 2 ** bit


def test_every_cell_and_dummy_gets_one_offset():
    print("puf_array's 256 cells and 68 dummies, one pull-up each")
    cells = gen.array_cells()
    array = (BENCHES.parent / "cells" / "puf_array.spice").read_text()
    assert sorted(name for name, _ in cells) == sorted(re.findall(r"^(x(?:r\d+c\d+|d\w+)) ", array, re.M))
    side = dict(cells)
    assert side["xr0c0"] == "xpl" and side["xr0c1"] == "xpr" and side["xr1c0"] == "xpr"
    assert sum(pull_up == "xpl" for _, pull_up in cells) == 162
