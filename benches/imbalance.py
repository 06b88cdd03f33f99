#!/usr/bin/env python3
"""imbalance: trim search for the systematic imbalance of the bitcell, one figure a mirror orientation"""
import math
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]

# orientation of (r, c) in the layout, and the named cell of each in the middle of the array
ORIENTATIONS = {"R0": (0, 0), "MY": (0, 1), "MX": (1, 0), "R180": (1, 1)}
NAMED = {"R0": (8, 8), "MY": (8, 7), "MX": (7, 8), "R180": (7, 7)}

# rungs in mV of Q-side pull-up delvto: dense inside the 3 mV limit, sparse outside it
RUNGS_MV = [-24, -12, -8, -6, -4.5, -3.5, -2.5, -2, -1.5, -1, -0.5, -0.25, 0,
            0.25, 0.5, 1, 1.5, 2, 2.5, 3.5, 4.5, 6, 8, 12, 24]

DEVICE = "@m.xarr.xr{r}c{c}.{side}.msky130_fd_pr__pfet_01v8[delvto]"
UNSET = -1e30


class SearchFailed(Exception):
    pass


def interior(orientation):
    dr, dc = ORIENTATIONS[orientation]
    return [(r, c) for r in range(1, 15) for c in range(1, 15) if r % 2 == dr and c % 2 == dc]


def ladder_cells(orientation):
    """The orientation's interior cells nearest its named cell, one a rung, the named cell left out."""
    r0, c0 = NAMED[orientation]
    others = [cell for cell in interior(orientation) if cell != (r0, c0)]
    others.sort(key=lambda cell: (max(abs(cell[0] - r0), abs(cell[1] - c0)), cell))
    return others[:len(RUNGS_MV)]


def step_cap_ns(temp, rsel):
    """Largest step while a measured cell decides. At -40 C a balanced cell came out of 1 ns
    steps on the fast ramp, and of 2 ns steps on the slow one at ss, with a false offset of 0.5
    to 1 mV; 0.5 and 1 ns leave under 0.02 mV."""
    if temp < 0:
        return 0.5 if rsel < 0.5 else 1.0
    return 2.0


def window_start_v(temp):
    """VDDA where the fine step begins. A balanced cell decided at 0.68 to 0.95 V of VDDA at 27
    and 85 C and at 1.06 to 1.30 V at -40 C, and kept within 0.02 mV of an even split with the
    window from 0.5 V, and from 0.9 V at -40 C."""
    return 0.8 if temp < 0 else 0.4


def bracket(points):
    """points: [(delta_mv, value)], value 1 or 0. (last delta giving 1, first giving 0). Fails
    unless the values, in order of delta, are 1s then 0s with both present."""
    if not points:
        raise SearchFailed("no points")
    ordered = sorted(points)
    values = [value for _, value in ordered]
    if values[0] != 1 or values[-1] != 0:
        raise SearchFailed(f"the ladder does not switch inside {ordered[0][0]} .. {ordered[-1][0]} mV: {values}")
    turns = sum(a != b for a, b in zip(values, values[1:]))
    if turns != 1:
        raise SearchFailed(f"the ladder switches {turns} times: {values}")
    k = values.index(0)
    return ordered[k - 1][0], ordered[k][0]


def trip(points):
    """The delta where the value turns from 1 to 0: the middle of the bracket."""
    low, high = bracket(points)
    return (low + high) / 2


def widened(ones):
    """The bracket for the named cell, from the count of ones on the ladder: one rung beyond the
    ladder's own bracket on each side, for the position terms."""
    low = max(ones - 2, 0)
    high = min(ones + 1, len(RUNGS_MV) - 1)
    return RUNGS_MV[low], RUNGS_MV[high]


def extremes(found):
    """(largest, smallest) of {orientation: mV}."""
    if len(found) != len(ORIENTATIONS):
        raise SearchFailed(f"orientations measured: {sorted(found)}")
    return max(found.values()), min(found.values())


