#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# ci_cost.py  core-minutes of simulation in signoff run folders
# ------------------------------------------------------------------------------

import argparse
import collections
import pathlib
import sys


# Each run folder is one ngspice job on one core. Its time is taken from the
# first to the last change of a file in it, so a folder that was copied or
# touched later reads long.
def run_minutes(folder):
    stamps = [path.stat().st_mtime for path in folder.rglob("*") if path.is_file()]
    if len(stamps) < 2:
        return None
    return (max(stamps) - min(stamps)) / 60.0


def run_folders(root):
    """(group, bench, folder) of every folder that holds a simulator log;
    the group is the path above the bench, so fault copies count apart."""
    folders = sorted({log.parent for log in list(root.rglob("run.log")) + list(root.rglob("command.log"))})
    # a fault's folder holds a whole signoff run of its own, whose runs count apart
    parents = {folder for folder in folders for other in folders if other != folder and folder in other.parents}
    for run in folders:
        if run in parents:
            continue
        bench = run.parent
        group = bench.parent.relative_to(root)
        yield str(group), bench.name, run


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("root", help="build/signoff, or a folder of signoff sim outputs")
    args = parser.parse_args()
    root = pathlib.Path(args.root)
    if not root.is_dir():
        print(f"{root}: no such folder", file=sys.stderr)
        return 1

    totals = collections.defaultdict(lambda: [0, 0.0, 0.0])
    unread = 0
    for config, bench, run in run_folders(root):
        minutes = run_minutes(run)
        if minutes is None:
            unread += 1
            continue
        entry = totals[(config, bench)]
        entry[0] += 1
        entry[1] += minutes
        entry[2] = max(entry[2], minutes)
    if not totals:
        print(f"{root}: no run folders", file=sys.stderr)
        return 1

    print(f"{'group':40s} {'bench':16s} {'runs':>5s} {'core-min':>9s} {'longest':>8s}")
    for (config, bench), (runs, minutes, longest) in sorted(totals.items()):
        print(f"{config:40s} {bench:16s} {runs:5d} {minutes:9.1f} {longest:8.1f}")
    print(f"{'total':57s} {sum(e[0] for e in totals.values()):5d} "
          f"{sum(e[1] for e in totals.values()):9.1f}")
    if unread:
        print(f"{unread} run folders hold fewer than two files and are not counted", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
