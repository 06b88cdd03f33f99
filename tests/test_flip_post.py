"""Short tests of the flip bench's figures (benches/flip_post.py) on known patterns."""
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import flip_post as fp  # noqa: E402


def log(flips=(), vdda=None):
    """Reference: cell (r, c) is 1 where r + c is even. flips: (point, r, c) that differ."""
    lines = []
    for point, (volts, temp) in enumerate([(1.8, 27), (1.62, -40), (1.62, 85), (1.98, -40), (1.98, 85)]):
        end = volts if vdda is None else vdda
        lines.append(f"flip: level {point} {volts} {temp} {end}")
        for r in range(16):
            for c in range(16):
                one = (r + c) % 2 == 0
                if (point, r, c) in flips:
                    one = not one
                lines.append(f"flip: cell {point} {r} {c} {0.8 if one else -0.8}")
    return lines


def test_no_change_is_zero():
    assert fp.figures(fp.parse(log())[1])["changed_pct"] == 0


def test_a_cell_counts_once_over_points_and_each_point_is_told():
    result = fp.figures(fp.parse(log({(1, 2, 3), (4, 2, 3), (2, 0, 0)}))[1])
    assert result["changed_pct"] == pytest.approx(100 * 2 / 256)
    assert (result["changed_at_1"], result["changed_at_2"], result["changed_at_3"], result["changed_at_4"]) == (1, 1, 0, 1)


def test_reference_point_is_point_zero():
    # a cell that differs only at the reference differs from it at all four other points
    result = fp.figures(fp.parse(log({(0, 5, 5)}))[1])
    assert result["changed_pct"] == pytest.approx(100 / 256)
    assert result["changed_at_3"] == 1


def test_missing_garbled_and_unfinished_ramp_fail():
    lines = log()
    with pytest.raises(fp.BadLog):
        fp.parse([line for line in lines if line != "flip: cell 3 7 7 0.8" and line != "flip: cell 3 7 7 -0.8"])
    with pytest.raises(fp.BadLog):
        fp.parse(lines + ["flip: cell 1 2 x 0.1"])
    with pytest.raises(fp.BadLog):
        fp.parse(log(vdda=1.0))


def test_main_fails_on_an_empty_folder(tmp_path):
    assert fp.main(tmp_path) == 1


def test_main_prints_the_count_at_each_point(tmp_path, capsys):
    (tmp_path / "run.log").write_text("\n".join(log({(1, 0, 1), (1, 9, 9), (3, 9, 9), (4, 15, 0)})) + "\n")
    assert fp.main(tmp_path) == 0
    out = capsys.readouterr().out
    assert "point 1 (1.62 V, -40 C): 2 cells differ from point 0 (1.8 V, 27 C)" in out
    assert "point 2 (1.62 V, 85 C): 0 cells differ" in out
    assert "point 3 (1.98 V, -40 C): 1 cells differ" in out
    assert "point 4 (1.98 V, 85 C): 1 cells differ" in out
    assert "changed_cells = 3\n" in out
    assert "changed_at_1 = 2\n" in out


def test_main_fails_on_a_garbled_count_line(tmp_path, capsys):
    lines = log()
    lines[lines.index("flip: cell 2 4 4 0.8")] = "flip: cell 2 4 4 nan"
    (tmp_path / "run.log").write_text("\n".join(lines) + "\n")
    assert fp.main(tmp_path) == 1
    assert "changed" not in capsys.readouterr().out
