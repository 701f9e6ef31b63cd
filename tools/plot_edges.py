#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_edges.py  clk, ramps and pins through an edges sequence
# ------------------------------------------------------------------------------

import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "python"))
from jujrc import clock  # noqa: E402

NAMES = ["clk", "en", "range", "ramp_a", "ramp_b"]

# whole sequence, then the range change and the disable with the re-enable,
# each placed from the first fall of its pin
WINDOWS = [("sequence 2", None, 0.0, None),
           ("range high to low while running", "range", -0.15e-6, 0.75e-6),
           ("disable in a high pulse, range set high, re-enable after 200 ns", "en", -0.2e-6, 1.5e-6)]


def first_fall(time, values, name):
    found = clock.crossings(time, values, 0.5 * max(values), False)
    if not found:
        raise clock.ClockError(f"{name} never falls")
    return found[0]


def main(run, target):
    time, columns = clock.read_waveform(f"{run}/edges_ramps.txt", NAMES)
    figure, axes = plt.subplots(len(WINDOWS), 1, figsize=(7, 6.5), dpi=100)
    for axis, (title, pin, offset, length) in zip(axes, WINDOWS):
        start = first_fall(time, columns[pin], pin) + offset if pin else offset
        stop = start + length if length else time[-1]
        index = [k for k, t in enumerate(time) if start <= t <= stop]
        t = [1e6 * time[k] for k in index]
        for name, shift in (("en", 2.2), ("range", 4.4), ("clk", 0.0)):
            axis.plot(t, [columns[name][k] + shift for k in index], label=name, linewidth=0.8)
        for name in ("ramp_a", "ramp_b"):
            axis.plot(t, [columns[name][k] for k in index], label=name, linewidth=0.8)
        axis.set_title(f"jujrc at tt, code 16: {title}", fontsize=9)
        axis.set_xlabel("time (us)", fontsize=8)
        axis.set_ylabel("V, pins offset", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.legend(fontsize=6, loc="upper right", ncol=5)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
