#!/usr/bin/env python3
"""Static noise margin of the unselected cells from the hold bench's inverter sweeps."""

import bisect
import math
import re
import os
import sys

ROWS = range(1, 16)
FOLLOW_TOLERANCE = 2e-3   # V, forced node against the sweep
SPAN_SHARE = 0.98         # share of the supply that each sweep must reach
SETTLE_TOLERANCE = 1e-3   # V, drift of the copy state over its last quarter
GRID = 4000
HELD = ["axs0", "io_axs", "idle", "xcol.bltp", "xcol.bltn", "xcol.blfp", "xcol.blfn"]   # levels the sweeps rely on
STATES = ["read", "write"]   # read: row 0 into the IOcell; write: the IOcell into row 0


class SweepError(Exception):
    pass


def load_columns(path, minimum_rows=2):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise SweepError(f"cannot read {path}: {error}")
    if len(rows) < minimum_rows + 1:
        raise SweepError(f"{path} has fewer than {minimum_rows} data rows")
    names = rows[0]
    columns = {name: [] for name in names}
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(names):
            raise SweepError(f"{path} line {number} has {len(row)} fields, not {len(names)}")
        try:
            values = [float(field) for field in row]
        except ValueError:
            raise SweepError(f"{path} line {number} is not numeric")
        if not all(math.isfinite(value) for value in values):
            raise SweepError(f"{path} line {number} is not finite")
        for name, value in zip(names, values):
            columns[name].append(value)
    for name in names:
        # An extracted column names a cell's nodes xcol.xcell0_t, not xcol.xcell0.t.
        inner = re.match(r"^(xcol\.x\w+?)_(t|f)$", name)
        if inner:
            columns.setdefault(f"{inner.group(1)}.{inner.group(2)}", columns[name])
    return columns


def column(columns, name, path):
    if name not in columns:
        raise SweepError(f"{path} lacks {name}")
    return columns[name]


def rotated(xs, ys):
    """A curve in axes turned by 45 degrees, u across the diagonal and v along it, sorted by u."""
    points = sorted(((x - y) / math.sqrt(2), (x + y) / math.sqrt(2)) for x, y in zip(xs, ys))
    us = [u for u, _ in points]
    if any(later <= earlier for earlier, later in zip(us, us[1:])):
        raise SweepError("a transfer curve doubles back across the diagonal")
    return us, [v for _, v in points]


def interpolate(us, vs, u):
    index = min(max(bisect.bisect_left(us, u), 1), len(us) - 1)
    u0, u1 = us[index - 1], us[index]
    return vs[index - 1] + (vs[index] - vs[index - 1]) * (u - u0) / (u1 - u0)


def lobes(t_forced, f_follows, f_forced, t_follows):
    """Largest square of each butterfly lobe, in volts, as (lobe with T low, lobe with T high).

    The first curve is the F inverter (f against a forced t), the second the T inverter
    (t against a forced f), both drawn with t on x and f on y. Along any line of slope 1
    the gap between the curves is a square's diagonal, so a side is the largest gap over
    root 2. A lobe that has vanished gives 0."""
    ua, va = rotated(t_forced, f_follows)
    ub, vb = rotated(t_follows, f_forced)
    low, high = max(ua[0], ub[0]), min(ua[-1], ub[-1])
    if high <= low:
        raise SweepError("the two transfer curves do not overlap")
    grid = [low + (high - low) * index / GRID for index in range(GRID + 1)]
    gaps = [interpolate(ua, va, u) - interpolate(ub, vb, u) for u in grid]

    # runs of one sign; the lobes are a positive run followed by a negative one
    runs = []
    for gap in gaps:
        sign = gap > 0
        if runs and runs[-1][0] == sign:
            runs[-1][1] = max(runs[-1][1], abs(gap))
        else:
            runs.append([sign, abs(gap)])
    best = (0.0, 0.0)
    for (first_sign, first), (second_sign, second) in zip(runs, runs[1:]):
        if first_sign and not second_sign and min(first, second) > min(best):
            best = (first, second)
    return best[0] / math.sqrt(2), best[1] / math.sqrt(2)


def smallest(margins):
    """Row and margin of the smallest margin; the first such row on a tie."""
    row = min(margins, key=lambda key: (margins[key], key))
    return row, margins[row]


