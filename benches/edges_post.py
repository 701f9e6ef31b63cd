#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# edges_post.py  figures of the edges bench
# ------------------------------------------------------------------------------

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "python"))

from jujrc import clock, edges  # noqa: E402


def main():
    run = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    time, columns = clock.read_waveform(str(run / "edges.txt"), edges.NAMES)
    figures = edges.figures(time, columns)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (clock.ClockError, KeyError, ValueError) as error:
        print(f"edges figures failed: {error}", file=sys.stderr)
        sys.exit(1)
