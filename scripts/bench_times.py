#!/usr/bin/env python3
"""Run time of each bench and check in a signoff output folder, from its logs' times,
or the CPU time of each step of a CI run.

Usage: bench_times.py OUTPUT_FOLDER
       bench_times.py --summary TIMES_FILE --wall SECONDS
Each ngspice run is one thread, so a run's wall time is its CPU time. A times
file holds one line a step, "label user_s system_s wall_s", as GNU time writes it
with -f "label %U %S %e"."""

import os
import subprocess
import sys

class TimesError(Exception):
    pass


def birth_time(path):
    """When a file was made, or None where the file system does not keep it."""
    try:
        done = subprocess.run(["stat", "-c", "%.9W", path], capture_output=True, text=True, check=True)
        value = float(done.stdout.strip())
    except (OSError, subprocess.CalledProcessError, ValueError):
        return None
    return value if value > 0 else None


def log_seconds(folder, name):
    """Seconds from the making of NAME.log, when the tool starts, to its last write,
    and whether the start had to come from NAME.log.cmd instead. signoff writes the
    .cmd file before a run waits for a free core, so that start includes the wait."""
    command = os.path.join(folder, name + ".log.cmd")
    log = os.path.join(folder, name + ".log")
    if not os.path.exists(log):
        raise TimesError(f"{folder} has {name}.log.cmd but no {name}.log")
    start = birth_time(log)
    queued = start is None
    if queued:
        start = os.path.getmtime(command)
    seconds = os.path.getmtime(log) - start
    if seconds < 0:
        raise TimesError(f"{folder}: {name}.log was last written before its run started")
    return seconds, queued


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
    totals, queued = {}, 0
    for folder, _, files in os.walk(root):
        for name in sorted(files):
            if not name.endswith(".log.cmd"):
                continue
            seconds, waited = log_seconds(folder, name[:-len(".log.cmd")])
            queued += waited
            group = group_of(os.path.relpath(folder, root))
            count, total, longest = totals.get(group, (0, 0.0, 0.0))
            totals[group] = (count + 1, total + seconds, max(longest, seconds))
    if not totals:
        raise TimesError(f"{root} holds no run logs")
    return totals, queued


def read_steps(path):
    """(label, CPU seconds, wall seconds) of each step in a times file."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise TimesError(f"cannot read {path}: {error}")
    steps = []
    for number, fields in enumerate(lines, start=1):
        if len(fields) != 4:
            raise TimesError(f"{path} line {number} has {len(fields)} fields, not 4")
        try:
            user, system, wall = (float(field) for field in fields[1:])
        except ValueError:
            raise TimesError(f"{path} line {number} is not numeric")
        steps.append((fields[0], user + system, wall))
    if not steps:
        raise TimesError(f"{path} holds no steps")
    return steps


def print_benches(folder):
    totals, queued = collect(folder)
    print(f"{'bench or check':40} {'runs':>5} {'CPU min':>8} {'longest min':>12}")
    for bench in sorted(totals, key=lambda name: -totals[name][1]):
        count, total, longest = totals[bench]
        print(f"{bench:40} {count:5d} {total / 60:8.1f} {longest / 60:12.1f}")
    print(f"{'all':40} {sum(c for c, _, _ in totals.values()):5d} "
          f"{sum(t for _, t, _ in totals.values()) / 60:8.1f}")
    if queued:
        print(f"{queued} runs are timed from their .cmd file, with any wait for a core, "
              "because the file system keeps no birth time")


def print_summary(path, wall):
    steps = read_steps(path)
    print(f"{'step':40} {'CPU min':>8} {'wall min':>9}")
    for label, cpu, step_wall in steps:
        print(f"{label:40} {cpu / 60:8.1f} {step_wall / 60:9.1f}")
    print(f"{'total':40} {sum(cpu for _, cpu, _ in steps) / 60:8.1f} {wall / 60:9.1f}")


def main(argv):
    if len(argv) == 1 and not argv[0].startswith("-"):
        print_benches(argv[0])
        return 0
    if len(argv) == 4 and argv[0] == "--summary" and argv[2] == "--wall":
        try:
            wall = float(argv[3])
        except ValueError:
            raise TimesError(f"wall time {argv[3]} is not a number")
        print_summary(argv[1], wall)
        return 0
    raise TimesError("usage: bench_times.py OUTPUT_FOLDER | --summary TIMES_FILE --wall SECONDS")


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except TimesError as error:
        print(f"bench_times: {error}", file=sys.stderr)
        sys.exit(2)
