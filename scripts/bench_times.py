#!/usr/bin/env python3
"""Run time of each bench and check in a signoff output folder, from its logs' times.

Usage: bench_times.py OUTPUT_FOLDER
Each ngspice run is one thread, so a run's wall time is its CPU time."""

import os
import sys

class TimesError(Exception):
    pass


def log_seconds(folder, name):
    """Seconds between NAME.log.cmd, written when a step starts, and the last write of NAME.log."""
    start = os.path.join(folder, name + ".log.cmd")
    end = os.path.join(folder, name + ".log")
    if not os.path.exists(end):
        raise TimesError(f"{folder} has {name}.log.cmd but no {name}.log")
    seconds = os.path.getmtime(end) - os.path.getmtime(start)
    if seconds < 0:
        raise TimesError(f"{folder}: {name}.log is older than {name}.log.cmd")
    return seconds


def group_of(relative):
    """A bench's name for a run under spec/, with the fault folder ahead of it if any;
    otherwise the first two folders (a check or a fault)."""
    parts = [part for part in relative.split(os.sep) if part != "."]
    if "spec" in parts and parts.index("spec") + 1 < len(parts):
        index = parts.index("spec")
        return "/".join(parts[:index] + [parts[index + 1]])
    return "/".join(parts[:2]) or "."


def collect(root):
    if not os.path.isdir(root):
        raise TimesError(f"{root} is not a folder")
    totals = {}
    for folder, _, files in os.walk(root):
        for name in sorted(files):
            if not name.endswith(".log.cmd"):
                continue
            seconds = log_seconds(folder, name[:-len(".log.cmd")])
            group = group_of(os.path.relpath(folder, root))
            count, total, longest = totals.get(group, (0, 0.0, 0.0))
            totals[group] = (count + 1, total + seconds, max(longest, seconds))
    if not totals:
        raise TimesError(f"{root} holds no run logs")
    return totals


def main(argv):
    if len(argv) != 1:
        raise TimesError("usage: bench_times.py OUTPUT_FOLDER")
    totals = collect(argv[0])
    print(f"{'bench or check':40} {'runs':>5} {'CPU min':>8} {'longest min':>12}")
    for bench in sorted(totals, key=lambda name: -totals[name][1]):
        count, total, longest = totals[bench]
        print(f"{bench:40} {count:5d} {total / 60:8.1f} {longest / 60:12.1f}")
    print(f"{'all':40} {sum(c for c, _, _ in totals.values()):5d} "
          f"{sum(t for _, t, _ in totals.values()) / 60:8.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except TimesError as error:
        print(f"bench_times: {error}", file=sys.stderr)
        sys.exit(2)
