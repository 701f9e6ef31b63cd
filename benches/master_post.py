#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# master_post.py  figure of the master-shift bench
# ------------------------------------------------------------------------------

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "python"))

from jujrc import clock  # noqa: E402

NAMES = ["clk", "en", "master", "master_static"]
PERIODS = 16


def main():
    run = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    supply = float(os.environ["SIGNOFF_VDD"])
    time, columns = clock.read_waveform(str(run / "master.txt"), NAMES)

    enables = clock.crossings(time, columns["en"], 0.5 * supply, True)
    if len(enables) != 1:
        raise clock.ClockError(f"en rises {len(enables)} times")
    rises, falls = clock.edges(time, columns["clk"], supply)
    clean, _ = clock.clean_periods(rises, falls, PERIODS)
    if clean != PERIODS:
        raise clock.ClockError(f"{clean} clean periods of the last {PERIODS}")

    moving = clock.mean_over_periods(time, columns["master"], rises, PERIODS)
    static = clock.mean_over_periods(time, columns["master_static"], rises, PERIODS)
    print(f"master_shift_pct = {100.0 * (moving / static - 1.0):.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (clock.ClockError, KeyError, ValueError) as error:
        print(f"master figures failed: {error}", file=sys.stderr)
        sys.exit(1)
