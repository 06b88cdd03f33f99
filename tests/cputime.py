#!/usr/bin/env python3
"""CPU time and peak memory of every bench run of a sign-off, against the budget."""
import math
import pathlib
import re
import sys
import tomllib

USAGE = re.compile(r"^usage: cpu_ticks (\d+) (\d+) peak VmHWM: +(\d+) kB$", re.M)
TICKS_PER_SECOND = 100


class Missing(Exception):
    pass


def usage(run):
    """CPU minutes and peak MB of one deck run, from the line that the deck's last step prints."""
    log = run / "run.log"
    if not log.exists():
        raise Missing(f"{run}: no run.log")
    found = USAGE.findall(log.read_text(errors="replace"))
    if not found:
        raise Missing(f"{run}: no usage line in run.log")
    user, system, peak_kb = (int(word) for word in found[-1])
    return (user + system) / TICKS_PER_SECOND / 60, peak_kb / 1024


def wall_minutes(run):
    """A command bench runs many simulators: its time is the folder's, from its first command file to its last log."""
    starts = [path.stat().st_mtime for path in run.glob("*.cmd")]
    ends = [path.stat().st_mtime for path in run.glob("*.log")]
    if not starts or not ends:
        raise Missing(f"{run}: no command or log file")
    return (max(ends) - min(starts)) / 60


def parallel_runs(peak_mb, memory_mb):
    """Runs that fit in memory at the largest peak, less one run of margin."""
    return max(1, math.floor(memory_mb / peak_mb) - 1)


def report(top, budget):
    runs = sorted(path for path in pathlib.Path(top).glob("*/*") if path.is_dir())
    if not runs:
        raise Missing(f"no bench runs under {top}")
    minutes = budget["minutes"]
    benches, faults = {}, []
    for run in runs:
        bench = run.parent.name
        try:
            if (run / "run.sp").exists():
                cpu, peak = usage(run)
                line = f"{cpu:6.1f} CPU-min {peak:6.0f} MB"
            else:
                cpu, peak = wall_minutes(run), 0.0
                line = f"{cpu:6.1f} min (wall, command bench)"
        except Missing as missing:
            faults.append(str(missing))
            print(f"time {bench} {run.name}: {missing}")
            continue
        limit = minutes.get(bench)
        mark = "no budget" if limit is None else ("over" if cpu > limit else "within")
        print(f"time {bench} {run.name}: {line}, budget {limit} ({mark})")
        total, worst, top_peak, count = benches.get(bench, (0.0, 0.0, 0.0, 0))
        benches[bench] = (total + cpu, max(worst, cpu), max(top_peak, peak), count + 1)
    for bench, (total, worst, top_peak, count) in benches.items():
        print(f"time total {bench}: {total:.1f} min in {count} runs, worst run {worst:.1f}, "
              f"budget {minutes.get(bench)} a run, peak {top_peak:.0f} MB")
    largest = max(peak for _, _, peak, _ in benches.values()) if benches else 0.0
    if largest > 0:
        print(f"time largest peak {largest:.0f} MB: signoff run -j "
              f"{parallel_runs(largest, budget['memory_mb'])} fits {budget['memory_mb']} MB with one run of margin")
    print(f"time all: {sum(total for total, _, _, _ in benches.values()):.1f} min")
    return faults


def main(top, budget_file="signoff/cpu_budget.toml"):
    budget = tomllib.loads(pathlib.Path(budget_file).read_text())
    try:
        faults = report(top, budget)
    except Missing as missing:
        print(f"time: {missing}")
        return 1
    for fault in faults:
        print(f"time: FAILED {fault}")
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
