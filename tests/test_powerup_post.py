"""Short tests of the powerup bench's figures (benches/powerup_post.py)."""
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import powerup_post as pp  # noqa: E402


def lines(one, vdda=1.79):
    out = [f"powerup: vdda {vdda}"]
    out += [f"powerup: cell {r} {c} {0.9 if one(r, c) else -0.9}" for r in range(16) for c in range(16)]
    return out


def test_id_bit_order_and_rows():
    cells = pp.parse(lines(lambda r, c: (r == 0 and c == 0) or (r == 15 and c == 15)), 1.8)
    words = pp.ident(cells)
    assert words[0] == "0001" and words[15] == "8000" and words[7] == "0000"


def test_sign_decides():
    assert pp.ident(pp.parse(lines(lambda r, c: True), 1.8)) == ["ffff"] * 16
    assert pp.ident(pp.parse(lines(lambda r, c: False), 1.8)) == ["0000"] * 16


def test_missing_garbled_and_short_ramp_fail():
    good = lines(lambda r, c: c % 2 == 0)
    with pytest.raises(pp.BadLog):
        pp.parse(good[:-1], 1.8)
    with pytest.raises(pp.BadLog):
        pp.parse(good + ["powerup: cell 3 x 0.2"], 1.8)
    with pytest.raises(pp.BadLog):
        pp.parse(lines(lambda r, c: True, vdda=1.2), 1.8)


def test_main_fails_on_an_empty_folder(tmp_path):
    assert pp.main(tmp_path, 1.8) == 1