def deck(header, netlist, vdd, tstop, cap_ns, start_v):
    """One ngspice session: the ladder transient, then the named cells at the ends of their brackets."""
    ladders = {o: ladder_cells(o) for o in ORIENTATIONS}
    measured = [cell for o in ORIENTATIONS for cell in ladders[o] + [NAMED[o]]]
    vsample = 0.9 * vdd
    period_ns = 6 * cap_ns

    # supplies, header and array
    lines = ["* imbalance search: ladder and bracketing runs", f'.include "{header}"', f'.include "{netlist}"',
             f'.include "{ROOT / "cells" / "header.spice"}"',
             "vvdd vdd 0 {vdd}",
             "vpen pwr_en_s 0 pwl(0 0 200n 0 200.2n {vdd})", "rpen pwr_en_s pwr_en 100",
             "vrs rsel_s 0 {rsel*vdd}", "rrs rsel_s rsel 100",
             "xhdr vdd vdda pwr_en rsel pwr_ok vdd 0 header", "cok pwr_ok 0 10f",
             "vpch pch_b 0 0",
             "xarr " + " ".join("0" for _ in range(16)) + " " + " ".join(f"bl{c}" for c in range(16)),
             "+ " + " ".join(f"blb{c}" for c in range(16)) + " pch_b vdda 0 puf_array"]

    # Hold the step near the cap from VDDA = start_v until every cell that counts is decided: the
    # ladder and the named cells in the first run, the named cells alone after it. Each
    # undecided cell puts 1 V on a summing node, and the truncation error of a sine on a node of
    # its own sets the step; nothing else sees them.
    for o in ORIENTATIONS:
        for r, c in ladders[o] + [NAMED[o]]:
            node = "named" if (r, c) == NAMED[o] else "ladder"
            lines.append(f"bu{r}_{c} 0 {node} i = 0.5u * (1 - tanh((abs(v(xarr.xr{r}c{c}.q) - v(xarr.xr{r}c{c}.qb))"
                         " - 0.4 * v(vdda)) / 20m))")
    lines += ["rnamed named 0 1meg", "rladder ladder 0 1meg", "vcount count 0 1",
              f"bwin win 0 v = 0.5 * (1 + tanh((v(vdda) - {start_v}) / 20m)) * tanh(2 * (v(named) + v(count) * v(ladder)))",
              f"bfine fine 0 v = v(win) * sin(6.283185 * time / {period_ns}n)", "cfine fine 0 1p",
              ".options klu method=gear", ".control", "set num_threads=1",
              "save v(vdda) v(pwr_ok) v(win) " + " ".join(f"v(xarr.xr{r}c{c}.q) v(xarr.xr{r}c{c}.qb)" for r, c in measured),
              # end each run just past the sample, before PWR_OK sets
              f"stop when v(vdda) > {0.92 * vdd:.4f}"]

    # own delvto of the measured cells, read before the offsets
    for r, c in measured:
        for side in ("l", "r"):
            lines.append(f"let own_{side}_{r}_{c} = " + DEVICE.format(r=r, c=c, side=f"xp{side}"))
    lines.append(f'.include "{ROOT / "benches" / "cell_offsets.inc"}"')
    lines.append("compose rungs values " + " ".join(f"({x})" if x < 0 else f"{x}" for x in RUNGS_MV))

    # set both pull-ups of a measured cell from its own delvto
    def put(cell, delta_expr):
        r, c = cell
        return [f"let dv = own_l_{r}_{c} - ({delta_expr}) * 1e-3", "alter " + DEVICE.format(r=r, c=c, side="xpl") + " = $&dv",
                f"let dv = own_r_{r}_{c}", "alter " + DEVICE.format(r=r, c=c, side="xpr") + " = $&dv"]

    def run(number, cells):
        out = [f"tran 1n {tstop:.4e} 0 20n", "let tsample = -1", f"meas tran tsample when v(vdda)={vsample:.4f} rise=1",
               "let vok = -1", "meas tran vok find v(pwr_ok) at=$&tsample",
               "let np = length(time)", "let dt = time[1,np-1] - time[0,np-2]", "let inwin = v(win)[1,np-1] gt 0.9",
               "let maxstep = vecmax(dt * inwin) * 1e9", "let nwin = mean(inwin) * (np - 1)",
               "let vclose = -1", "meas tran vclose find v(vdda) when v(win)=0.5 fall=last",
               f'echo "imbalance: run {number} tsample $&tsample pwr_ok $&vok window $&nwin max_step_ns $&maxstep'
               ' close_v $&vclose points $&np"']
        for r, c in cells:
            out += [f"let dcv = {UNSET}", f"let dcell = v(xarr.xr{r}c{c}.q) - v(xarr.xr{r}c{c}.qb)",
                    "meas tran dcv find dcell at=$&tsample", f'echo "imbalance: run {number} cell {r} {c} $&dcv"']
        return out

    # the ladder, named cells at 0
    for o in ORIENTATIONS:
        for cell, delta in zip(ladders[o], RUNGS_MV):
            lines += put(cell, f"{delta}")
        lines += put(NAMED[o], "0")
    lines += run(1, measured)

    # Bracket from the count of ones on each ladder. The named cell's own value at 0 is one end
    # when 0 lies inside the bracket, so the second run puts it at the other end, and a third
    # run is needed only where 0 lies outside. Ends are kept as text, out of reach of the next run.
    lines.append("let third = 0")
    for o in ORIENTATIONS:
        r, c = NAMED[o]
        lines.append(f"let ones_{o} = 0")
        for rl, cl in ladders[o]:
            lines += [f"let dcell = v(xarr.xr{rl}c{cl}.q) - v(xarr.xr{rl}c{cl}.qb)", "let dcv = 0",
                      "meas tran dcv find dcell at=$&tsample", f"let ones_{o} = ones_{o} + (dcv gt 0)"]
        lines += [f"let ilo = ones_{o} - 2", "if ilo lt 0", "  let ilo = 0", "end",
                  f"let ihi = ones_{o} + 1", f"if ihi gt {len(RUNGS_MV) - 1}", f"  let ihi = {len(RUNGS_MV) - 1}", "end",
                  "let lo = rungs[ilo]", "let hi = rungs[ihi]",
                  f'echo "imbalance: bracket {o} $&lo $&hi"',
                  f"let dcell = v(xarr.xr{r}c{c}.q) - v(xarr.xr{r}c{c}.qb)", "let dcv = 0",
                  "meas tran dcv find dcell at=$&tsample",
                  "if dcv gt 0", "  let second = hi", "  let other = lo", "else", "  let second = lo", "  let other = hi", "end",
                  "let third = third + (lo gt 0) + (hi lt 0)",
                  f"set second_{o} = $&second", f"set other_{o} = $&other"]
    lines.append("set third = $&third")
    named = [NAMED[o] for o in ORIENTATIONS]

    # named cells at the other end; then at the first end where 0 was outside the bracket
    lines.append("alter vcount dc = 0")
    for o in ORIENTATIONS:
        lines += put(NAMED[o], f"$second_{o}")
    lines += run(2, named)
    lines.append("if $third gt 0")
    for o in ORIENTATIONS:
        lines += put(NAMED[o], f"$other_{o}")
    lines += run(3, named)
    lines.append("end")

    lines += ["rusage time",
              "shell echo usage: cpu_ticks `cut -d\" \" -f14,15 /proc/$$/stat` peak `grep VmHWM /proc/$$/status`",
              ".endc", ".end", ""]
    return "\n".join(lines)


