"""Plot one channel cycle from the channel bench's wrdata file."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

TRACES = ["anode", "pass", "quench gate", "reset (Q3)", "count"]


def read_wrdata(path, traces):
    # wrdata writes a time column before every vector
    table = np.loadtxt(path)
    if table.ndim != 2 or table.shape[1] != 2 * traces:
        raise ValueError(f"{path}: expected {2 * traces} columns, found {table.shape}")
    return table[:, 0], table[:, 1::2]


def main(source, target, start_ns="28", stop_ns="48"):
    time, values = read_wrdata(source, len(TRACES))
    shown = (time >= float(start_ns) * 1e-9) & (time <= float(stop_ns) * 1e-9)
    time, values = time[shown], values[shown]
    figure, axes = plt.subplots(len(TRACES), 1, sharex=True, figsize=(6, 6))
    for axis, trace, label in zip(axes, values.T, TRACES):
        axis.plot(time * 1e9, trace, linewidth=1)
        axis.set_ylabel(f"{label} (V)", fontsize=7)
        axis.tick_params(labelsize=7)
    axes[-1].set_xlabel("time (ns)")
    figure.tight_layout()
    figure.savefig(target, dpi=90)


if __name__ == "__main__":
    main(*sys.argv[1:5])
