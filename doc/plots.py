#!/usr/bin/env python3
# Datasheet plots from the benches' wrdata files
import argparse
import pathlib
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
CORNERS = {
    "tt": "tt 1.8 V 27 C",
    "ss": "ss 1.62 V -40 C",
    "ff": "ff 1.98 V -40 C",
    "sf": "sf 1.98 V 85 C",
    "fs": "fs 1.62 V -40 C",
}
COLORS = {"tt": "black", "ss": "tab:blue", "ff": "tab:red", "sf": "tab:green", "fs": "tab:orange"}
COLUMN = ["GCLK", "WL3", "WL12", "PCH_B", "SAE", "BL", "BLB", "Q", "cell 3 Q", "cell 12 Q", "WEN"]
MACRO = ["CLK", "CE", "WE", "A0", "A1", "A2", "A3", "WEN", "WL5", "PCH_B", "SAE", "BL0", "BLB0", "Q0",
         "cell Q", "cell QB", "VDDA"]
MACRO_ROW = 5
MACRO_RUN = "tt_rsel_0.0_waves_1.0_sample_1"


def pyplot():
    # Import matplotlib only to draw, so that the tests of the parsing run without it.
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    return plt


def load(path, names):
    if not path.is_file():
        raise SystemExit(f"plots: {path} is missing (run `make plots`)")
    try:
        data = np.loadtxt(path)
    except ValueError as error:
        raise SystemExit(f"{path}: not a wrdata table ({error})") from None
    if data.ndim != 2 or data.shape[1] != 2 * len(names):
        raise SystemExit(f"{path}: expected {2 * len(names)} columns, found {data.shape}")
    return data[:, 0], {name: data[:, 2 * k + 1] for k, name in enumerate(names)}


def run_folder(runs, bench, corner, suffix=""):
    return runs / bench / "spec" / bench / f"{corner}{suffix}"


def rising_edges(t, v, level):
    above = v > level
    k = np.nonzero(~above[:-1] & above[1:])[0]
    return t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def access_cycle(t, v, row, write):
    """Start and end of the first clock cycle that captures an access of row (a write if write)."""
    level = np.max(v["CLK"]) / 2
    edges = rising_edges(t, v["CLK"], level)

    # Sample the sequencer's outputs at every clock rise, as the macro captures them.
    def bit(name):
        return np.interp(edges, t, v[name]) > level

    address = sum(bit(f"A{k}").astype(int) << k for k in range(4))
    hits = np.nonzero(bit("CE") & (bit("WE") == write) & (address == row))[0]
    hits = hits[hits < len(edges) - 1]
    if len(hits) == 0:
        kind = "write" if write else "read"
        raise SystemExit(f"plots: no {kind} of row {row} between two clock rises in the macro run")
    k = hits[0]
    return edges[k], edges[k + 1]


def powerup(runs):
    folder = run_folder(runs, "powerup", "tt", "_sample_1")
    t, v = load(folder / "pu.txt", ["VDDA", "PWR_OK", "cell 0,0 Q", "cell 0,0 QB", "cell 0,1 Q", "cell 0,1 QB"])
    plt = pyplot()
    fig, ax = plt.subplots(figsize=(6, 3.2), dpi=100)
    for name, trace in v.items():
        ax.plot(t * 1e6, trace, label=name, lw=1.2 if name in ("VDDA", "PWR_OK") else 0.9)
    ax.set_xlabel("time (us)")
    ax.set_ylabel("V")
    ax.set_title("power-up through the header, tt 1.8 V 27 C, fast ramp, sample 1 (schematic)", fontsize=8)
    ax.legend(fontsize=7, ncol=2)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(HERE / "powerup.png")


def read(runs):
    t, v = load(run_folder(runs, "column", "tt") / "col.txt", COLUMN)
    ns = t * 1e9
    plt = pyplot()
    fig, axes = plt.subplots(3, 1, figsize=(6, 5.2), dpi=100, sharex=True)
    for name in ("GCLK", "WL3", "WL12", "PCH_B", "SAE", "WEN"):
        axes[0].plot(ns, v[name], label=name, lw=0.9)
    for name in ("BL", "BLB", "cell 3 Q", "cell 12 Q"):
        axes[1].plot(ns, v[name], label=name, lw=0.9)
    axes[2].plot(ns, v["Q"], label="Q (sense output)")
    for ax in axes:
        ax.legend(fontsize=6, loc="upper right", ncol=3)
        ax.set_ylabel("V")
        ax.grid(alpha=0.3)
    axes[2].set_xlabel("time (ns)")
    axes[0].set_title("one column at 50 MHz timing: reads, two writes, read-back; tt 1.8 V 27 C (schematic)", fontsize=8)
    fig.tight_layout()
    fig.savefig(HERE / "read.png")


def corner_panels(titles, xlabel, suptitle, name, draw):
    plt = pyplot()
    fig, axes = plt.subplots(1, 2, figsize=(7, 3.2), dpi=100, sharey=True)
    for corner, label in CORNERS.items():
        draw(axes, corner, dict(color=COLORS[corner], lw=1.0, label=label), dict(color=COLORS[corner], lw=0.8, ls="--"))
    for ax, title in zip(axes, titles):
        ax.set_title(title, fontsize=8)
        ax.set_xlabel(xlabel)
        ax.grid(alpha=0.3)
    axes[0].set_ylabel("V")
    axes[1].legend(fontsize=6, loc="center right")
    fig.suptitle(suptitle, fontsize=8)
    fig.tight_layout()
    fig.savefig(HERE / name)


