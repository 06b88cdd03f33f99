#!/usr/bin/env python3
"""Figures of the flip bench, from the lines that benches/flip.sp writes into its log.

  flip: level P V T VDDA_END   point P (0 is the reference), its supply, temperature and the
                               array supply at the sample
  flip: cell P R C DQ          V(Q) - V(QB) of cell (R, C) at point P, in volts

Prints changed_pct (cells whose value at any point differs from the reference point's, in
percent of 256), changed_cells (the same as a count) and changed_at_P, the cells that differ
at point P, with a line naming each point's supply and temperature. A missing or garbled line,
or a ramp that did not reach 85 percent of its supply, fails the run (exit 1, nothing printed).
"""
import math
import pathlib
import sys

POINTS, ROWS, COLS = 5, 16, 16


class BadLog(Exception):
    pass


def parse(lines):
    levels, cells = {}, {}
    for line in lines:
        if not line.startswith("flip:"):
            continue
        words = line.split()[1:]
        try:
            if words[0] == "level" and len(words) == 5:
                point, numbers = int(float(words[1])), [float(word) for word in words[2:]]
                target, key = levels, point
            elif words[0] == "cell" and len(words) == 5:
                point, numbers = int(float(words[1])), [float(words[4])]
                target, key = cells, (point, int(words[2]), int(words[3]))
            else:
                raise ValueError
        except (ValueError, IndexError):
            raise BadLog(f"garbled line: {line.strip()!r}") from None
        if not all(map(math.isfinite, numbers)) or key in target:
            raise BadLog(f"bad or repeated line: {line.strip()!r}")
        target[key] = numbers if target is levels else numbers[0]
    for point in range(POINTS):
        if point not in levels:
            raise BadLog(f"point {point} has no level line")
        volts, _, vdda = levels[point]
        if vdda < 0.85 * volts:
            raise BadLog(f"point {point}: VDDA reached only {vdda:.3f} V of {volts:.3f} V")
        for r in range(ROWS):
            for c in range(COLS):
                if (point, r, c) not in cells:
                    raise BadLog(f"cell {r} {c} missing at point {point}")
    return levels, cells


def figures(cells):
    value = {key: dq > 0 for key, dq in cells.items()}
    result, changed = {}, set()
    for point in range(1, POINTS):
        moved = {(r, c) for r in range(ROWS) for c in range(COLS) if value[(point, r, c)] != value[(0, r, c)]}
        result[f"changed_at_{point}"] = len(moved)
        changed |= moved
    result["changed_cells"] = len(changed)
    result["changed_pct"] = 100.0 * len(changed) / (ROWS * COLS)
    return result


def main(folder):
    try:
        levels, cells = parse((pathlib.Path(folder) / "run.log").read_text(errors="replace").split("\n"))
    except (OSError, BadLog) as error:
        print(f"flip_post: {error}", file=sys.stderr)
        return 1
    result = figures(cells)

    # name each point beside its count
    ref_volts, ref_temp, _ = levels[0]
    for point in range(1, POINTS):
        volts, temp, _ = levels[point]
        count = result[f"changed_at_{point}"]
        print(f"flip_post: point {point} ({volts:g} V, {temp:g} C): {count} cells differ from "
              f"point 0 ({ref_volts:g} V, {ref_temp:g} C)")
    for name, number in result.items():
        print(f"{name} = {number:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else __import__("os").environ["SIGNOFF_DIR"]))
