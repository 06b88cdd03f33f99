#!/usr/bin/env python3
"""Figures of the powerup bench, from the lines that benches/powerup.sp writes into its log.

  powerup: vdda V          the array supply at the sample, in volts
  powerup: cell R C DQ     V(Q) - V(QB) of cell (R, C) after the ramp, in volts

Prints ones_pct, and the 256-bit ID as 16 hex words (row 0 first, bit c = column c) on lines
that start with 'id'. A missing or garbled line, or a ramp short of 85 % of vdd, fails the run.
"""
import math
import os
import pathlib
import sys

ROWS = COLS = 16


class BadLog(Exception):
    pass


def parse(lines, vdd):
    cells, vdda = {}, None
    for line in lines:
        if not line.startswith("powerup:"):
            continue
        words = line.split()[1:]
        try:
            if words[0] == "vdda" and len(words) == 2 and vdda is None:
                vdda = float(words[1])
            elif words[0] == "cell" and len(words) == 4:
                key, value = (int(words[1]), int(words[2])), float(words[3])
                if not math.isfinite(value) or key in cells:
                    raise ValueError
                cells[key] = value
            else:
                raise ValueError
        except (ValueError, IndexError):
            raise BadLog(f"garbled or repeated line: {line.strip()!r}") from None
    if vdda is None or vdda < 0.85 * vdd:
        raise BadLog(f"the ramp did not finish: VDDA {vdda} V of {vdd} V")
    if len(cells) != ROWS * COLS or set(cells) != {(r, c) for r in range(ROWS) for c in range(COLS)}:
        raise BadLog(f"{len(cells)} cells of {ROWS * COLS}")
    return cells


def ident(cells):
    return ["%04x" % sum(int(cells[(r, c)] > 0) << c for c in range(COLS)) for r in range(ROWS)]


def main(folder, vdd):
    try:
        cells = parse((pathlib.Path(folder) / "run.log").read_text(errors="replace").split("\n"), vdd)
    except (OSError, BadLog) as error:
        print(f"powerup_post: {error}", file=sys.stderr)
        return 1
    print(f"ones_pct = {100.0 * sum(dq > 0 for dq in cells.values()) / (ROWS * COLS):.6g}")
    print("id " + " ".join(ident(cells)))
    return 0


if __name__ == "__main__":
    sys.exit(main(os.environ.get("SIGNOFF_DIR", sys.argv[-1]), float(os.environ.get("SIGNOFF_VDD", "1.8"))))
