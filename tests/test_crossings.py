"""Short tests of the crossing runs' headers and verdicts (benches/crossings.py)."""
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import crossings as cx  # noqa: E402

RAMP = cx.Limit("t1090_us", "ramp_time", 1, 10)


def log(*figures, usage=True):
    lines = ["Circuit: * bench"] + [f"{name} = {value}" for name, value in figures]
    if usage:
        lines.append("usage: cpu_ticks 10 2 peak VmHWM: 1000 kB")
    return "\n".join(lines)


def test_header_takes_process_passives_supply_and_temperature():
    text = "\n".join(cx.header(cx.Crossing("x", "ss", 1.62, -40, "low", "low"), {"rsel": 1}))
    for part in ("parameters_fet_ss.spice", "parameters_res_low.spice", "parameters_cap_low.spice",
                 "corners/ss.spice", "rescap/res_low__cap_low.spice", "rescap/res_low__cap_low__lin.spice",
                 ".temp -40", ".param vdd=1.62", ".param rsel=1"):
        assert part in text
    assert "_high" not in text and "fet_ff" not in text


def test_typical_passives_use_the_nominal_parameter_files():
    text = "\n".join(cx.header(cx.Crossing("x", "fs", 1.98, 85, "typical", "typical"), {}))
    assert "parameters_res_nom.spice" in text and "parameters_cap_nom.spice" in text
    assert "rescap/res_typical__cap_typical.spice" in text
    assert ".temp 85" in text and ".param vdd=1.98" in text


def test_known_answer_and_factor_two():
    verdicts, problems = cx.judge(log(("t1090_us", 5.5)), 0, [RAMP])
    assert problems == [] and verdicts[0][1] == 5.5 and cx.worst(verdicts, problems) == "met"
    verdicts, problems = cx.judge(log(("t1090_us", 11.0)), 0, [RAMP])
    assert cx.worst(verdicts, problems) == "MISSED"
    verdicts, problems = cx.judge(log(("t1090_us", 0.6)), 0, [RAMP])
    assert cx.worst(verdicts, problems) == "MISSED"


def test_worst_of_two_figures_in_both_orders():
    cold = cx.Limit("trip_cold_mv", "step_offset_cold", None, 2)
    warm = cx.Limit("trip_warm_mv", "step_offset_warm", None, 2)
    for values in ((1.0, 3.0), (3.0, 1.0)):
        verdicts, problems = cx.judge(log(("trip_cold_mv", values[0]), ("trip_warm_mv", values[1])), 0, [cold, warm])
        assert cx.worst(verdicts, problems) == "MISSED"
        assert [result for _, _, result in verdicts].count("MISSED") == 1


def test_missing_garbled_or_stopped_runs_fail():
    cases = [
        (log(), 0),
        (log(("t1090_us", "abc")), 0),
        (log(("t1090_us", "nan")), 0),
        (log(("t1090_us", 5.5), usage=False), 0),
        (log(("t1090_us", 5.5)) + "\nError: ramp bench failed", 0),
        (log(("t1090_us", 5.5)), 1),
        ("", 0),
    ]
    for text, returncode in cases:
        verdicts, problems = cx.judge(text, returncode, [RAMP])
        assert cx.worst(verdicts, problems) == "FAIL", text


def test_an_errors_figure_is_no_error_line():
    errors = cx.Limit("errors", "column_reads", None, 0)
    verdicts, problems = cx.judge(log(("errors", 0)), 0, [errors])
    assert problems == [] and cx.worst(verdicts, problems) == "met"
    verdicts, problems = cx.judge(log(("errors", 0)) + "\nERROR: no convergence", 0, [errors])
    assert cx.worst(verdicts, problems) == "FAIL"


def test_recorded_figure_without_a_limit():
    verdicts, problems = cx.judge(log(("idsat_n_ua", 124.0)), 0, [cx.Limit("idsat_n_ua", "")])
    assert verdicts[0][2] == "recorded" and cx.worst(verdicts, problems) == "met"


def test_limits_come_from_the_configuration():
    rows, cells = cx.load_rows()
    ramp = cx.limits_for("ramp", rows)
    assert [(limit.figure, limit.min, limit.max) for limit in ramp] == [("t1090_us", 1, 10), ("pwrok_edges", 1, 1)]
    glitch = cx.limits_for("glitch", rows)
    assert [(limit.figure, limit.max) for limit in glitch] == [("false_sets", 0)]
    devices = cx.limits_for("devices", rows)
    assert {limit.figure for limit in devices} == {"idsat_n_ua", "idsat_p_ua"}
    assert all(limit.min is None and limit.max is None for limit in devices)
    assert any(cell["name"] == "bitcell" for cell in cells)


def test_bench_expectations_join_the_rows():
    rows, cells = cx.load_rows()
    edges = [limit for limit in cx.limits_for("ramp", rows) if limit.figure == "pwrok_edges"]
    assert len(edges) == 1 and edges[0].holds(1) and not edges[0].holds(3) and not edges[0].holds(0)


def test_a_run_without_log_or_status_fails(tmp_path):
    assert cx.read_run(tmp_path) == ("", -1)
    (tmp_path / "run.log").write_text(log(("t1090_us", 5.5)))
    (tmp_path / "run.rc").write_text("garbled\n")
    text, returncode = cx.read_run(tmp_path)
    assert cx.worst(*cx.judge(text, returncode, [RAMP])) == "FAIL"
    (tmp_path / "run.rc").write_text("0\n")
    text, returncode = cx.read_run(tmp_path)
    assert cx.worst(*cx.judge(text, returncode, [RAMP])) == "met"


def test_expand_drops_cells_and_inlines_other_files(tmp_path):
    (tmp_path / "cell.spice").write_text(".subckt c a b\n.ends c\n")
    (tmp_path / "lines.inc").write_text("alter r1 2k\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include cell.spice\n.control\n.include lines.inc\n.endc\n.end\n")
    lines = cx.expand(deck, {(tmp_path / "cell.spice").resolve()})
    assert lines == ["title", ".control", "alter r1 2k", ".endc", ".end"]
    deck.write_text("title\n.include absent.inc\n.end\n")
    with pytest.raises(SystemExit):
        cx.expand(deck, set())


def test_run_deck_ends_with_the_crossing_supply(tmp_path):
    rows, cells = cx.load_rows()
    crossing = cx.Crossing("x", "ff", 1.62, 85, "low", "low")
    cx.write_run(tmp_path, crossing, "devices", {}, cells)
    lines = (tmp_path / "run.sp").read_text().splitlines()
    assert lines[0].startswith("devices:")
    vdd = [line for line in lines if line.startswith(".param vdd=")]
    assert vdd[-1] == ".param vdd=1.62" and ".param vdd=1.8" in vdd
    last = max(k for k, line in enumerate(lines) if line == ".param vdd=1.62")
    assert lines[-1] == ".end" and last > lines.index(".param vdd=1.8")
    assert ".subckt bitcell" in (tmp_path / "cells.spice").read_text()
