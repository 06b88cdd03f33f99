"""Short tests of the worst figure that doc/gen_results.py picks for a row."""
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "doc"))
import gen_results  # noqa: E402


def worst(row, values):
    return min(values, key=lambda v: gen_results.margin(row, v))


def test_a_value_beyond_a_maximum_is_the_worst_in_either_order():
    print("clear_changed style row, at most 0: 4 cells is worse than 0")
    row = {"max": 0}
    assert worst(row, [0, 4, 1]) == 4
    assert worst(row, [4, 0, 1]) == 4


def test_a_window_picks_the_value_nearest_or_beyond_either_edge():
    print("38 to 62 %: 44 is nearer its edge than 50, and 63 is beyond it")
    row = {"min": 38, "max": 62}
    assert worst(row, [50, 44]) == 44 and worst(row, [44, 50]) == 44
    assert worst(row, [44, 63]) == 63 and worst(row, [63, 44]) == 63


def test_a_minimum_row_picks_the_lowest():
    print("at least 45 deg: 65 is worse than 99, and 40 worse than both")
    row = {"min": 45}
    assert worst(row, [99, 65]) == 65 and worst(row, [65, 99]) == 65
    assert worst(row, [65, 40, 99]) == 40


def test_margin_sign_and_size():
    print("margin inside a limit is positive, beyond it negative, twice as far is twice as much")
    assert gen_results.margin({"max": 10}, 8) == 2
    assert gen_results.margin({"max": 10}, 14) == -4
    assert gen_results.margin({"min": 1, "max": 10}, 2) == 1
    assert gen_results.margin({}, 5) == 0
