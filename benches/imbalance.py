#!/usr/bin/env python3
"""imbalance: systematic imbalance of the bitcell in the array, one figure a mirror orientation.

A trim search with two transients at the corner (no mismatch): the header ramps the array at
RSEL, as in the macro. In the first, a ladder of delvto steps is put on the Q-side pull-up
(xpl) of 25 interior cells of each orientation; the step at which the cell's power-up value
turns from 1 to 0 is its systematic imbalance, in mV of equivalent PMOS delvto (positive: the
cell favours Q = 1 by that much). The confirming transient puts a finer ladder (0.05 mV) across
the bracket found and refines it. Each step is added to the device's own delvto, read back
first (R2 of the plan's review); a higher threshold magnitude is a more negative delvto.

Orientation of cell (r, c) in the layout: R0 even/even, MY odd c, MX odd r, R180 odd/odd
(cells/gen_puf_array.py). Interior cells only (rows and columns 1 to 14).

Runs in $SIGNOFF_DIR with $SIGNOFF_HEADER and $SIGNOFF_NETLIST; prints max_mv, min_mv and
b_<orientation>_mv. Exits non-zero when a simulation fails, a line is missing, or a ladder
does not switch exactly once.
"""
import math
import os
import pathlib
import re
import subprocess
import sys

ORIENTATIONS = {"R0": (0, 0), "MY": (0, 1), "MX": (1, 0), "R180": (1, 1)}
COARSE_MV = [-10, -8, -6, -5] + [x / 2 for x in range(-8, 9)] + [5, 6, 8, 10]
FINE_STEPS = 11                                   # across the coarse bracket, ends included
DEVICE = "@m.xarr.xr{r}c{c}.xpl.msky130_fd_pr__pfet_01v8[delvto]"


class SearchFailed(Exception):
    pass


def interior(orientation):
    dr, dc = ORIENTATIONS[orientation]
    return [(r, c) for r in range(1, 15) for c in range(1, 15) if r % 2 == dr and c % 2 == dc]


def bracket(points):
    """points: [(delta_mv, value)], value 1 or 0. (last delta giving 1, first giving 0). Fails
    unless the values, in order of delta, are 1s then 0s with both present."""
    ordered = sorted(points)
    values = [value for _, value in ordered]
    if not values or values[0] != 1 or values[-1] != 0:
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


def extremes(found):
    """(largest, smallest) of {orientation: mV}."""
    if len(found) != len(ORIENTATIONS):
        raise SearchFailed(f"orientations measured: {sorted(found)}")
    return max(found.values()), min(found.values())


def deck(ladders, header, netlist, tstop):
    """ladders: {(r, c): delta_mv}."""
    lines = [f"* imbalance ladder, {len(ladders)} cells", f'.include "{header}"', f'.include "{netlist}"',
             "vvdd vdd 0 {vdd}",
             "vpen pwr_en_s 0 pwl(0 0 200n 0 200.2n {vdd})", "rpen pwr_en_s pwr_en 100",
             "vrs rsel_s 0 {rsel*vdd}", "rrs rsel_s rsel 100",
             "xhdr vdd vdda pwr_en rsel pwr_ok vdd 0 header", "cok pwr_ok 0 10f", "vpch pch_b 0 0",
             "xarr " + " ".join("0" for _ in range(16)) + " " + " ".join(f"bl{c}" for c in range(16)),
             "+ " + " ".join(f"blb{c}" for c in range(16)) + " pch_b vdda 0 puf_array",
             ".save v(vdda) " + " ".join(f"v(xarr.xr{r}c{c}.q) v(xarr.xr{r}c{c}.qb)" for r, c in ladders),
             ".options klu", ".control"]
    for (r, c), delta in ladders.items():
        device = DEVICE.format(r=r, c=c)
        lines += [f"let dv = {device} - {delta * 1e-3:.6e}", f"alter {device} = $&dv"]
    lines += [f"tran 2n {tstop:.4e}", "rusage time", "rusage tranpoints", f"meas tran vaend find v(vdda) at={tstop - 10e-9:.4e}", 'echo "ladder: vdda $&vaend"']
    for r, c in ladders:
        lines += [f"let dcell = v(xarr.xr{r}c{c}.q) - v(xarr.xr{r}c{c}.qb)",
                  f"meas tran dcv find dcell at={tstop - 10e-9:.4e}",
                  f'echo "ladder: cell {r} {c} $&dcv"']
    return "\n".join(lines + [".endc", ".end", ""])


def read_cells(text, wanted):
    """{(r, c): 1 or 0} from the 'ladder: cell R C DQ' lines; every wanted cell must be there."""
    found = {}
    for r, c, dq in re.findall(r"(?m)^ladder: cell (\d+) (\d+) (\S+)\s*$", text):
        try:
            value = float(dq)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise SearchFailed(f"cell {r} {c}: no number in {dq!r}")
        found[(int(r), int(c))] = int(value > 0)
    if missing := [key for key in wanted if key not in found]:
        raise SearchFailed(f"{len(missing)} ladder cells printed nothing, first {missing[0]}")
    vdda = re.search(r"(?m)^ladder: vdda (\S+)\s*$", text)
    if not vdda or float(vdda[1]) < 0.85 * float(os.environ["SIGNOFF_VDD"]):
        raise SearchFailed("the ramp did not finish before the sample")
    return found


def simulate(ladders, name, folder, tstop):
    path = folder / f"{name}.sp"
    path.write_text(deck(ladders, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], tstop))
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=3600)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode or re.search(r"(?m)^(Error|.*simulation\(s\) aborted|.*Timestep too small)", done.stdout + done.stderr):
        raise SearchFailed(f"ngspice failed on {name}; see {folder / (name + '.log')}")
    return read_cells(done.stdout, ladders)


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    tstop = 14e-6 if float(os.environ.get("SIGNOFF_RSEL", "0")) > 0.5 else 6e-6
    try:
        coarse = {cell: delta for orientation in ORIENTATIONS for cell, delta in zip(interior(orientation), COARSE_MV)}
        first = simulate(coarse, "coarse", folder, tstop)
        rough = {o: bracket([(coarse[cell], first[cell]) for cell in interior(o)[:len(COARSE_MV)]]) for o in ORIENTATIONS}
        fine = {cell: low + (high - low) * k / (FINE_STEPS - 1) for o, (low, high) in rough.items()
                for k, cell in enumerate(interior(o)[len(COARSE_MV):len(COARSE_MV) + FINE_STEPS])}
        second = simulate(fine, "confirm", folder, tstop)
        found = {}
        for o in ORIENTATIONS:
            cells = interior(o)[len(COARSE_MV):len(COARSE_MV) + FINE_STEPS]
            found[o] = trip([(fine[cell], second[cell]) for cell in cells])
        largest, smallest = extremes(found)
    except SearchFailed as error:
        print(f"imbalance: {error}", file=sys.stderr)
        return 1
    for o, mv in found.items():
        print(f"b_{o}_mv = {mv:.4f}")
    print(f"max_mv = {largest:.4f}")
    print(f"min_mv = {smallest:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
