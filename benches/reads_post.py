#!/usr/bin/env python3
"""Bit errors by kind of read, IOcell splits, wp and read access from the reads bench's trace.

Usage: reads_post.py SCHEDULE
A split is f - t of a data IOcell, signed so that it is positive towards the
value read, taken as the IOcell line falls through half the supply at the end
of wp, and the worst of the 16 IOcells is printed. An IOcell counts as
regenerated once that split has reached half the supply after the line fell.
"""

import bisect
import csv
import os
import sys

from macro_post import TraceError, crossing, load_trace, value_at

BITS = 16
PERIOD = 20e-9
SAMPLE_AT = 0.9           # share of the period after the edge where dout is read
KINDS = ("flip", "repeat", "after_write")


def load_schedule(path):
    try:
        with open(path) as handle:
            lines = [line for line in handle if not line.startswith("#")]
    except OSError as error:
        raise TraceError(f"cannot read {path}: {error}")
    accesses = []
    for row in csv.DictReader(lines):
        try:
            access = {"edge": float(row["edge_ns"]) * 1e-9, "kind": row["kind"], "read": row["read"],
                      "row": int(row["row"]), "word": int(row["word"], 16)}
        except (KeyError, ValueError, TypeError) as error:
            raise TraceError(f"{path}: unreadable access {row} ({error})")
        if access["kind"] not in ("read", "write") or access["kind"] == "read" and access["read"] not in KINDS:
            raise TraceError(f"{path}: unknown access {row}")
        accesses.append(access)
    if not any(access["kind"] == "read" for access in accesses):
        raise TraceError(f"{path} has no reads")
    return accesses


def read_word(trace, time, vdd):
    return sum(1 << bit for bit in range(BITS) if value_at(trace, f"dout{bit}", time) > vdd / 2)


def signed_split(trace, bit, time, word):
    split = value_at(trace, f"split{bit}", time)
    return split if word >> bit & 1 else -split


def pulse(trace, name, start, stop, vdd):
    """Opening and closing of the first pulse on name within (start, stop]."""
    opened = crossing(trace, name, start, stop, vdd / 2, True)
    if opened is None:
        raise TraceError(f"{name} does not open after {start:.4e} s")
    closed = crossing(trace, name, opened, stop, vdd / 2, False)
    if closed is None:
        raise TraceError(f"{name} does not close after {opened:.4e} s")
    return opened, closed


def regenerated(trace, bit, start, stop, word, vdd):
    """Time at which the split towards word first reaches half the supply after start, or None.

    The interval that holds start counts from start itself, since the split can
    cross within the step in which the line falls."""
    times = trace["time"]
    sign = 1 if word >> bit & 1 else -1
    before_time, before = start, signed_split(trace, bit, start, word)
    if before >= vdd / 2:
        return start
    for index in range(bisect.bisect_right(times, start), len(times)):
        if times[index] > stop:
            break
        after = sign * trace[f"split{bit}"][index]
        if after >= vdd / 2:
            return before_time + (vdd / 2 - before) * (times[index] - before_time) / (after - before)
        before_time, before = times[index], after
    return None


def measure_read(trace, access, previous, vdd):
    """Figures of one read. previous is the word on dout before its clock edge."""
    edge = access["edge"]
    stop = edge + SAMPLE_AT * PERIOD
    clock = crossing(trace, "clk", edge - PERIOD / 4, edge + PERIOD / 4, vdd / 2, True, resolved=True)
    if clock is None:
        raise TraceError(f"no rising clock edge near {edge:.4e} s")
    wp_open, wp_close = pulse(trace, "wp", clock, stop, vdd)
    _, release = pulse(trace, "io_axs", clock, stop, vdd)
    # A read whose q_en never opens is ended by the falling clock and counted, not refused.
    q_en = crossing(trace, "q_en", release, stop, vdd / 2, True)
    got = read_word(trace, stop, vdd)
    result = {
        "errors": bin(got ^ access["word"]).count("1"),
        "no_q_en": int(q_en is None),
        "wp_ns": (wp_close - wp_open) * 1e9,
        "split_mv": min(signed_split(trace, bit, release, access["word"]) for bit in range(BITS)) * 1e3,
    }
    right = [bit for bit in range(BITS) if not (got ^ access["word"]) >> bit & 1]
    # An IOcell still undecided at the sampling time counts as regenerated then.
    times = [regenerated(trace, bit, release, stop, access["word"], vdd) or stop for bit in right]
    if times and q_en is not None:
        result["qen_margin_ns"] = (q_en - max(times)) * 1e9
    changed = [bit for bit in range(BITS) if (previous ^ access["word"]) >> bit & 1]
    # A bit that holds its right value on dout must not cross half the supply on the way.
    result["glitches"] = sum(1 for bit in right if bit not in changed
                             and crossing(trace, f"dout{bit}", clock, stop, vdd / 2, not access["word"] >> bit & 1) is not None)
    if changed:
        delays = []
        for bit in changed:
            moved = crossing(trace, f"dout{bit}", clock, stop, vdd / 2, bool(access["word"] >> bit & 1), resolved=True)
            delays.append(PERIOD if moved is None else moved - clock)
        result["access_ns"] = max(delays) * 1e9
    return result


def measure(trace, accesses, vdd):
    results = []
    for number, access in enumerate(accesses, start=1):
        if access["kind"] != "read":
            continue
        previous = read_word(trace, access["edge"], vdd)
        results.append((number, access["read"], measure_read(trace, access, previous, vdd)))
    return results


def report(results):
    lines = []
    for number, kind, result in results:
        for name in ("wp_ns", "split_mv", "qen_margin_ns", "access_ns"):
            if name in result:
                lines.append(f"r{number}_{kind}_{name} = {result[name]:.4f}")
    for kind in KINDS:
        lines.append(f"errors_{kind} = {sum(result['errors'] for _, read, result in results if read == kind)}")
    lines.append(f"bit_errors = {sum(result['errors'] for _, _, result in results)}")
    lines.append(f"dout_glitches = {sum(result['glitches'] for _, _, result in results)}")
    lines.append(f"reads_without_q_en = {sum(result['no_q_en'] for _, _, result in results)}")
    for kind in KINDS:
        splits = [result["split_mv"] for _, read, result in results if read == kind]
        if splits:
            lines.append(f"split_{kind}_mv = {min(splits):.4f}")
    margins = [result["qen_margin_ns"] for _, read, result in results if read != "flip" and "qen_margin_ns" in result]
    if margins:
        lines.append(f"qen_margin_unchanged_ns = {min(margins):.4f}")
    timed = [result["access_ns"] for _, _, result in results if "access_ns" in result]
    if timed:
        lines.append(f"read_access_ns = {max(timed):.4f}")
    return lines


def load_reads_trace(path):
    """A trace that holds every column measure() reads."""
    trace = load_trace(path)
    wanted = ["clk", "wp", "io_axs", "q_en"] + [f"{name}{bit}" for name in ("dout", "split") for bit in range(BITS)]
    if missing := [name for name in wanted if name not in trace]:
        raise TraceError(f"{path} lacks {' '.join(missing)}")
    return trace


def main(argv):
    if len(argv) != 1:
        raise TraceError("usage: reads_post.py SCHEDULE")
    vdd = float(os.environ["SIGNOFF_VDD"])
    trace = load_reads_trace(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "out.txt"))
    for line in report(measure(trace, load_schedule(argv[0]), vdd)):
        print(line)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (TraceError, KeyError, ValueError) as error:
        print(f"reads_post: {error}", file=sys.stderr)
        sys.exit(2)
