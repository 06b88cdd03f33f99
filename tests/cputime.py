#!/usr/bin/env python3
"""Prints the CPU time of every bench run under a sign-off folder: ngspice's 'Total analysis time'
lines (each deck calls rusage time; a deck with several transients prints the last total),
or, for command benches, the sum over the logs of the simulations they ran."""
import pathlib
import re
import sys


def cpu_seconds(folder):
    total = 0.0
    found = False
    for log in sorted(folder.glob("*.log")):
        times = re.findall(r"Total analysis time \(seconds\) = *([0-9.eE+-]+)", log.read_text(errors="replace"))
        if times:
            total += float(times[-1])
            found = True
    return total if found else None


def main(top):
    top = pathlib.Path(top)
    runs = sorted(path for path in top.glob("*/*") if path.is_dir())
    if not runs:
        print(f"cputime: no bench runs under {top}")
        return 0
    per_bench = {}
    for run in runs:
        seconds = cpu_seconds(run)
        shown = "not printed" if seconds is None else f"{seconds:.1f} s"
        print(f"cpu {run.parent.name} {run.name}: {shown}")
        per_bench[run.parent.name] = per_bench.get(run.parent.name, 0.0) + (seconds or 0.0)
    for bench, seconds in per_bench.items():
        print(f"cpu total {bench}: {seconds / 60:.1f} min")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
