"""Short tests of the enroll bench's figures (benches/enroll_post.py) on known patterns."""
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import enroll_post as ep  # noqa: E402


def stage_lines(stage, ones):
    """ones cells hold 1: the first ones cells in row-major order."""
    return [f"enroll: cell {stage} {k // 16} {k % 16} {0.7 if k < ones else -0.7}" for k in range(256)]


def test_balancing_from_above_and_widening_without_change():
    lines = stage_lines(0, 150) + stage_lines(1, 140) + stage_lines(2, 131) + stage_lines("widened", 131)
    result = ep.figures(*ep.parse(lines + ["enroll: steps 2 18"]))
    assert (result["ones_start"], result["ones_balanced"], result["ones_final"]) == (150, 131, 131)
    assert result["toward_128"] == 22 - 3
    assert result["balanced_off"] == 3
    assert result["widen_changed"] == 0
    assert result["steps"] == 20


def test_balancing_from_below_and_changed_cells_in_both_directions():
    lines = stage_lines(0, 100) + stage_lines(1, 126)
    widened = stage_lines("widened", 126)
    widened[0] = "enroll: cell widened 0 0 -0.7"      # a 1 that became 0
    widened[200] = "enroll: cell widened 12 8 0.7"    # a 0 that became 1
    result = ep.figures(*ep.parse(lines + widened + ["enroll: steps 1 19"]))
    assert result["toward_128"] == 28 - 2
    assert result["widen_changed"] == 2
    assert result["ones_final"] == 126


def test_overshoot_counts_as_moving_away():
    lines = stage_lines(0, 130) + stage_lines(1, 110) + stage_lines("widened", 110)
    result = ep.figures(*ep.parse(lines + ["enroll: steps 1 19"]))
    assert result["toward_128"] == 2 - 18


def test_missing_and_garbled_fail():
    good = stage_lines(0, 128) + stage_lines("widened", 128) + ["enroll: steps 0 20"]
    ep.parse(good)
    with pytest.raises(ep.BadLog):
        ep.parse(good[:-1])
    with pytest.raises(ep.BadLog):
        ep.parse(good[1:])
    with pytest.raises(ep.BadLog):
        ep.parse(good + ["enroll: cell 0 1 x 0.3"])
    with pytest.raises(ep.BadLog):
        ep.parse(stage_lines(0, 128) + stage_lines("widened", 128) + ["enroll: steps 1 19"])


def test_main_fails_on_an_empty_folder(tmp_path):
    assert ep.main(tmp_path) == 1
