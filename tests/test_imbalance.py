"""Short tests of the imbalance search's decisions (benches/imbalance.py) on known ladders."""
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import imbalance as im  # noqa: E402


def ladder(trip_mv, deltas):
    return [(d, int(d < trip_mv)) for d in deltas]


def test_trip_of_a_known_ladder_in_either_order():
    deltas = [-2, -1.5, -1, -0.5, 0, 0.5, 1, 1.5, 2]
    assert im.trip(ladder(0.7, deltas)) == pytest.approx(0.75)
    assert im.trip(ladder(0.7, deltas[::-1])) == pytest.approx(0.75)
    assert im.trip(ladder(-1.2, deltas)) == pytest.approx(-1.25)   # the sign is kept


def test_bracket_and_fine_refinement():
    assert im.bracket(ladder(3.3, im.COARSE_MV)) == (3.0, 3.5)
    assert im.bracket(ladder(7.0, im.COARSE_MV)) == (6, 8)


def test_ladders_that_do_not_switch_once_fail():
    with pytest.raises(im.SearchFailed):
        im.trip([(d, 1) for d in im.COARSE_MV])            # no switch inside the range
    with pytest.raises(im.SearchFailed):
        im.trip([(d, 0) for d in im.COARSE_MV])
    with pytest.raises(im.SearchFailed):
        im.trip([(-1, 1), (0, 0), (1, 1), (2, 0)])           # switches three times
    with pytest.raises(im.SearchFailed):
        im.trip([(-1, 0), (0, 0), (1, 1)])                   # turns the wrong way


def test_extremes_pick_both_ends_in_either_order():
    found = {"R0": 0.4, "MY": -1.1, "MX": 2.0, "R180": 0.0}
    assert im.extremes(found) == (2.0, -1.1)
    assert im.extremes(dict(reversed(list(found.items())))) == (2.0, -1.1)
    with pytest.raises(im.SearchFailed):
        im.extremes({"R0": 1.0})


def test_orientations_take_distinct_interior_cells():
    cells = [cell for o in im.ORIENTATIONS for cell in im.interior(o)]
    assert len(cells) == len(set(cells)) == 14 * 14
    assert all(1 <= r <= 14 and 1 <= c <= 14 for r, c in cells)
    assert len(im.interior("R0")) >= len(im.COARSE_MV) + im.FINE_STEPS


def test_read_cells_needs_every_cell_and_a_finished_ramp(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    text = "ladder: vdda 1.79\nladder: cell 1 1 0.8\nladder: cell 1 3 -0.8\n"
    assert im.read_cells(text, [(1, 1), (1, 3)]) == {(1, 1): 1, (1, 3): 0}
    with pytest.raises(im.SearchFailed):
        im.read_cells(text, [(1, 1), (1, 5)])
    with pytest.raises(im.SearchFailed):
        im.read_cells(text.replace("1.79", "0.9"), [(1, 1)])
    with pytest.raises(im.SearchFailed):
        im.read_cells("ladder: vdda 1.79\nladder: cell 1 1 nan\n", [(1, 1)])
