#!/usr/bin/env python3
"""Figures of the macro bench, from the lines that benches/macro.sp writes into its log.

The deck echoes, after its transient:
  macro: cell R C DQ       cell (R, C): V(Q) - V(QB) in volts when row R is read the first time
  macro: read R C V        sense output Q<C> in volts at that read's sample
  macro: status NAME V     a status output of the sequencer wrapper, in volts (bits by name)
  macro: level NAME V      an analog level (vdd, vdda minimum during reads)
and writes supply.txt (time, V(PWR_OK), time, V(PWR_EN)) with wrdata.

Printed figures (name = number):
  errors           bits read wrong: first read-out against the cells' own states, plus the
                   sequencer's count of re-read, read-back and second power-up mismatches,
                   plus the difference between its ones count and the read-out's
  rows_complemented  rows whose read-back is exactly the complement written (sequencer)
  ones_pct         ones among the 256 values of the first read-out
  pwrok_edges      edges of PWR_OK while PWR_EN is high (one a power-up is right)
  vdda_min_read_v  lowest VDDA during the reads
A missing or garbled line is an error: the script exits non-zero and prints nothing.
"""
import math
import pathlib
import sys

ROWS = COLS = 16
BITS = {"ones": 9, "errors": 10, "rows_ok": 5}
FLAGS = ("done", "timeout")


class BadLog(Exception):
    pass


def parse(lines):
    """{'cell': {(r, c): dq}, 'read': {(r, c): v}, 'status': {name: v}, 'level': {name: v}}."""
    found = {"cell": {}, "read": {}, "status": {}, "level": {}}
    for line in lines:
        if not line.startswith("macro:"):
            continue
        words = line.split()[1:]
        try:
            kind = words[0]
            if kind in ("cell", "read") and len(words) == 4:
                key, value = (int(words[1]), int(words[2])), float(words[3])
            elif kind in ("status", "level") and len(words) == 3:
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
    vdd = found["level"].get("vdd")
    if vdd is None or not 1.0 < vdd < 2.5:
        raise BadLog("level vdd missing or out of range")
    if "vdda_min_read" not in found["level"]:
        raise BadLog("level vdda_min_read missing")
    status = found["status"]
    for flag in FLAGS:
        if flag not in status:
            raise BadLog(f"status {flag} missing")
    cells = {key: int(dq > 0) for key, dq in found["cell"].items()}
    reads = {key: int(v > vdd / 2) for key, v in found["read"].items()}
    wrong_first = sum(cells[key] != reads[key] for key in cells)
    ones = sum(reads.values())
    seq_ones, seq_errors, rows_ok = (word(status, name, vdd) for name in ("ones", "errors", "rows_ok"))
    done, timeout = (status[flag] > vdd / 2 for flag in FLAGS)
    errors = wrong_first + seq_errors + abs(seq_ones - ones)
    if not done or timeout:
        errors += ROWS * COLS  # the program never finished: nothing after the first read counts
    return {
        "errors": errors,
        "first_readout_errors": wrong_first,
        "sequencer_errors": seq_errors,
        "sequencer_ones": seq_ones,
        "rows_complemented": rows_ok if done else 0,
        "ones_pct": 100.0 * ones / (ROWS * COLS),
        "pwrok_edges": edges(*supply, vdd / 2),
        "vdda_min_read_v": found["level"]["vdda_min_read"],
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
    """The ID: the first read-out, a row of 16 bits a hex word, row 0 first, bit c = column c."""
    return ["%04x" % sum(int(found["read"][(r, c)] > found["level"]["vdd"] / 2) << c for c in range(COLS)) for r in range(ROWS)]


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