def copy_state(path):
    """Last point of the copy transient, after checking that the rails and lines have settled,
    with the unselected rows that no longer hold their checkerboard value."""
    trace = load_columns(path, minimum_rows=8)
    times = column(trace, "time", path)
    quarter = bisect.bisect_left(times, times[0] + 0.75 * (times[-1] - times[0]))
    for name in HELD:
        values = column(trace, name, path)
        if max(abs(value - values[-1]) for value in values[quarter:]) > SETTLE_TOLERANCE:
            raise SweepError(f"{name} is still moving at the end of the copy")
    state = {name: values[-1] for name, values in trace.items()}
    supply = column(state, "vdda", path)
    lost = []
    for row in ROWS:
        t = column(state, f"xcol.xcell{row}.t", path)
        f = column(state, f"xcol.xcell{row}.f", path)
        stored = t - f if row % 2 == 0 else f - t
        if stored < supply / 2:
            lost.append(row)
    return state, lost


def sweep(path, forced, supply):
    """The ramp of one node of every unselected cell, checked to follow the forcing source."""
    columns = load_columns(path, minimum_rows=20)
    source = column(columns, "force", path)
    start = max(index for index, level in enumerate(source) if level <= 1e-6)
    ramp = {name: values[start:] for name, values in columns.items()}
    source = ramp["force"]
    if len(source) < 20 or max(source) < SPAN_SHARE * supply:
        raise SweepError(f"{path} does not ramp from 0 to the supply")
    if any(later < earlier for earlier, later in zip(source, source[1:])):
        raise SweepError(f"{path} has a forcing ramp that falls")
    for row in ROWS:
        node = column(ramp, f"xcol.xcell{row}.{forced}", path)
        slip = max(abs(value - level) for value, level in zip(node, source))
        if slip > FOLLOW_TOLERANCE:
            raise SweepError(f"{path}: row {row} node {forced} is {slip * 1e3:.1f} mV off the source")
    return ramp


def state_margin(run_dir, state):
    """Smallest margin of the unselected cells in one copy state, with its row and the copy's levels."""
    copy_path = os.path.join(run_dir, f"hold_{state}_copy.txt")
    copy, lost = copy_state(copy_path)
    supply = copy["vdda"]
    if state == "read":
        split = column(copy, "xcol.xcell0.t", copy_path) - column(copy, "xcol.xcell0.f", copy_path)
        if split < supply / 2:
            raise SweepError(f"the read source lost its data (t - f {split * 1e3:.0f} mV)")
    t_path = os.path.join(run_dir, f"hold_{state}_force_t.txt")
    f_path = os.path.join(run_dir, f"hold_{state}_force_f.txt")
    t_ramp = sweep(t_path, "t", supply)
    f_ramp = sweep(f_path, "f", supply)

    # A cell that lost its value in the copy held nothing, so it gets 0 and its curves are not read.
    margins = {}
    for row in ROWS:
        cell = f"xcol.xcell{row}"
        if row in lost:
            margins[row] = 0.0
            continue
        margins[row] = min(lobes(t_ramp[f"{cell}.t"], column(t_ramp, f"{cell}.f", t_path),
                                 f_ramp[f"{cell}.f"], column(f_ramp, f"{cell}.t", f_path)))
    row, margin = smallest(margins)
    return margin, row, copy, supply, lost


def main():
    run_dir = os.environ.get("SIGNOFF_DIR", ".")
    results = {state: state_margin(run_dir, state) for state in STATES}
    worst = min(STATES, key=lambda state: (results[state][0], STATES.index(state)))
    margin, row, _, supply, _ = results[worst]
    print(f"hold_margin_mv = {margin * 1e3:.2f}")
    print(f"hold_worst_row = {row}")
    print(f"hold_worst_copy = {STATES.index(worst)}")
    print(f"hold_lost_rows = {len(set().union(*(results[state][4] for state in STATES)))}")
    for state in STATES:
        state_margin_v, _, copy, _, lost = results[state]
        print(f"hold_{state}_margin_mv = {state_margin_v * 1e3:.2f}")
        print(f"{state}_lost_rows = {len(lost)}")
        print(f"{state}_source_line_v = {copy['axs0' if state == 'read' else 'io_axs']:.4f}")
        print(f"{state}_destination_line_v = {copy['io_axs' if state == 'read' else 'axs0']:.4f}")
        print(f"{state}_rail_tp_drop_mv = {(supply - copy['xcol.bltp']) * 1e3:.2f}")
        print(f"{state}_rail_tn_rise_mv = {copy['xcol.bltn'] * 1e3:.2f}")
        print(f"{state}_rail_fp_drop_mv = {(supply - copy['xcol.blfp']) * 1e3:.2f}")
        print(f"{state}_rail_fn_rise_mv = {copy['xcol.blfn'] * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SweepError as error:
        print(f"hold_post: {error}", file=sys.stderr)
        sys.exit(2)