def ramp(runs):
    def draw(axes, corner, solid, dashed):
        for ax, rsel in zip(axes, (0, 1)):
            t, v = load(run_folder(runs, "ramp", corner, f"_rsel_{rsel}.0") / "ramp.txt", ["VDDA", "PWR_OK", "PWR_EN"])
            ax.plot(t * 1e6, v["VDDA"], **solid)
            ax.plot(t * 1e6, v["PWR_OK"], **dashed)

    titles = [f"{setting} setting (rsel={rsel}): VDDA solid, PWR_OK dashed" for rsel, setting in ((0, "fast"), (1, "slow"))]
    corner_panels(titles, "time (us)", "header ramp into the array, five corners, no mismatch (schematic)", "ramp.png", draw)


def column(runs):
    # Take the write of 1 into row 3 (cycle from 62 ns) and its read-back (from 122 ns).
    def draw(axes, corner, solid, dashed):
        t, v = load(run_folder(runs, "column", corner) / "col.txt", COLUMN)
        ns = t * 1e9
        write = (ns >= 62) & (ns <= 70)
        axes[0].plot(ns[write] - 62, v["cell 3 Q"][write], **solid)
        axes[0].plot(ns[write] - 62, v["BLB"][write], **dashed)
        reading = (ns >= 122) & (ns <= 130)
        axes[1].plot(ns[reading] - 122, v["Q"][reading], **solid)
        axes[1].plot(ns[reading] - 122, v["BLB"][reading], **dashed)

    titles = ["write 1 into row 3: cell Q solid, BLB dashed", "read row 3 back: sense output Q solid, BLB dashed"]
    corner_panels(titles, "time from GCLK rise (ns)", "one column at 50 MHz timing, five corners (schematic)", "column.png", draw)


def cycle_panels(t, v, start, end, groups, title, name):
    # Show the cycle from 2 ns before its capturing clock rise to the next rise.
    window = (t >= start - 2e-9) & (t <= end)
    ns = (t[window] - start) * 1e9
    plt = pyplot()
    fig, axes = plt.subplots(len(groups), 1, figsize=(6, 5.2), dpi=100, sharex=True)
    for ax, group in zip(axes, groups):
        for label, trace in group.items():
            ax.plot(ns, v[trace][window], label=label, lw=0.9)
        ax.legend(fontsize=6, loc="best", ncol=4)
        ax.set_ylabel("V")
        ax.grid(alpha=0.3)
    axes[-1].set_xlabel("time from the capturing CLK rise (ns)")
    axes[0].set_title(title, fontsize=8)
    fig.tight_layout()
    fig.savefig(HERE / name)


def macro_waves(runs):
    return load(run_folder(runs, "macro", MACRO_RUN) / "waves.txt", MACRO)


def macro_read(runs):
    t, v = macro_waves(runs)
    start, end = access_cycle(t, v, MACRO_ROW, write=False)
    print(f"plots: read of row {MACRO_ROW} captured at {start * 1e9:.1f} ns", flush=True)
    groups = [
        {"CLK": "CLK", f"WL{MACRO_ROW}": "WL5", "PCH_B": "PCH_B", "SAE": "SAE"},
        {"BL0": "BL0", "BLB0": "BLB0", "VDDA": "VDDA"},
        {"Q0 (sense output)": "Q0"},
    ]
    title = (f"whole macro, power-up read-out: read of row {MACRO_ROW}, column 0, sequencer at 50 MHz\n"
             "tt 1.8 V 27 C, fast ramp, sample 1 (schematic)")
    cycle_panels(t, v, start, end, groups, title, "macro_read.png")


def macro_write(runs):
    t, v = macro_waves(runs)
    start, end = access_cycle(t, v, MACRO_ROW, write=True)
    print(f"plots: complement write of row {MACRO_ROW} captured at {start * 1e9:.1f} ns", flush=True)
    groups = [
        {"CLK": "CLK", "WE": "WE", "WEN": "WEN", f"WL{MACRO_ROW}": "WL5"},
        {"BL0": "BL0", "BLB0": "BLB0"},
        {f"cell ({MACRO_ROW},0) Q": "cell Q", f"cell ({MACRO_ROW},0) QB": "cell QB"},
    ]
    title = (f"whole macro, complement: write of row {MACRO_ROW}, column 0, sequencer at 50 MHz\n"
             "tt 1.8 V 27 C, fast ramp, sample 1 (schematic)")
    cycle_panels(t, v, start, end, groups, title, "macro_write.png")


PLOTS = {"powerup": powerup, "read": read, "ramp": ramp, "column": column,
         "macro_read": macro_read, "macro_write": macro_write}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet's plots from signoff sim runs.")
    parser.add_argument("--runs", default="build/plots", help="folder holding one --out folder a bench")
    parser.add_argument("plots", nargs="*", help=f"some of {', '.join(PLOTS)} (default: all)")
    args = parser.parse_args(argv)
    unknown = [name for name in args.plots if name not in PLOTS]
    if unknown:
        parser.error(f"unknown plot {', '.join(unknown)}")
    runs = pathlib.Path(args.runs)
    for name in args.plots or PLOTS:
        print(f"plots: drawing doc/{name}.png", flush=True)
        PLOTS[name](runs)
    return 0


if __name__ == "__main__":
    sys.exit(main())
