#!/usr/bin/env python3
"""Draws the datasheet's plots from a macro bench run at typical (schematic):
doc/powerup.png (VDDA and PWR_OK through the first power-up) and doc/read.png (the first read
cycles: CLK, WL0, PCH_B, SAE, BL0/BLB0 and Q0).

    python3 doc/plots.py RUN_FOLDER    e.g. build/signoff/subpuf/spec/macro/tt_rsel_0.0_sample_1
The folder holds waves.txt, written by benches/macro.sp (wrdata: time and value of each vector).
"""
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

NAMES = ["vdda", "pwr_ok", "clk", "wl0", "sae", "pch_b", "bl0", "blb0", "q0"]


def load(folder):
    data = np.loadtxt(pathlib.Path(folder) / "waves.txt")
    if data.ndim != 2 or data.shape[1] != 2 * len(NAMES):
        raise SystemExit(f"waves.txt: expected {2 * len(NAMES)} columns, found {data.shape}")
    return data[:, 0], {name: data[:, 2 * k + 1] for k, name in enumerate(NAMES)}


def main(folder):
    t, v = load(folder)
    here = pathlib.Path(__file__).resolve().parent
    us = t * 1e6
    end = np.argmax(v["clk"] > 0.9) if (v["clk"] > 0.9).any() else len(t) - 1
    ok = np.nonzero(v["pwr_ok"] > 0.9)[0]
    stop = min(len(t) - 1, ok[0] + int(0.5 * len(t) / max(us[-1], 1e-9))) if len(ok) else len(t) - 1
    fig, ax = plt.subplots(figsize=(6, 3.2), dpi=100)
    ax.plot(us[:stop], v["vdda"][:stop], label="VDDA")
    ax.plot(us[:stop], v["pwr_ok"][:stop], label="PWR_OK")
    ax.set_xlabel("time (us)")
    ax.set_ylabel("V")
    ax.set_title("subpuf power-up, tt 1.8 V 27 C, fast ramp (schematic, macro bench)", fontsize=9)
    ax.legend(fontsize=8)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(here / "powerup.png")
    # the first read cycles after the clock resumes: 6 cycles from the first WL pulse
    first = np.nonzero(v["wl0"] > 0.9)[0]
    if not len(first):
        raise SystemExit("no wordline pulse in waves.txt")
    t0 = t[first[0]] - 5e-9
    window = (t >= t0) & (t <= t0 + 60e-9)
    ns = (t[window] - t0) * 1e9
    fig, axes = plt.subplots(3, 1, figsize=(6, 5), dpi=100, sharex=True)
    for name in ("clk", "wl0", "pch_b", "sae"):
        axes[0].plot(ns, v[name][window], label=name.upper())
    axes[1].plot(ns, v["bl0"][window], label="BL0")
    axes[1].plot(ns, v["blb0"][window], label="BLB0")
    axes[2].plot(ns, v["q0"][window], label="Q0")
    for ax in axes:
        ax.legend(fontsize=7, loc="right")
        ax.set_ylabel("V")
        ax.grid(alpha=0.3)
    axes[2].set_xlabel("time (ns)")
    axes[0].set_title("subpuf reads at 50 MHz, tt 1.8 V 27 C (schematic, macro bench)", fontsize=9)
    fig.tight_layout()
    fig.savefig(here / "read.png")
    print(f"wrote {here / 'powerup.png'} and {here / 'read.png'}")


if __name__ == "__main__":
    main(sys.argv[1])
