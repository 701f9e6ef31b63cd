#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# osc_post.py  figures of the whole-oscillator bench
# ------------------------------------------------------------------------------

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "python"))

from jujrc import clock  # noqa: E402

NAMES = ["clk", "en", "idd", "ramp_a", "ramp_b"]
TOLERANCE = {"low": 0.05, "high": 0.08}
IDD_PERIODS = 16


def main():
    run = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    supply = float(os.environ["SIGNOFF_VDD"])

    figures = {}
    counts = []
    for name in ("low", "high"):
        time, columns = clock.read_waveform(str(run / f"osc_{name}.txt"), NAMES)
        enables = clock.crossings(time, columns["en"], 0.5 * supply, True)
        if len(enables) != 1:
            raise clock.ClockError(f"{name} range: en rises {len(enables)} times")
        rises, falls = clock.edges(time, columns["clk"], supply)
        clean, mean = clock.clean_periods(rises, falls)
        delay, _ = clock.first_valid(rises, falls, enables[0], TOLERANCE[name])
        duties = [d for _, _, d in clock.periods(rises, falls)[-IDD_PERIODS:]]
        if any(d is None for d in duties):
            raise clock.ClockError(f"{name} range: a period without one falling edge")
        counts.append(clean)
        figures[f"clean_{name}"] = clean
        figures[f"f_{name}_mhz"] = 1e-6 / mean
        figures[f"duty_{name}_pct"] = 100.0 * sum(duties) / len(duties)
        figures[f"first_valid_{name}_us"] = delay * 1e6
        idd = [-i for i in columns["idd"]]
        figures[f"idd_{name}_ua"] = 1e6 * clock.mean_over_periods(time, idd, rises, IDD_PERIODS)
    figures["clean_periods"] = clock.lowest(counts)

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (clock.ClockError, KeyError, ValueError) as error:
        print(f"osc figures failed: {error}", file=sys.stderr)
        sys.exit(1)
