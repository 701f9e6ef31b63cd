#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# startup_post.py  figures of the start-up bench
# ------------------------------------------------------------------------------

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "python"))

from jujrc import clock  # noqa: E402

SETTLE_BAND = 0.01
TOLERANCE_LOW = 0.05


def main():
    run = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    supply = float(os.environ["SIGNOFF_VDD"])
    time, columns = clock.read_waveform(str(run / "startup.txt"), ["vdd", "clk", "fb"])

    up = clock.crossings(time, columns["vdd"], 0.9 * supply, True)
    if len(up) != 1:
        raise clock.ClockError(f"the supply crosses 90 % {len(up)} times")
    start = up[0]

    # the string current is v(fb) over a fixed string, so fb settles with it
    settle = clock.settling_time(time, columns["fb"], start, SETTLE_BAND)
    rises, falls = clock.edges(time, columns["clk"], supply)
    delay, _ = clock.first_valid(rises, falls, start, TOLERANCE_LOW)
    print(f"settle_us = {settle * 1e6:.6g}")
    print(f"first_valid_us = {delay * 1e6:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (clock.ClockError, KeyError, ValueError) as error:
        print(f"start-up figures failed: {error}", file=sys.stderr)
        sys.exit(1)
