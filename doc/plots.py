#!/usr/bin/env python3
"""Draws the datasheet's two plots (schematic simulations):
  doc/powerup.png  VDDA, PWR_OK and two cells' nodes through a power-up at the fast ramp,
                   from a run of benches/powerup.sp (its pu.txt);
  doc/read.png     one column at 50 MHz timing: reads, writes, bitlines and the sense output,
                   from a run of benches/column.sp (its col.txt).

    python3 doc/plots.py POWERUP_RUN_FOLDER COLUMN_RUN_FOLDER
e.g. build/signoff/subpuf.sim.powerup/spec/powerup/tt_rsel_0.0_sample_1 and
build/signoff/subpuf.sim.column/spec/column/tt (after `signoff sim signoff/subpuf.toml powerup
--corner tt --samples 2` and `... column --corner tt`). wrdata writes time and value of each vector.
"""
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

HERE = pathlib.Path(__file__).resolve().parent


def load(path, names):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * len(names):
        raise SystemExit(f"{path}: expected {2 * len(names)} columns, found {data.shape}")
    return data[:, 0], {name: data[:, 2 * k + 1] for k, name in enumerate(names)}


def powerup(folder):
    t, v = load(pathlib.Path(folder) / "pu.txt", ["VDDA", "PWR_OK", "cell 0,0 Q", "cell 0,0 QB", "cell 0,1 Q", "cell 0,1 QB"])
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


def read(folder):
    t, v = load(pathlib.Path(folder) / "col.txt", ["GCLK", "WL3", "WL12", "PCH_B", "SAE", "BL", "BLB", "Q", "cell 3 Q", "cell 12 Q", "WEN"])
    ns = t * 1e9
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


if __name__ == "__main__":
    powerup(sys.argv[1])
    read(sys.argv[2])
    print("wrote doc/powerup.png and doc/read.png")
