"""Short tests of the imbalance search's decisions (benches/imbalance.py) on known ladders."""
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import imbalance as im  # noqa: E402


def ladder(trip_mv, deltas):
    return [(d, int(d < trip_mv)) for d in deltas]


def session(trip_mv, named_trip_mv=None, vdd=1.8, step="1.9", pwr_ok="0.0", close="0.95"):
    """The lines that a session prints for cells of a known trip, named cells at their own."""
    named_trip_mv = trip_mv if named_trip_mv is None else named_trip_mv
    runs = {1: [], 2: [], 3: []}
    brackets = []
    for o in im.ORIENTATIONS:
        points = ladder(trip_mv, im.RUNGS_MV)
        for (r, c), (_, value) in zip(im.ladder_cells(o), points):
            runs[1].append(f"imbalance: run 1 cell {r} {c} {1.6 if value else -1.6}")
        low, high = im.widened(sum(value for _, value in points))
        brackets.append(f"imbalance: bracket {o} {low} {high}")
        own = int(0 < named_trip_mv)
        second, other, _ = im.ends(low, high, own)
        r, c = im.NAMED[o]
        for run, delta in ((1, 0.0), (2, second), (3, other)):
            runs[run].append(f"imbalance: run {run} cell {r} {c} {1.6 if delta < named_trip_mv else -1.6}")
    third = any(im.ends(*im.widened(sum(v for _, v in ladder(trip_mv, im.RUNGS_MV))), int(0 < named_trip_mv))[2]
                for _ in im.ORIENTATIONS)
    lines = []
    for run in (1, 2, 3) if third else (1, 2):
        lines.append(f"imbalance: run {run} tsample 2.3e-06 pwr_ok {pwr_ok} window 900 max_step_ns {step} close_v {close} points 1500")
        lines += runs[run]
        if run == 1:
            lines += brackets
    return "\n".join(lines) + "\n"


def test_trip_of_a_known_ladder_in_either_order():
    deltas = [-2, -1.5, -1, -0.5, 0, 0.5, 1, 1.5, 2]
    assert im.trip(ladder(0.7, deltas)) == pytest.approx(0.75)
    assert im.trip(ladder(0.7, deltas[::-1])) == pytest.approx(0.75)
    assert im.trip(ladder(-1.2, deltas)) == pytest.approx(-1.25)   # the sign is kept


def test_bracket_on_the_rungs():
    assert im.bracket(ladder(0.4, im.RUNGS_MV)) == (0.25, 0.5)
    assert im.bracket(ladder(7.0, im.RUNGS_MV)) == (6, 8)


def test_ladders_that_do_not_switch_once_fail():
    with pytest.raises(im.SearchFailed):
        im.trip([(d, 1) for d in im.RUNGS_MV])            # no switch inside the range
    with pytest.raises(im.SearchFailed):
        im.trip([(d, 0) for d in im.RUNGS_MV])
    with pytest.raises(im.SearchFailed):
        im.trip([(-1, 1), (0, 0), (1, 1), (2, 0)])           # switches three times
    with pytest.raises(im.SearchFailed):
        im.trip([(-1, 0), (0, 0), (1, 1)])                   # turns the wrong way
    with pytest.raises(im.SearchFailed):
        im.trip([])


def test_widened_bracket_is_one_rung_beyond_the_ladder_and_clipped():
    ones = sum(value for _, value in ladder(0.4, im.RUNGS_MV))
    assert im.bracket(ladder(0.4, im.RUNGS_MV)) == (im.RUNGS_MV[ones - 1], im.RUNGS_MV[ones])
    assert im.widened(ones) == (0, 1)
    assert im.widened(0) == (im.RUNGS_MV[0], im.RUNGS_MV[1])
    assert im.widened(len(im.RUNGS_MV)) == (im.RUNGS_MV[-2], im.RUNGS_MV[-1])


def test_extremes_pick_both_ends_in_either_order():
    found = {"R0": 0.4, "MY": -1.1, "MX": 2.0, "R180": 0.0}
    assert im.extremes(found) == (2.0, -1.1)
    assert im.extremes(dict(reversed(list(found.items())))) == (2.0, -1.1)
    with pytest.raises(im.SearchFailed):
        im.extremes({"R0": 1.0})