def number(word):
    try:
        value = float(word)
    except ValueError:
        return math.nan
    return value


def parse(text, vdd, cap_ns, start_v):
    """{run: {(r, c): 1 or 0}} and {orientation: (low, high)} from the session's lines. Fails on a
    missing or garbled line, a cell undecided at the sample, a sample after PWR_OK, a step above
    the cap while the cells decide, or cells deciding less than 0.2 V above the window's start."""
    runs = {}
    for run, tsample, ok, window, step, close in re.findall(
            r"(?m)^imbalance: run (\d) tsample (\S+) pwr_ok (\S+) window (\S+) max_step_ns (\S+) close_v (\S+)", text):
        tsample, ok, window, step, close = (number(x) for x in (tsample, ok, window, step, close))
        if not all(math.isfinite(x) for x in (tsample, ok, window, step, close)) or tsample <= 0 or ok < 0:
            raise SearchFailed(f"run {run}: no sample (VDDA never reached 90 % of VDD)")
        if close < start_v + 0.2:
            raise SearchFailed(f"run {run}: the cells decided at {close:.2f} V of VDDA, too near the window's start")
        if ok > vdd / 2:
            raise SearchFailed(f"run {run}: PWR_OK was already high at the sample")
        if window < 100:
            raise SearchFailed(f"run {run}: only {window:.0f} steps while the cells decided")
        if step > cap_ns * 1.001:
            raise SearchFailed(f"run {run}: a step of {step:.2f} ns while the cells decided (cap {cap_ns} ns)")
        runs[int(run)] = {}
    for run, r, c, dq in re.findall(r"(?m)^imbalance: run (\d) cell (\d+) (\d+) (\S+)\s*$", text):
        value = number(dq)
        if int(run) not in runs:
            raise SearchFailed(f"run {run}: cell lines without the run's line")
        if not math.isfinite(value) or abs(value) > 1.5 * vdd:
            raise SearchFailed(f"run {run}: cell {r} {c}: no value in {dq!r}")
        if abs(value) < 0.4 * vdd:
            raise SearchFailed(f"run {run}: cell {r} {c} undecided at the sample ({value:.3f} V)")
        runs[int(run)][(int(r), int(c))] = int(value > 0)
    chosen = {}
    for o, low, high in re.findall(r"(?m)^imbalance: bracket (\S+) (\S+) (\S+)\s*$", text):
        chosen[o] = (number(low), number(high))
    return runs, chosen


