#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_osc.py  clock and ramps of the typical oscillator run
# ------------------------------------------------------------------------------

import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "python"))
from jujrc import clock  # noqa: E402

NAMES = ["clk", "en", "idd", "ramp_a", "ramp_b"]

# the last 1.5 us of the low range and the last 0.19 us of the high range
WINDOWS = [("low range", "low", 1.5e-6), ("high range", "high", 0.19e-6)]


def window(time, columns, start, length):
    index = [k for k, t in enumerate(time) if start <= t <= start + length]
    return [1e6 * (time[k] - start) for k in index], {n: [columns[n][k] for k in index] for n in NAMES}


def main(run, target):
    figure, axes = plt.subplots(2, 1, figsize=(7, 4.5), dpi=100)
    for axis, (title, name, length) in zip(axes, WINDOWS):
        time, columns = clock.read_waveform(f"{run}/osc_{name}.txt", NAMES)
        t, c = window(time, columns, time[-1] - length, length)
        axis.plot(t, c["clk"], label="clk", linewidth=1)
        axis.plot(t, c["ramp_a"], label="ramp_a", linewidth=1)
        axis.plot(t, c["ramp_b"], label="ramp_b", linewidth=1)
        axis.set_title(f"jujrc at tt, code 16, {title}", fontsize=9)
        axis.set_xlabel("time (us)", fontsize=8)
        axis.set_ylabel("V", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.legend(fontsize=7, loc="upper right")
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
