"""Short tests of doc/gen_results.py: the worst figure it picks for a row, and what it prints beside two rows."""
import json
import pathlib
import sys

import pytest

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


def run_folder(tmp_path, values):
    (tmp_path / "spec").mkdir()
    lines = ["row,value,where,netlist"] + [f"{row},{value},{where},schematic" for row, value, where in values]
    (tmp_path / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    items = [{"name": row, "status": "pass"} for row, _, _ in values]
    (tmp_path / "report.json").write_text(json.dumps({"checks": {"spec": {"items": items}}}))
    return tmp_path


def table_row(text, name):
    found = [line for line in text.splitlines() if line.startswith(f"| {name} |")]
    assert len(found) == 1, f"{name}: {len(found)} rows"
    return [cell.strip() for cell in found[0].strip("|").split("|")]


def test_the_flips_and_leakage_rows_say_what_their_benches_leave_out(tmp_path):
    print("flips: the worst of 2.0 and 3.9 % with the bench's conditions; leakage: the stand-in note")
    folder = run_folder(tmp_path, [("flips", 2.0, "tt rsel=0 sample 2"), ("flips", 3.906, "tt rsel=1 sample 1"),
                                   ("leakage", 0.07433, "ff temp=85 vdd=1.8")])
    text = gen_results.table(folder, "a test run")
    flips, leakage = table_row(text, "flips"), table_row(text, "leakage")
    assert flips[2:4] == ["3.906 %", "tt rsel=1 sample 1, header and array without the clear"]
    assert leakage[2].startswith("0.07433 uA, with the 60 mV stand-in offsets, which leave each cell's")
    assert leakage[2].endswith("below the array's leakage with mismatch.")
    assert leakage[3] == "ff temp=85 vdd=1.8"
    print("another row keeps its figure and conditions bare")
    assert table_row(text, "function")[2:4] == ["not measured", ""]


def test_a_run_folder_without_its_values_fails(tmp_path):
    print("no spec/values.csv: the generator stops rather than print an empty table")
    (tmp_path / "report.json").write_text(json.dumps({"checks": {"spec": {"items": []}}}))
    with pytest.raises(FileNotFoundError):
        gen_results.table(tmp_path, "a test run")
