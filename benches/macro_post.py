#!/usr/bin/env python3
"""Bit errors, read access and search length from an access bench's data-out trace.

Usage: macro_post.py SCHEDULE [--access PASS] [--search]
Errors are summed for each pass of the schedule and printed under its name.
Accesses after the search are placed from the first rising clock edge after
trim_done. The trace holds the simulator's own time points, and every edge is
timed between the two points that bracket it."""

import bisect
import csv
import math
import os
import sys

BITS = 16
SAMPLE_AT = 0.9           # share of the period after the edge where dout is read
EDGE_STEP = 0.15e-9       # widest interval across a timed edge


class TraceError(Exception):
    pass


def load_trace(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise TraceError(f"cannot read {path}: {error}")
    if len(rows) < 3:
        raise TraceError(f"{path} has no data")
    names = rows[0]
    if names[0] != "time":
        raise TraceError(f"{path} does not start with a time column")
    columns = {name: [] for name in names}
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(names):
            raise TraceError(f"{path} line {number} has {len(row)} fields, not {len(names)}")
        try:
            values = [float(field) for field in row]
        except ValueError:
            raise TraceError(f"{path} line {number} is not numeric")
        for name, value in zip(names, values):
            columns[name].append(value)
    times = columns["time"]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise TraceError(f"{path} has a time column that does not rise")
    return columns


def load_schedule(path):
    """Accesses with their edge after their anchor, the search's first edge, and
    the sequencer's end marker after trim_done, if the bench has a sequencer."""
    try:
        with open(path) as handle:
            lines = [line for line in handle if not line.startswith("#")]
    except OSError as error:
        raise TraceError(f"cannot read {path}: {error}")
    reader = csv.DictReader(lines)
    accesses, search_start, end = [], None, None
    for row in reader:
        try:
            after = row["after"]
            if after not in ("reset", "trim_done"):
                raise ValueError(after)
            edge = float(row["edge_ns"]) * 1e-9
            if row["kind"] == "start" and after == "reset":
                search_start = edge
                continue
            if row["kind"] == "end" and after == "trim_done":
                end = edge
                continue
            if row["kind"] not in ("read", "write"):
                raise ValueError(row["kind"])
            accesses.append({"after": after, "edge": edge, "pass": row["pass"], "kind": row["kind"],
                             "row": int(row["row"]), "word": int(row["word"], 16)})
        except (KeyError, ValueError, TypeError) as error:
            raise TraceError(f"{path}: unreadable access {row} ({error})")
    if search_start is None or not accesses:
        raise TraceError(f"{path} has no search start or no accesses")
    trimmed = any(access["after"] == "trim_done" for access in accesses)
    if trimmed != (end is not None):
        raise TraceError(f"{path}: accesses after trim_done need the sequencer's end, and only they")
    return accesses, search_start, end


def first_trimmed_edge(trace, search_start, vdd):
    """The first rising clock edge after trim_done rose, where the sequencer's accesses begin."""
    stop = trace["time"][-1]
    done = crossing(trace, "trim_done", search_start, stop, vdd / 2, True)
    if done is None:
        raise TraceError("trim_done never rose")
    clock = crossing(trace, "clk", done, stop, vdd / 2, True)
    if clock is None:
        raise TraceError("no rising clock edge after trim_done")
    return clock


def place(trace, accesses, search_start, end, period, vdd):
    """Accesses on the trace's time axis, in order, after checking that the
    sequencer's end marker rose where the schedule puts it."""
    if end is None:
        return sorted(accesses, key=lambda access: access["edge"])
    anchor = first_trimmed_edge(trace, search_start, vdd)
    if "sequence_end" not in trace:
        raise TraceError("trace lacks sequence_end")
    expected = anchor + end
    marker = crossing(trace, "sequence_end", expected - period / 2, expected + period / 2, vdd / 2, True)
    if marker is None:
        raise TraceError(f"the sequencer did not end at {expected:.4e} s, a cycle after its last access")
    placed = []
    for access in accesses:
        offset = anchor if access["after"] == "trim_done" else 0.0
        placed.append(dict(access, edge=access["edge"] + offset))
    return sorted(placed, key=lambda access: access["edge"])


def unchanged_reads(accesses):
    """Marks each read that finds the IOcells holding its word already, after a
    write or a read of that word. The first access after the search has no such
    history, because the search's own copies pass through the IOcells."""
    held, anchor = None, None
    for access in accesses:
        if access["after"] != anchor:
            held, anchor = None, access["after"]
        if access["kind"] == "read":
            access["unchanged"] = held == access["word"]
        held = access["word"]
    return accesses


def value_at(trace, name, time):
    times, values = trace["time"], trace[name]
    if time < times[0] or time > times[-1]:
        raise TraceError(f"{name} is not traced at {time:.3e} s")
    index = bisect.bisect_left(times, time)
    if times[index] == time:
        return values[index]
    t0, t1 = times[index - 1], times[index]
    return values[index - 1] + (values[index] - values[index - 1]) * (time - t0) / (t1 - t0)


def crossing(trace, name, start, stop, level, rising, resolved=False):
    """First time in (start, stop] where name crosses level in the given direction.

    With resolved, an edge whose bracketing points lie further apart than
    EDGE_STEP is an error: such a trace was resampled, not simulated there."""
    times, values = trace["time"], trace[name]
    index = max(bisect.bisect_left(times, start), 1)
    while index < len(times) and times[index] <= stop:
        before, after = values[index - 1], values[index]
        if times[index - 1] >= start or index == 1:
            if rising and before < level <= after or not rising and before > level >= after:
                t0, t1 = times[index - 1], times[index]
                if resolved and t1 - t0 > EDGE_STEP:
                    raise TraceError(f"{name} crosses {level:.3f} V between points {(t1 - t0) * 1e9:.3f} ns apart at {t0:.4e} s")
                return t0 + (level - before) * (t1 - t0) / (after - before)
        index += 1
    return None


def traced_bits(trace):
    return [bit for bit in range(BITS) if f"dout{bit}" in trace]


def read_word(trace, time, vdd):
    word = 0
    for bit in traced_bits(trace):
        if value_at(trace, f"dout{bit}", time) > vdd / 2:
            word |= 1 << bit
    return word


def bit_errors(trace, accesses, period, vdd, passes):
    errors = 0
    for access in accesses:
        if access["kind"] == "read" and access["pass"] in passes:
            word = read_word(trace, access["edge"] + SAMPLE_AT * period, vdd)
            mask = sum(1 << bit for bit in traced_bits(trace))
            errors += bin((word ^ access["word"]) & mask).count("1")
    return errors


def worst_access(trace, accesses, period, vdd, passes, unchanged_only=False):
    """Worst clock-to-dout delay over the bits that change in each read.

    A bit that should change and does not within the cycle counts as a whole period."""
    worst, checked = 0.0, 0
    previous = None
    for access in accesses:
        if access["kind"] != "read" or access["pass"] not in passes:
            continue
        edge = access["edge"]
        if previous is None:
            previous = read_word(trace, edge, vdd)
        timed = not unchanged_only or access.get("unchanged", False)
        clock = crossing(trace, "clk", edge - period / 4, edge + period / 4, vdd / 2, True, resolved=True)
        if clock is None:
            raise TraceError(f"no rising clock edge near {edge:.3e} s")
        for bit in traced_bits(trace):
            old, new = previous >> bit & 1, access["word"] >> bit & 1
            if old == new or not timed:
                continue
            checked += 1
            moved = crossing(trace, f"dout{bit}", clock, edge + SAMPLE_AT * period, vdd / 2, bool(new), resolved=True)
            delay = period if moved is None else moved - clock
            worst = max(worst, delay)
        previous = read_word(trace, edge + SAMPLE_AT * period, vdd)
    return worst, checked


def search_cycles(trace, search_start, period, vdd):
    """Rising edges from the search's first edge up to the one that sees trim_done high."""
    done = crossing(trace, "trim_done", search_start, trace["time"][-1], vdd / 2, True)
    if done is None:
        return None
    return math.floor((done - search_start) / period) + 2


def main(argv):
    if not argv or argv[0].startswith("-"):
        raise TraceError("usage: macro_post.py SCHEDULE [--access PASS] [--search]")
    schedule_path, options = argv[0], argv[1:]
    access_pass = options[options.index("--access") + 1] if "--access" in options else None
    run_dir = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    period = float(os.environ.get("MACRO_PERIOD_NS", "20")) * 1e-9
    trace = load_trace(os.path.join(run_dir, "out.txt"))
    missing = [name for name in ("clk", "trim_done") if name not in trace]
    if missing or not traced_bits(trace):
        raise TraceError(f"trace lacks {' '.join(missing) or 'every dout'}")
    accesses, search_start, end = load_schedule(schedule_path)
    accesses = unchanged_reads(place(trace, accesses, search_start, end, period, vdd))
    for name in sorted({access["pass"] for access in accesses if access["kind"] == "read"}):
        print(f"{name} = {bit_errors(trace, accesses, period, vdd, {name})}")
    if access_pass:
        access, checked = worst_access(trace, accesses, period, vdd, {access_pass})
        print(f"read_access_ns = {access * 1e9:.4f}")
        print(f"bits_timed = {checked}")
        access, checked = worst_access(trace, accesses, period, vdd, {access_pass}, unchanged_only=True)
        if checked:
            print(f"read_access_unchanged_ns = {access * 1e9:.4f}")
        print(f"bits_timed_unchanged = {checked}")
    if "--search" in options:
        cycles = search_cycles(trace, search_start, period, vdd)
        if cycles is None:
            raise TraceError("trim_done never rose")
        print(f"trim_cycles = {cycles}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (TraceError, KeyError) as error:
        print(f"macro_post: {error}", file=sys.stderr)
        sys.exit(2)