def test_cells_of_the_search_are_distinct_and_interior():
    cells = [cell for o in im.ORIENTATIONS for cell in im.ladder_cells(o) + [im.NAMED[o]]]
    assert len(cells) == len(set(cells)) == 4 * (len(im.RUNGS_MV) + 1)
    assert all(1 <= r <= 14 and 1 <= c <= 14 for r, c in cells)
    for o, (dr, dc) in im.ORIENTATIONS.items():
        assert all(r % 2 == dr and c % 2 == dc for r, c in im.ladder_cells(o) + [im.NAMED[o]])


def test_step_cap_is_finest_on_the_cold_fast_ramp():
    assert im.step_cap_ns(-40, 0) == 0.5
    assert im.step_cap_ns(-40, 1) == 1.0
    assert im.step_cap_ns(27, 0) == 2.0
    assert im.window_start_v(-40) > im.window_start_v(85)


def test_figures_of_a_known_session():
    runs, chosen = im.parse(session(0.4), 1.8, 2.0, 0.4)
    assert 3 not in runs                                                   # 0 inside the bracket
    assert im.figures(runs, chosen) == {o: pytest.approx(0.5) for o in im.ORIENTATIONS}   # 0 and 1
    runs, chosen = im.parse(session(-0.1), 1.8, 2.0, 0.4)
    assert im.figures(runs, chosen)["MX"] == pytest.approx(-0.25)           # -0.5 and 0
    runs, chosen = im.parse(session(-1.2), 1.8, 2.0, 0.4)
    assert 3 in runs                                                       # 0 outside the bracket
    assert im.figures(runs, chosen)["MX"] == pytest.approx(-1.25)          # -2 and -0.5


def test_ends_in_both_orders():
    assert im.ends(-0.25, 0.5, 1) == (0.5, -0.25, False)
    assert im.ends(-0.25, 0.5, 0) == (-0.25, 0.5, False)
    assert im.ends(1.5, 3.5, 1) == (3.5, 1.5, True)
    assert im.ends(-3.5, -1.5, 0) == (-3.5, -1.5, True)


def test_a_trip_twice_as_large_is_seen():
    small = im.figures(*im.parse(session(1.2), 1.8, 2.0, 0.4))["R0"]
    large = im.figures(*im.parse(session(2.4), 1.8, 2.0, 0.4))["R0"]
    assert small == pytest.approx(1.25)
    assert large == pytest.approx(2.5)


def test_named_cell_outside_its_bracket_fails():
    with pytest.raises(im.SearchFailed):
        im.figures(*im.parse(session(0.4, named_trip_mv=3.0), 1.8, 2.0, 0.4))


def test_missing_or_garbled_lines_fail():
    text = session(0.4)
    with pytest.raises(im.SearchFailed):
        im.figures(*im.parse(text.replace("imbalance: run 2 tsample", "imbalance: ran 2 tsample"), 1.8, 2.0, 0.4))
    far = session(-1.2)
    with pytest.raises(im.SearchFailed):                                 # the third run left out
        im.figures(*im.parse("\n".join(x for x in far.splitlines() if not x.startswith("imbalance: run 3")), 1.8, 2.0, 0.4))
    with pytest.raises(im.SearchFailed):
        im.parse(text.replace("cell 8 8 1.6", "cell 8 8 nan", 1), 1.8, 2.0, 0.4)
    with pytest.raises(im.SearchFailed):
        im.parse(text.replace("cell 8 8 1.6", "cell 8 8 0.02", 1), 1.8, 2.0, 0.4)     # undecided
    with pytest.raises(im.SearchFailed):
        im.parse(text.replace("cell 8 8 1.6", "cell 8 8 -1e+30", 1), 1.8, 2.0, 0.4)   # failed measure
    with pytest.raises(im.SearchFailed):
        im.parse(session(0.4, step="2.5"), 1.8, 2.0, 0.4)                            # step above the cap
    with pytest.raises(im.SearchFailed):
        im.parse(session(0.4, pwr_ok="1.8"), 1.8, 2.0, 0.4)                          # sampled after PWR_OK
    with pytest.raises(im.SearchFailed):
        im.parse(session(0.4, close="0.5"), 1.8, 2.0, 0.4)                           # decided near the start
    first_ladder_line = next(line for line in text.splitlines() if line.startswith("imbalance: run 1 cell"))
    with pytest.raises(im.SearchFailed):
        im.figures(*im.parse(text.replace(first_ladder_line + "\n", ""), 1.8, 2.0, 0.4))
    with pytest.raises(im.SearchFailed):
        im.figures(*im.parse(text.replace("bracket R0 0 1", "bracket R0 -0.25 1"), 1.8, 2.0, 0.4))
