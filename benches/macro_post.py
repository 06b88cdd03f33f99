#!/usr/bin/env python3
"""Figures of the macro bench, from the lines that benches/macro.sp writes into its log.

  macro: cell R C DQ             V(Q) - V(QB) of cell (R, C) at its read-out sample, volts
  macro: read R C V              sense output Q<C> at that sample, volts
  macro: status NAME V           a sequencer output at the end (bits by name), volts
  macro: after_complement NAME V the same, once COMPLEMENT has ended
  macro: level NAME V            vdd, vdda_min_read, node_min, node_max
and supply.txt (time, V(PWR_OK), time, V(PWR_EN)) from wrdata.

A missing or garbled line, a saved node beyond a diode outside the rails, or PWR_OK that does
not rise exactly once fails the run: the script exits non-zero.
"""
import math
import pathlib
import sys

from powerup_post import ident

ROWS = COLS = 16
BITS = {"ones": 9, "errors": 10, "rows_ok": 5, "ph": 3}
FLAGS = ("done", "timeout")
DIODE_V = 0.6
DONE_PHASE = 7


class BadLog(Exception):
    pass


def parse(lines):
    """{'cell': {(r, c): dq}, 'read': {(r, c): v}, 'status', 'after_complement', 'level': {name: v}}."""
    found = {"cell": {}, "read": {}, "status": {}, "after_complement": {}, "level": {}}
    for line in lines:
        if not line.startswith("macro:"):
            continue
        words = line.split()[1:]
        try:
            kind = words[0]
            if kind in ("cell", "read") and len(words) == 4:
                key, value = (int(words[1]), int(words[2])), float(words[3])
            elif kind in ("status", "after_complement", "level") and len(words) == 3:
                key, value = words[1], float(words[2])
            else:
                raise ValueError
        except (ValueError, IndexError):
            raise BadLog(f"garbled line: {line.strip()!r}") from None
        if not math.isfinite(value):
            raise BadLog(f"not a number: {line.strip()!r}")
        if key in found[kind]:
            raise BadLog(f"{kind} {key} given twice")
        found[kind][key] = value
    for kind in ("cell", "read"):
        missing = [(r, c) for r in range(ROWS) for c in range(COLS) if (r, c) not in found[kind]]
        if missing:
            raise BadLog(f"{len(missing)} {kind} lines missing, first {missing[0]}")
    return found


def word(status, name, vdd):
    """The unsigned number on the status bits name0.. (a bit is 1 above vdd/2)."""
    total = 0
    for bit in range(BITS[name]):
        key = f"{name}{bit}"
        if key not in status:
            raise BadLog(f"status bit {key} missing")
        total |= (status[key] > vdd / 2) << bit
    return total


def edges(times, values, enable_times, enable_values, threshold):
    """Crossings of threshold by values while the enable waveform is above threshold."""
    if len(times) != len(values) or len(enable_times) != len(enable_values) or not times:
        raise BadLog("supply waveform missing or uneven")
    count, previous = 0, None
    j = 0
    for t, v in zip(times, values):
        while j + 1 < len(enable_times) and enable_times[j + 1] <= t:
            j += 1
        high = v > threshold
        if enable_values[j] > threshold:
            if previous is not None and high != previous:
                count += 1
            previous = high
        else:
            previous = None
    return count


def figures(found, supply):
    levels = found["level"]
    vdd = levels.get("vdd")
    if vdd is None or not 1.0 < vdd < 2.5:
        raise BadLog("level vdd missing or out of range")
    for name in ("vdda_min_read", "node_min", "node_max"):
        if name not in levels:
            raise BadLog(f"level {name} missing")
    if levels["node_min"] < -DIODE_V or levels["node_max"] > vdd + DIODE_V:
        raise BadLog(f"a saved node left the rails: {levels['node_min']} to {levels['node_max']} V")
    pwrok_edges = edges(*supply, vdd / 2)
    if pwrok_edges != 1:
        raise BadLog(f"PWR_OK changed {pwrok_edges} times while PWR_EN was high (one rise expected)")
    status = found["status"]
    for flag in FLAGS:
        if flag not in status:
            raise BadLog(f"status {flag} missing")

    # read-out against the cells' own states, and the sequencer's count of it
    cells = {key: int(dq > 0) for key, dq in found["cell"].items()}
    reads = {key: int(v > vdd / 2) for key, v in found["read"].items()}
    ones = sum(reads.values())
    seq_ones, seq_errors, rows_ok, phase = (word(status, name, vdd) for name in ("ones", "errors", "rows_ok", "ph"))
    readout_errors = sum(cells[key] != reads[key] for key in cells) + abs(seq_ones - ones)

    # sequencer errors split by phase: re-reads in COMPLEMENT, then READ_BACK
    reread_errors = word(found["after_complement"], "errors", vdd)
    if reread_errors > seq_errors:
        raise BadLog(f"errors fell from {reread_errors} to {seq_errors}")
    finished = status["done"] > vdd / 2 and phase == DONE_PHASE and status["timeout"] < vdd / 2
    errors = readout_errors + seq_errors + (0 if finished else ROWS * COLS)
    return {
        "errors": errors,
        "readout_errors": readout_errors,
        "reread_errors": reread_errors,
        "readback_errors": seq_errors - reread_errors,
        "unfinished": int(not finished),
        "rows_complemented": rows_ok if finished else 0,
        "ones_pct": 100.0 * ones / (ROWS * COLS),
        "sequencer_ones": seq_ones,
        "pwrok_edges": pwrok_edges,
        "vdda_min_read_v": levels["vdda_min_read"],
        "node_min_v": levels["node_min"],
        "node_max_v": levels["node_max"],
    }


def read_supply(path):
    """wrdata of two vectors: time, PWR_OK, time, PWR_EN on each line."""
    columns = [[], [], [], []]
    try:
        for line in pathlib.Path(path).read_text().split("\n"):
            if line.strip():
                numbers = [float(part) for part in line.split()]
                if len(numbers) != 4:
                    raise ValueError
                for column, number in zip(columns, numbers):
                    column.append(number)
    except (OSError, ValueError):
        raise BadLog(f"{path}: missing or garbled") from None
    return columns[0], columns[1], columns[2], columns[3]


def fingerprint(found):
    """The ID from the read-out: 16 hex words, row 0 first, bit c = column c."""
    half = found["level"]["vdd"] / 2
    return ident({key: v - half for key, v in found["read"].items()})


def show_id(folder):
    try:
        found = parse((pathlib.Path(folder) / "run.log").read_text(errors="replace").split("\n"))
        if "vdd" not in found["level"]:
            raise BadLog("level vdd missing")
    except (OSError, BadLog) as error:
        print(f"macro_post: {error}", file=sys.stderr)
        return 1
    words = fingerprint(found)
    print(f"subpuf ID (rows 0..15, bit c = column c), from {folder}:")
    print(" ".join(words))
    return 0


def main(folder):
    folder = pathlib.Path(folder)
    try:
        found = parse((folder / "run.log").read_text(errors="replace").split("\n"))
        result = figures(found, read_supply(folder / "supply.txt"))
    except (OSError, BadLog) as error:
        print(f"macro_post: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) == 3 and sys.argv[1] == "--id":
        sys.exit(show_id(sys.argv[2]))
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else __import__("os").environ["SIGNOFF_DIR"]))