def ends(low, high, own):
    """The named cell's offsets in the second and third runs, from the widened bracket and its own
    value at 0, and whether the third run is needed (0 outside the bracket)."""
    second, other = (high, low) if own else (low, high)
    return second, other, not low <= 0 <= high


def figures(runs, chosen):
    """{orientation: mV} from the ladder (run 1) and the named cell's points (runs 1 to 3)."""
    for run in (1, 2):
        if run not in runs:
            raise SearchFailed(f"run {run} printed nothing")
    found, plan = {}, {}
    for o in ORIENTATIONS:
        ladder, named = ladder_cells(o), NAMED[o]
        if missing := [cell for cell in ladder + [named] if cell not in runs[1]]:
            raise SearchFailed(f"{o}: {len(missing)} cells printed nothing in the ladder, first {missing[0]}")
        points = [(delta, runs[1][cell]) for cell, delta in zip(ladder, RUNGS_MV)]
        try:
            bracket(points)
        except SearchFailed as error:
            raise SearchFailed(f"{o} ladder: {error}") from None
        low, high = widened(sum(value for _, value in points))
        if chosen.get(o) != (low, high):
            raise SearchFailed(f"{o}: the session bracketed {chosen.get(o)}, the ladder gives {(low, high)}")
        plan[o] = ends(low, high, runs[1][named])
    if any(third for _, _, third in plan.values()) != (3 in runs):
        raise SearchFailed("the third run " + ("ran without need" if 3 in runs else "is missing"))
    for o, (second, other, _) in plan.items():
        named = NAMED[o]
        own = [(0.0, runs[1][named])]
        for run, delta in ((2, second), (3, other)):
            if run in runs:
                if named not in runs[run]:
                    raise SearchFailed(f"{o}: the named cell {named} printed nothing in run {run}")
                own.append((delta, runs[run][named]))
        try:
            found[o] = trip(own)
        except SearchFailed as error:
            raise SearchFailed(f"{o} named cell {named}: {error}") from None
    return found


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    rsel = float(os.environ.get("SIGNOFF_RSEL", "0"))
    temp = float(os.environ["SIGNOFF_TEMP"])
    cap_ns, start_v = step_cap_ns(temp, rsel), window_start_v(temp)
    tstop = 14e-6 if rsel > 0.5 else 6e-6
    path = folder / "search.sp"
    path.write_text(deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vdd, tstop, cap_ns, start_v))
    print(f"imbalance: one session of two or three transients, step cap {cap_ns} ns from {start_v} V of VDDA"
          " until the cells decide", file=sys.stderr)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "search.log").write_text(log)
    try:
        if done.returncode or re.search(r"(?m)^(Error|.*simulation\(s\) aborted|.*Timestep too small)", log):
            raise SearchFailed(f"ngspice failed; see {folder / 'search.log'}")
        runs, chosen = parse(log, vdd, cap_ns, start_v)
        found = figures(runs, chosen)
        largest, smallest = extremes(found)
    except SearchFailed as error:
        print(f"imbalance: {error}", file=sys.stderr)
        return 1
    for line in re.findall(r"(?m)^(imbalance: run \d tsample.*|usage: .*)$", log):
        print(line, file=sys.stderr)
    for o, mv in found.items():
        print(f"b_{o}_mv = {mv:.4f}")
    print(f"max_mv = {largest:.4f}")
    print(f"min_mv = {smallest:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
