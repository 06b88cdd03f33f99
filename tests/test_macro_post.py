"""Short tests of the macro bench's figures (benches/macro_post.py) on signals with known answers."""
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import macro_post as mp  # noqa: E402

VDD = 1.8


def bits(kind, name, value):
    return [f"macro: {kind} {name}{bit} {VDD if value >> bit & 1 else 0.0}" for bit in range(mp.BITS[name])]


def log(cells, reads, ones=None, errors=0, reread=0, rows_ok=16, done=1, timeout=0, phase=7,
        vdda_min=1.78, node_min=-0.05, node_max=1.85):
    lines = ["some ngspice text", "x = 1"]
    for (r, c), dq in cells.items():
        lines.append(f"macro: cell {r} {c} {dq}")
    for (r, c), v in reads.items():
        lines.append(f"macro: read {r} {c} {v}")
    ones = sum(v > VDD / 2 for v in reads.values()) if ones is None else ones
    for name, value in (("ones", ones), ("errors", errors), ("rows_ok", rows_ok), ("ph", phase)):
        lines += bits("status", name, value)
    lines += bits("after_complement", "errors", reread)
    lines += [f"macro: status done {VDD * done}", f"macro: status timeout {VDD * timeout}",
              f"macro: level vdd {VDD}", f"macro: level vdda_min_read {vdda_min}",
              f"macro: level node_min {node_min}", f"macro: level node_max {node_max}"]
    return lines


def pattern(ones_in_row0=16):
    """Row 0 holds ones_in_row0 ones, every other row alternates 1 0 1 0."""
    cells = {}
    for r in range(16):
        for c in range(16):
            one = c < ones_in_row0 if r == 0 else c % 2 == 0
            cells[(r, c)] = 0.9 if one else -0.9
    reads = {key: VDD if dq > 0 else 0.0 for key, dq in cells.items()}
    return cells, reads


SUPPLY = ([0, 1, 2, 3, 4, 5], [0, 0, 1.8, 1.8, 0, 0], [0, 1, 2, 3, 4, 5], [0, 1.8, 1.8, 1.8, 0, 0])


def test_known_pattern_counts_ones_and_no_errors():
    cells, reads = pattern(16)
    result = mp.figures(mp.parse(log(cells, reads)), SUPPLY)
    assert result["ones_pct"] == pytest.approx(100 * (16 + 15 * 8) / 256)
    assert result["errors"] == 0
    assert result["rows_complemented"] == 16
    assert result["pwrok_edges"] == 1


def test_a_wrong_read_counts_once_and_moves_the_sequencer_count_check():
    cells, reads = pattern(4)
    reads[(0, 0)] = 0.0  # cell holds 1, read as 0
    result = mp.figures(mp.parse(log(cells, reads, ones=sum(v > 0 for v in cells.values()))), SUPPLY)
    # one wrong bit, and the sequencer's ones count (from the cells) exceeds the read-out's by one
    assert result["readout_errors"] == 2
    assert result["errors"] == 2


def test_sign_of_the_cell_difference_matters():
    cells, reads = pattern(16)
    flipped = {key: -dq for key, dq in cells.items()}
    result = mp.figures(mp.parse(log(flipped, reads)), SUPPLY)
    assert result["readout_errors"] == 256


def test_sequencer_errors_split_by_phase_and_unfinished_program():
    cells, reads = pattern(16)
    result = mp.figures(mp.parse(log(cells, reads, errors=5, reread=3)), SUPPLY)
    assert (result["errors"], result["reread_errors"], result["readback_errors"]) == (5, 3, 2)
    with pytest.raises(mp.BadLog):
        mp.figures(mp.parse(log(cells, reads, errors=2, reread=3)), SUPPLY)
    unfinished = mp.figures(mp.parse(log(cells, reads, done=0, rows_ok=3, phase=4)), SUPPLY)
    assert unfinished["errors"] >= 256 and unfinished["rows_complemented"] == 0
    wrong_phase = mp.figures(mp.parse(log(cells, reads, phase=3)), SUPPLY)
    assert wrong_phase["unfinished"] == 1 and wrong_phase["errors"] >= 256
    timed_out = mp.figures(mp.parse(log(cells, reads, timeout=1)), SUPPLY)
    assert timed_out["rows_complemented"] == 0


def test_nodes_beyond_a_diode_fail_the_run():
    cells, reads = pattern(16)
    assert mp.figures(mp.parse(log(cells, reads, node_min=-0.55, node_max=2.35)), SUPPLY)["errors"] == 0
    with pytest.raises(mp.BadLog):
        mp.figures(mp.parse(log(cells, reads, node_min=-0.7)), SUPPLY)
    with pytest.raises(mp.BadLog):
        mp.figures(mp.parse(log(cells, reads, node_max=VDD + 0.7)), SUPPLY)


def test_pwrok_must_rise_once():
    cells, reads = pattern(16)
    found = mp.parse(log(cells, reads))
    times = [0, 1, 2, 3, 4, 5]
    en = [0, 1.8, 1.8, 1.8, 1.8, 1.8]
    with pytest.raises(mp.BadLog):
        mp.figures(found, (times, [0, 0, 1.8, 0, 1.8, 1.8], times, en))
    with pytest.raises(mp.BadLog):
        mp.figures(found, (times, [0] * 6, times, en))


def test_status_word_bit_order():
    cells, reads = pattern(16)
    status = mp.parse(log(cells, reads, errors=2, rows_ok=1))["status"]
    assert mp.word(status, "errors", VDD) == 2
    assert mp.word(status, "rows_ok", VDD) == 1


def test_pwrok_edges_count_chatter_only_while_enabled():
    times = [0, 1, 2, 3, 4, 5, 6, 7]
    ok = [0, 1.8, 0, 1.8, 1.8, 0, 1.8, 0]
    en_high = [1.8] * 8
    assert mp.edges(times, ok, times, en_high, 0.9) == 6
    en = [0, 1.8, 1.8, 1.8, 1.8, 0, 0, 0]
    assert mp.edges(times, ok, times, en, 0.9) == 2


def test_missing_and_garbled_input_fail():
    cells, reads = pattern(16)
    lines = log(cells, reads)
    with pytest.raises(mp.BadLog):
        mp.parse([line for line in lines if not line.startswith("macro: cell 3 4 ")])
    with pytest.raises(mp.BadLog):
        mp.parse(lines + ["macro: read 1 2 nanx"])
    with pytest.raises(mp.BadLog):
        mp.figures(mp.parse([line for line in lines if "status done" not in line]), SUPPLY)
    with pytest.raises(mp.BadLog):
        mp.figures(mp.parse(lines), ([], [], [], []))


def test_main_fails_on_an_empty_folder(tmp_path):
    assert mp.main(tmp_path) == 1


def test_fingerprint_bit_order():
    cells, reads = pattern(1)          # row 0: only column 0 holds 1; other rows 1 0 1 0 ...
    words = mp.fingerprint(mp.parse(log(cells, reads)))
    assert words[0] == "0001"
    assert words[1] == "5555"
    assert len(words) == 16
