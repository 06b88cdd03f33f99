#!/usr/bin/env python3
"""Figures of the enroll bench, from the lines that benches/enroll.sp writes into its log.

  enroll: cell S R C DQ   V(Q) - V(QB) of cell (R, C) after power-up S: 0 is the first, 1.. the
                          balancing steps, 'widened' the power-up after widening
  enroll: steps B W       balancing steps used and widening steps applied

Prints ones_start, ones_balanced, balance_steps, widen_steps, steps (both phases),
toward_128 (how far balancing moved the count toward 128, in cells), balanced_off
(|ones_balanced - 128|), widen_changed (cells whose value the widening changed) and
ones_final. A missing or garbled line fails the run (exit 1, nothing printed).
"""
import math
import pathlib
import sys

CELLS = 256


class BadLog(Exception):
    pass


def parse(lines):
    stages, steps = {}, None
    for line in lines:
        if not line.startswith("enroll:"):
            continue
        words = line.split()[1:]
        try:
            if words[0] == "cell" and len(words) == 5:
                stage = words[1] if words[1] == "widened" else int(float(words[1]))
                key, value = (int(words[2]), int(words[3])), float(words[4])
                if not math.isfinite(value) or key in stages.setdefault(stage, {}):
                    raise ValueError
                stages[stage][key] = value
            elif words[0] == "steps" and len(words) == 3 and steps is None:
                steps = (int(float(words[1])), int(float(words[2])))
            else:
                raise ValueError
        except (ValueError, IndexError):
            raise BadLog(f"garbled or repeated line: {line.strip()!r}") from None
    if steps is None:
        raise BadLog("no steps line")
    balance, widen = steps
    wanted = [*range(balance + 1), "widened"]
    for stage in wanted:
        if len(stages.get(stage, {})) != CELLS:
            raise BadLog(f"power-up {stage}: {len(stages.get(stage, {}))} cells of {CELLS}")
    if set(stages) != set(wanted):
        raise BadLog(f"power-ups {sorted(map(str, stages))} do not match {balance} balancing steps")
    return stages, balance, widen


def figures(stages, balance, widen):
    ones = {stage: sum(dq > 0 for dq in cells.values()) for stage, cells in stages.items()}
    balanced, final = stages[balance], stages["widened"]
    changed = sum((balanced[key] > 0) != (final[key] > 0) for key in balanced)
    return {
        "ones_start": ones[0],
        "ones_balanced": ones[balance],
        "balance_steps": balance,
        "widen_steps": widen,
        "steps": balance + widen,
        "toward_128": abs(ones[0] - 128) - abs(ones[balance] - 128),
        "balanced_off": abs(ones[balance] - 128),
        "widen_changed": changed,
        "ones_final": ones["widened"],
    }


def main(folder):
    try:
        result = figures(*parse((pathlib.Path(folder) / "run.log").read_text(errors="replace").split("\n")))
    except (OSError, BadLog) as error:
        print(f"enroll_post: {error}", file=sys.stderr)
        return 1
    for name, number in result.items():
        print(f"{name} = {number}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else __import__("os").environ["SIGNOFF_DIR"]))
