#!/usr/bin/env python3
"""The model's read access beside the macro's, at every corner of a sign-off run.

Usage: model_beside_macro.py VALUES_CSV PARAMETERS_CSV
VALUES_CSV is the spec folder's values.csv of a signoff run of the macro, and
PARAMETERS_CSV the model's parameters.csv. Only the typical corner is judged,
by the model_read_access row; this table is printed for the other corners."""

import csv
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from collect_runs import CollectError as TableError, number, read_values  # noqa: E402

ROW = "read_access"
NO_VALUE = 20.0           # ns, what macro_post.py gives a read that is never timed


def rows_of(path, needed):
    try:
        with open(path) as handle:
            lines = [line for line in handle if line.strip() and not line.startswith("#")]
    except OSError as error:
        raise TableError(f"cannot read {path}: {error}")
    reader = csv.DictReader(lines)
    missing = [name for name in needed if name not in (reader.fieldnames or [])]
    if missing:
        raise TableError(f"{path} lacks {', '.join(missing)}")
    return list(reader)


def macro_access(path):
    """Worst read access of the macro at each corner, from its read_access row."""
    access = {}
    for entry in read_values(path):
        if entry["row"] != ROW:
            continue
        corner = entry["where"].split()[0]
        access[corner] = max(entry["value"], access.get(corner, entry["value"]))
    if not access:
        raise TableError(f"{path} has no {ROW} row")
    return access


def model_access(path):
    """Settled code, search failure and read access that the model gives at each corner."""
    model = {}
    for row in rows_of(path, ["corner", "settled_code", "trim_fail", "read_access_ns"]):
        corner = row["corner"]
        code = int(number(row["settled_code"], f"{path}: settled_code at {corner}"))
        failed = int(number(row["trim_fail"], f"{path}: trim_fail at {corner}"))
        text = row["read_access_ns"].strip()
        model[corner] = (code, failed, number(text, f"{path}: read_access_ns at {corner}") if text else None)
    if not model:
        raise TableError(f"{path} has no corner")
    return model


def table(macro, model):
    lines = [f"{'corner':14s} {'macro ns':>9s} {'model ns':>9s} {'model code':>10s} {'difference':>10s}"]
    for corner, measured in macro.items():
        if corner not in model:
            raise TableError(f"the model has no corner {corner}")
        code, failed, predicted = model[corner]
        shown = "none" if predicted is None else f"{predicted:.3f}"
        settled = f"{code}{' fail' if failed else ''}"
        if predicted is None or measured >= NO_VALUE:
            difference = "n/a"
        else:
            difference = f"{100.0 * (predicted - measured) / measured:+.1f}%"
        lines.append(f"{corner:14s} {measured:9.3f} {shown:>9s} {settled:>10s} {difference:>10s}")
    return lines


def main(argv):
    if len(argv) != 2:
        raise TableError("usage: model_beside_macro.py VALUES_CSV PARAMETERS_CSV")
    for line in table(macro_access(argv[0]), model_access(argv[1])):
        print(line)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except TableError as error:
        print(f"model_beside_macro: {error}", file=sys.stderr)
        sys.exit(2)
