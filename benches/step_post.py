#!/usr/bin/env python3
"""Read access of the step bench at two step caps, and how far halving the cap moves it.

Usage: step_post.py SCHEDULE COARSE_PS FINE_PS
Reads out_<COARSE_PS>ps.txt and out_<FINE_PS>ps.txt from $SIGNOFF_DIR, takes the
worst read access of each as reads_post.py does, and prints the move of that
worst figure as a share of the coarse one. The largest move of any one read is
printed beside it.
"""

import os
import sys

import reads_post
from macro_post import TraceError


def accesses(results):
    """Read access of each timed read by its number, and the worst of them."""
    timed = {number: result["access_ns"] for number, _, result in results if "access_ns" in result}
    if not timed:
        raise TraceError("no read was timed")
    return timed, max(timed.values())


def compare(coarse, fine):
    """Figures of two runs' results, coarse and fine, as (name, value) pairs."""
    coarse_each, coarse_worst = accesses(coarse)
    fine_each, fine_worst = accesses(fine)
    if set(coarse_each) != set(fine_each):
        raise TraceError(f"the runs timed different reads: {sorted(coarse_each)} and {sorted(fine_each)}")
    largest = max(abs(fine_each[number] - coarse_each[number]) / coarse_each[number] for number in coarse_each)
    return [
        ("bit_errors_coarse", sum(result["errors"] for _, _, result in coarse)),
        ("bit_errors_fine", sum(result["errors"] for _, _, result in fine)),
        ("read_access_coarse_ns", coarse_worst),
        ("read_access_fine_ns", fine_worst),
        ("read_access_change_pct", abs(fine_worst - coarse_worst) / coarse_worst * 100),
        ("largest_read_change_pct", largest * 100),
    ]


def run(directory, schedule, step, vdd):
    trace = reads_post.load_reads_trace(os.path.join(directory, f"out_{step}ps.txt"))
    return reads_post.measure(trace, schedule, vdd)


def main(argv):
    if len(argv) != 3:
        raise TraceError("usage: step_post.py SCHEDULE COARSE_PS FINE_PS")
    coarse_ps, fine_ps = int(argv[1]), int(argv[2])
    if not fine_ps < coarse_ps:
        raise TraceError(f"the fine cap {fine_ps} ps is not below the coarse cap {coarse_ps} ps")
    vdd = float(os.environ["SIGNOFF_VDD"])
    directory = os.environ.get("SIGNOFF_DIR", ".")
    schedule = reads_post.load_schedule(argv[0])
    figures = compare(run(directory, schedule, coarse_ps, vdd), run(directory, schedule, fine_ps, vdd))
    for name, value in figures:
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (TraceError, KeyError, ValueError) as error:
        print(f"step_post: {error}", file=sys.stderr)
        sys.exit(2)
