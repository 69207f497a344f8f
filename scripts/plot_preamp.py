#!/usr/bin/env python3
"""Plot the comparator's preamp nodes through one decision, from the cmp_wave bench."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

NAMES = ["clk", "xp", "xn", "phase", "lp", "ln"]
BEFORE = 10e-9
AFTER = 120e-9


def load(path):
    table = np.loadtxt(path, ndmin=2)
    if table.shape[1] != 2 * len(NAMES):
        raise SystemExit(f"{path} has {table.shape[1]} columns, {2 * len(NAMES)} expected")
    waves = {name: table[:, 2 * index + 1] for index, name in enumerate(NAMES)}
    waves["time"] = table[:, 0]
    return waves


def second_clock_rise(waves):
    clock = waves["clk"]
    high = clock > clock.max() / 2
    rises = np.nonzero(~high[:-1] & high[1:])[0]
    if len(rises) < 2:
        raise SystemExit("fewer than two clock rises in the file")
    return waves["time"][rises[1]]


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_preamp.py IN.txt OUT.png")
    waves = load(sys.argv[1])
    start = second_clock_rise(waves)
    window = (waves["time"] >= start - BEFORE) & (waves["time"] <= start + AFTER)
    time_ns = (waves["time"][window] - start) * 1e9

    figure, (nodes, split) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True,
                                          gridspec_kw={"height_ratios": [2, 1]})
    nodes.plot(time_ns, waves["clk"][window], color="0.6", linestyle=":", label="clk")
    nodes.plot(time_ns, waves["phase"][window], color="0.4", linestyle="--", label="phase latch")
    nodes.plot(time_ns, waves["xp"][window], label="xp")
    nodes.plot(time_ns, waves["xn"][window], label="xn")
    nodes.plot(time_ns, waves["lp"][window], color="0.2", linewidth=0.8, label="lp")
    nodes.plot(time_ns, waves["ln"][window], color="0.2", linewidth=0.8, linestyle="-.", label="ln")
    nodes.set_ylabel("V")
    nodes.legend(loc="upper right", fontsize=7, ncol=2)
    nodes.set_title("Preamp nodes, +1 mV input, typical corner, schematic (cmp_wave)", fontsize=9)

    split.plot(time_ns, 1e3 * (waves["xp"][window] - waves["xn"][window]), color="C3")
    split.set_ylabel("xp - xn (mV)")
    split.set_xlabel("time from clk rise (ns)")
    split.set_ylim(-40, 40)
    for axis in (nodes, split):
        axis.grid(alpha=0.3)

    figure.tight_layout()
    figure.savefig(sys.argv[2], dpi=90)


if __name__ == "__main__":
    main()
