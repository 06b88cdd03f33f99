"""Short tests of the datasheet plots' parsing (doc/plots.py) on signals with known answers."""
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "doc"))
import plots  # noqa: E402

TCK = 20e-9
VDD = 1.8
EDGE = 0.2e-9


def steps(t, changes):
    # Build a signal that starts low and moves to each level with a 0.2 ns edge centred on its time.
    times, levels = [0.0], [0.0]
    for when, level in changes:
        times += [when - EDGE / 2, when + EDGE / 2]
        levels += [levels[-1], level]
    return np.interp(t, times, levels)


def waves(cycles):
    """CLK rising at (k + 1) TCK, and (ce, we, address) of cycle k driven at the fall before it."""
    rises = [(k + 1) * TCK for k in range(len(cycles) + 1)]
    t = np.arange(0, (len(cycles) + 2) * TCK, 0.1e-9)
    v = {"CLK": steps(t, [edge for rise in rises for edge in ((rise, VDD), (rise + TCK / 2, 0.0))])}
    drive = [rise - TCK / 2 for rise in rises[:-1]]
    v["CE"] = steps(t, [(when, VDD * ce) for when, (ce, _, _) in zip(drive, cycles)])
    v["WE"] = steps(t, [(when, VDD * we) for when, (_, we, _) in zip(drive, cycles)])
    for bit in range(4):
        v[f"A{bit}"] = steps(t, [(when, VDD * (row >> bit & 1)) for when, (_, _, row) in zip(drive, cycles)])
    return t, v


def schedule():
    print("sequencer schedule: 3 idle cycles, 16 reads, 16 reads each with its complement write")
    idle = [(0, 0, 0)] * 3
    reads = [(1, 0, row) for row in range(16)]
    complement = [(1, write, row) for row in range(16) for write in (0, 1)]
    return idle + reads + complement


def test_read_and_write_of_row_5_in_the_schedule():
    t, v = waves(schedule())
    start, end = plots.access_cycle(t, v, 5, write=False)
    assert start == pytest.approx(9 * TCK, abs=1e-12)
    assert end - start == pytest.approx(TCK, abs=1e-12)
    start, end = plots.access_cycle(t, v, 5, write=True)
    assert start == pytest.approx(31 * TCK, abs=1e-12)
    assert end - start == pytest.approx(TCK, abs=1e-12)


def test_other_rows_disabled_cycles_and_writes_are_passed_over():
    t, v = waves([(1, 1, 5), (0, 0, 5), (1, 0, 4), (1, 0, 5), (1, 1, 5)])
    assert plots.access_cycle(t, v, 5, write=False)[0] == pytest.approx(4 * TCK, abs=1e-12)
    assert plots.access_cycle(t, v, 5, write=True)[0] == pytest.approx(1 * TCK, abs=1e-12)
    t, v = waves([(1, 0, 10), (1, 0, 5)])
    assert plots.access_cycle(t, v, 5, write=False)[0] == pytest.approx(2 * TCK, abs=1e-12)
    assert plots.access_cycle(t, v, 10, write=False)[0] == pytest.approx(1 * TCK, abs=1e-12)


def test_an_access_missing_or_without_a_next_rise_fails():
    t, v = waves([(1, 0, row) for row in range(5)])
    with pytest.raises(SystemExit):
        plots.access_cycle(t, v, 5, write=False)
    with pytest.raises(SystemExit):
        plots.access_cycle(t, v, 3, write=True)
    t, v = waves([(1, 0, 4), (1, 0, 5)])
    cut = t < 3 * TCK
    with pytest.raises(SystemExit):
        plots.access_cycle(t[cut], {name: trace[cut] for name, trace in v.items()}, 5, write=False)


def test_load_reads_pairs_and_fails_on_missing_short_or_garbled_files(tmp_path):
    good = tmp_path / "waves.txt"
    time = np.linspace(0, 1e-9, 5)
    columns = []
    for k in range(len(plots.MACRO)):
        columns += [time, time * 0 + k]
    np.savetxt(good, np.column_stack(columns))
    t, v = plots.load(good, plots.MACRO)
    assert list(v) == plots.MACRO
    assert v["CLK"][0] == 0 and v["VDDA"][-1] == len(plots.MACRO) - 1
    assert t[-1] == pytest.approx(1e-9)

    with pytest.raises(SystemExit):
        plots.load(tmp_path / "absent.txt", plots.MACRO)
    short = tmp_path / "short.txt"
    np.savetxt(short, np.column_stack(columns[:-2]))
    with pytest.raises(SystemExit):
        plots.load(short, plots.MACRO)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1.8 0 x\n1e-9 1.8 1e-9 0\n")
    with pytest.raises(SystemExit):
        plots.load(garbled, ["CLK", "CE"])
