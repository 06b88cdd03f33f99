#!/usr/bin/env python3
"""Prints how long every bench run of a sign-off took, from its folder: from the run's command
line file (signoff writes run.log.cmd or command.log.cmd as it starts the tool) to its last log
(written as the tool ends). Each deck is one single-threaded ngspice process, so this is its
CPU time but for the waits of a loaded machine; a command bench's time includes all it runs."""
import pathlib
import sys


def seconds(folder):
    starts = [path.stat().st_mtime for path in folder.glob("*.cmd")]
    ends = [path.stat().st_mtime for path in folder.glob("*.log")]
    return max(ends) - min(starts) if starts and ends else None


def main(top):
    top = pathlib.Path(top)
    runs = sorted(path for path in top.glob("*/*") if path.is_dir())
    if not runs:
        print(f"time: no bench runs under {top}")
        return 0
    per_bench = {}
    for run in runs:
        took = seconds(run)
        print(f"time {run.parent.name} {run.name}: " + ("no log" if took is None else f"{took / 60:.1f} min"))
        per_bench[run.parent.name] = per_bench.get(run.parent.name, 0.0) + (took or 0.0)
    for bench, total in per_bench.items():
        print(f"time total {bench}: {total / 60:.1f} min in {sum(r.parent.name == bench for r in runs)} runs")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
