#!/usr/bin/env python3
import argparse
import csv
import json
import math
import os
import re
import sys
import tomllib

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
MACRO = "portless_sram"
COLUMN = "sram_column"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
FIGURE_LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")
CELL_LINE = re.compile(r"^\* ([a-z_][a-z0-9_]*)(, extracted by \w+)?\s*$")
CODE_WRITE_LINE = re.compile(r"^Vcw([0-2])\s+code_write\1\s+0\s+(\S+)\s*$", re.IGNORECASE)
CASE_NAME = re.compile(r"^(?P<corner>[a-z]{2}_\dv\d\d_m?\d+c)(?:_temp_(?P<temp>-?\d+))?(?:_sample_(?P<sample>\d+))?$")

MACRO_FIGURES = ["trim_code", "trim_fail", "trim_cycles", "bit_errors", "bit_errors_untrimmed",
                 "read_access_ns", "bits_timed", "read_energy_pj", "read_energy_vdda_pj",
                 "read_energy_vddp_pj", "copy_charge_fc", "rp_ns", "wp_ns"]
COLUMN_FIGURES = ["trim_code", "trim_fail", "bit_errors", "read_access_ns", "read_access_written_ns"]
COLUMN_LEVELS = re.compile(r"^\.param\s+vr=\S+\s+vw=(\S+)\s*$")
GENERATOR_FIGURES = ["phase_margin_deg", "loop_gain_min_db", "startup_ns", "code_step_ns",
                     "code_step_write_ns", "line_rise_ns", "generator_current_ua", "generator_sleep_na"]
COUNTS = {"trim_code", "trim_fail", "trim_cycles", "bit_errors", "bit_errors_untrimmed", "bits_timed",
          "bit_errors_after_sleep", "read_code"}
CODES = range(8)

MODEL_FILES = {
    "levels.csv": ["corner", "code", "v_read_v", "v_write_v"],
    "access_vs_code.csv": ["corner", "code", "v_read_v", "read_access_ns"],
    "copy_failure.csv": ["corner", "v_read_v", "v_write_v", "log10_p_fail"],
}


class CollectError(Exception):
    pass


# NUMBERS

def number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise CollectError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise CollectError(f"{where}: '{text}' is not a finite number")
    return value


def whole(text, where):
    value = number(text, where)
    if value != int(value):
        raise CollectError(f"{where}: '{text}' is not a whole number")
    return int(value)


# LIMITS

def read_toml(path):
    if not os.path.isfile(path):
        raise CollectError(f"{path} is missing")
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise CollectError(f"{path}: {error}") from None


def spec_list(data, path, corners):
    rows = []
    for spec in data.get("spec", []):
        bounds = [bound for bound in ("max", "min") if bound in spec]
        if len(bounds) != 1:
            raise CollectError(f"{path}: row {spec.get('name')} needs exactly one of max and min")
        rows.append({
            "name": spec["name"],
            "figure": spec["figure"],
            "bound": bounds[0],
            "limit": float(spec[bounds[0]]),
            "corners": spec.get("corners", corners),
            "stretch": bool(spec.get("stretch", False)),
            "unit": spec.get("unit", ""),
        })
    return rows


def read_limits(path):
    data = read_toml(path)
    corners = [corner["name"] for corner in data.get("corner", [])]
    if not corners:
        raise CollectError(f"{path} names no corner")
    return corners, spec_list(data, path, corners)


def project_rows(path, corners):
    """The configuration's own rows beside the limits file's, none if it has no file there."""
    if not os.path.isfile(path):
        return []
    return spec_list(read_toml(path), path, corners)


# SIGN-OFF TABLE

def read_values(path):
    if not os.path.isfile(path):
        raise CollectError(f"{path} is missing")
    with open(path, newline="") as handle:
        table = list(csv.reader(handle))
    if not table or table[0] != VALUES_HEADER:
        raise CollectError(f"{path} does not start with {','.join(VALUES_HEADER)}")
    entries = []
    for line, fields in enumerate(table[1:], start=2):
        if len(fields) != len(VALUES_HEADER):
            raise CollectError(f"{path}:{line} has {len(fields)} fields")
        row, where, value, unit, netlist = fields
        entries.append({"row": row, "where": where, "unit": unit, "netlist": netlist,
                        "value": number(value, f"{path}:{line}")})
    if not entries:
        raise CollectError(f"{path} holds no figure")
    return entries


def worst(entries, bound):
    """The entry that stands furthest toward the row's limit: largest under a max, smallest under a min."""
    if not entries:
        return None
    pick = max if bound == "max" else min
    return pick(entries, key=lambda entry: entry["value"])


def corner_of(where, corners):
    corner = where.split(" ")[0]
    if corner not in corners:
        raise CollectError(f"'{where}' names no corner of the limits")
    return corner


def judge(value, bound, limit):
    if value is None:
        return "not measured"
    inside = value <= limit if bound == "max" else value >= limit
    return "met" if inside else "missed"


def spec_rows(config, values_path, limits_path, netlists):
    corners, rows = read_limits(limits_path)
    rows += project_rows(os.path.join(os.path.dirname(limits_path), f"{config}.toml"), corners)
    entries = read_values(values_path)
    known = {row["name"] for row in rows}
    for entry in entries:
        if entry["row"] not in known:
            raise CollectError(f"{values_path}: row {entry['row']} is neither in {limits_path} nor in its configuration")
    table = []
    for row in rows:
        bench = row["figure"].split(".")[0]
        for corner in row["corners"]:
            mine = [entry for entry in entries
                    if entry["row"] == row["name"] and corner_of(entry["where"], corners) == corner]
            pick = worst(mine, row["bound"])
            table.append({
                "config": config,
                "row": row["name"],
                "corner": corner,
                "bound": row["bound"],
                "limit": row["limit"],
                "stretch": int(row["stretch"]),
                "worst": "" if pick is None else pick["value"],
                "unit": row["unit"],
                "where": "" if pick is None else pick["where"],
                "count": len(mine),
                "status": judge(None if pick is None else pick["value"], row["bound"], row["limit"]),
                "bench": bench,
                "netlist": "" if pick is None else netlists.get((bench, corner), pick["netlist"]),
            })
    return table


# RUN FOLDERS

def printed_figures(folder):
    """Every 'name = number' line of a run's post.log and run.log, as text."""
    found = {}
    logs = [name for name in ("post.log", "run.log", "command.log") if os.path.isfile(os.path.join(folder, name))]
    if not logs:
        raise CollectError(f"{folder} has no post.log, run.log or command.log")
    for name in logs:
        path = os.path.join(folder, name)
        with open(path, errors="replace") as handle:
            for line in handle:
                match = FIGURE_LINE.match(line)
                if not match:
                    continue
                key, text = match.groups()
                if key in found and found[key][0] != text:
                    raise CollectError(f"{path}: {key} is printed as {found[key][0]} and {text}")
                found.setdefault(key, (text, path))
    return found


def figure(found, key, folder, count=False):
    if key not in found:
        raise CollectError(f"{folder} printed no {key}")
    text, path = found[key]
    return (whole if count else number)(text, f"{path}: {key}")


def deck_cells(folder):
    """Cells of a run's netlist as (extracted, schematic), from the comment that heads each cell."""
    path = os.path.join(folder, "cells.spice")
    if not os.path.isfile(path):
        raise CollectError(f"{path} is missing")
    extracted, schematic = [], []
    with open(path, errors="replace") as handle:
        for line in handle:
            match = CELL_LINE.match(line)
            if match:
                (extracted if match.group(2) else schematic).append(match.group(1))
    if not extracted and not schematic:
        raise CollectError(f"{path} names no cell")
    return extracted, schematic


def netlist_label(folder):
    extracted, schematic = deck_cells(folder)
    parts = []
    if extracted:
        parts.append("extracted " + " ".join(extracted))
    if schematic:
        parts.append("schematic " + " ".join(schematic))
    return "; ".join(parts)


def code_write(folder):
    path = os.path.join(folder, "run.sp")
    if not os.path.isfile(path):
        raise CollectError(f"{path} is missing")
    bits = {}
    with open(path, errors="replace") as handle:
        for line in handle:
            match = CODE_WRITE_LINE.match(line.strip())
            if match:
                level = match.group(2)
                if level in ("{vdd}", "{VDD}"):
                    bits[int(match.group(1))] = 1
                elif number(level, f"{path}: Vcw{match.group(1)}") == 0:
                    bits[int(match.group(1))] = 0
                else:
                    raise CollectError(f"{path}: Vcw{match.group(1)} is neither 0 nor vdd")
    if sorted(bits) != [0, 1, 2]:
        raise CollectError(f"{path} does not set all three code_write bits")
    return bits[0] + 2 * bits[1] + 4 * bits[2]


def cases(config_folder, bench):
    folder = os.path.join(config_folder, "spec", bench)
    if not os.path.isdir(folder):
        raise CollectError(f"{folder} is missing")
    found = []
    for name in sorted(os.listdir(folder)):
        path = os.path.join(folder, name)
        if not os.path.isdir(path):
            continue
        match = CASE_NAME.match(name)
        if not match:
            raise CollectError(f"{path}: '{name}' is not a corner, temperature or sample")
        found.append({"path": path, "corner": match.group("corner"),
                      "temp": match.group("temp"), "sample": match.group("sample")})
    if not found:
        raise CollectError(f"{folder} holds no run")
    return found


def by_corner(found, corners, bench):
    runs = {}
    for case in found:
        if case["corner"] in runs:
            raise CollectError(f"{bench} has two runs at {case['corner']}")
        runs[case["corner"]] = case
    for corner in corners:
        if corner not in runs:
            raise CollectError(f"{bench} has no run at {corner}")
    return [runs[corner] for corner in corners]


def macro_table(config_folder, corners):
    table = []
    for case in by_corner(cases(config_folder, "macro"), corners, "macro"):
        found = printed_figures(case["path"])
        entry = {"corner": case["corner"]}
        for key in MACRO_FIGURES:
            entry[key] = figure(found, key, case["path"], key in COUNTS)
        entry["code_write"] = code_write(case["path"])
        entry["netlist"] = netlist_label(case["path"])
        table.append(entry)
    return table


def column_code_write(folder):
    """The column bench types its own deck, column.sp, with vw as a parameter: the top
    write code joins vw to the supply."""
    path = os.path.join(folder, "column.sp")
    if not os.path.isfile(path):
        raise CollectError(f"{path} is missing")
    with open(path, errors="replace") as handle:
        levels = [COLUMN_LEVELS.match(line.strip()) for line in handle]
    found = [match.group(1) for match in levels if match]
    if len(found) != 1:
        raise CollectError(f"{path}: {len(found)} lines set vr and vw, not one")
    if found[0] not in ("{vdd}", "{VDD}"):
        raise CollectError(f"{path}: vw is {found[0]}, not the top write code")
    return max(CODES)


def column_table(config_folder, corners):
    table = []
    for case in by_corner(cases(config_folder, "column"), corners, "column"):
        found = printed_figures(case["path"])
        entry = {"corner": case["corner"]}
        for key in COLUMN_FIGURES:
            entry[key] = figure(found, key, case["path"], key in COUNTS)
        entry["code_write"] = column_code_write(case["path"])
        entry["netlist"] = netlist_label(case["path"])
        table.append(entry)
    return table


def generator_tables(config_folder, corners):
    summary, levels = [], []
    for case in by_corner(cases(config_folder, "generator"), corners, "generator"):
        found = printed_figures(case["path"])
        entry = {"corner": case["corner"]}
        for key in GENERATOR_FIGURES:
            entry[key] = figure(found, key, case["path"])
        summary.append(entry)
        for code in CODES:
            levels.append({"corner": case["corner"], "code": code,
                           "v_read_v": figure(found, f"vr_code{code}_v", case["path"]),
                           "v_write_v": figure(found, f"vw_code{code}_v", case["path"])})
    return summary, levels


def hold_table(config_folder, corners):
    groups = {}
    for case in cases(config_folder, "hold"):
        if case["temp"] is None or case["sample"] is None:
            raise CollectError(f"{case['path']} names no temperature or sample")
        found = printed_figures(case["path"])
        groups.setdefault((case["corner"], int(case["temp"])), []).append({
            "sample": int(case["sample"]),
            "value": figure(found, "hold_margin_mv", case["path"]),
            "read_code": figure(found, "read_code", case["path"], True),
        })
    table = []
    for corner in corners:
        for temp in sorted(temp for (name, temp) in groups if name == corner):
            samples = groups[(corner, temp)]
            pick = worst(samples, "min")
            codes = [sample["read_code"] for sample in samples]
            table.append({"corner": corner, "temp": temp, "samples": len(samples),
                          "worst_margin_mv": pick["value"], "worst_sample": pick["sample"],
                          "read_code_min": min(codes), "read_code_max": max(codes)})
    if not table:
        raise CollectError("the hold bench has no run at a corner of the limits")
    return table


def critical_column_table(config_folder):
    table = []
    for case in cases(config_folder, "critical_column"):
        if case["sample"] is None:
            raise CollectError(f"{case['path']} names no sample")
        found = printed_figures(case["path"])
        table.append({"corner": case["corner"], "sample": int(case["sample"]),
                      "bit_errors": figure(found, "bit_errors", case["path"], True),
                      "read_access_ns": figure(found, "read_access_ns", case["path"]),
                      "trim_code": figure(found, "trim_code", case["path"], True)})
    return sorted(table, key=lambda entry: (entry["corner"], entry["sample"]))


def standby_table(config_folder):
    table = []
    for bench, keys in (("leakage", ["array_leakage_na", "bit_errors_after_sleep", "trim_code"]),
                        ("retention", ["bit_errors", "trim_code"])):
        for case in cases(config_folder, bench):
            found = printed_figures(case["path"])
            for key in keys:
                table.append({"bench": bench, "corner": case["corner"], "figure": key,
                              "value": figure(found, key, case["path"], key in COUNTS)})
    return table


def layout_table(column_folder):
    path = os.path.join(column_folder, "report.json")
    if not os.path.isfile(path):
        raise CollectError(f"{path} is missing")
    try:
        with open(path) as handle:
            report = json.load(handle)
    except json.JSONDecodeError as error:
        raise CollectError(f"{path}: {error}") from None
    figures = report.get("figures", {})
    checks = report.get("checks", {})
    entry = {"cell": COLUMN}
    for key, name in (("area_um2", f"{COLUMN}.area_um2"), ("wiring_ff", f"{COLUMN}.wiring_fF")):
        if name not in figures:
            raise CollectError(f"{path} has no figure {name}")
        entry[key] = number(figures[name], f"{path}: {name}")
    for check in ("drc", "lvs"):
        items = [item for item in checks.get(check, {}).get("items", []) if item.get("name") == COLUMN]
        if len(items) != 1:
            raise CollectError(f"{path} has no {check} result for {COLUMN}")
        entry[check] = items[0]["status"]
        entry[f"{check}_text"] = items[0].get("text", "")
    return [entry]


def deck_netlists(config_folder):
    """Netlist of each bench at each corner; a command bench with no cells (flow, logic) is left out."""
    labels = {}
    spec = os.path.join(config_folder, "spec")
    for bench in sorted(os.listdir(spec)):
        if not os.path.isdir(os.path.join(spec, bench)):
            continue
        for case in cases(config_folder, bench):
            if os.path.isfile(os.path.join(case["path"], "command.log")):
                continue
            labels.setdefault((bench, case["corner"]), netlist_label(case["path"]))
    return labels


# MODEL RESULTS

def read_model(path):
    """One of the model's result tables, checked against its fixed header; empty cells become None."""
    name = os.path.basename(path)
    if name not in MODEL_FILES:
        raise CollectError(f"{path} is not a model result")
    if not os.path.isfile(path):
        raise CollectError(f"{path} is missing")
    with open(path, newline="") as handle:
        table = [fields for fields in csv.reader(handle) if fields and not fields[0].startswith("#")]
    if not table or table[0] != MODEL_FILES[name]:
        raise CollectError(f"{path} does not start with {','.join(MODEL_FILES[name])}")
    rows = []
    for line, fields in enumerate(table[1:], start=2):
        if len(fields) != len(table[0]):
            raise CollectError(f"{path}: row {line} has {len(fields)} fields")
        entry = {"corner": fields[0]}
        for key, text in zip(table[0][1:], fields[1:]):
            if key == "read_access_ns" and text.strip() == "":
                entry[key] = None
            elif key == "code":
                entry[key] = whole(text, f"{path}: row {line}")
            else:
                entry[key] = number(text, f"{path}: row {line}")
        rows.append(entry)
    if not rows:
        raise CollectError(f"{path} holds no row")
    return rows


# WRITING

def write_table(path, comment, rows, columns=None):
    if not rows:
        raise CollectError(f"nothing to write to {path}")
    columns = columns or list(rows[0])
    with open(path, "w", newline="") as handle:
        handle.write(f"# {comment}\n")
        writer = csv.DictWriter(handle, fieldnames=columns, lineterminator="\n")
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.6g}" if isinstance(value, float) else value)
                             for key, value in row.items()})


def read_table(path):
    """A table written by write_table, without its comment line; numbers stay text."""
    if not os.path.isfile(path):
        raise CollectError(f"{path} is missing")
    with open(path, newline="") as handle:
        first = handle.readline()
        if not first.startswith("# "):
            raise CollectError(f"{path} does not start with a comment naming its run")
        rows = list(csv.DictReader(handle))
    if not rows:
        raise CollectError(f"{path} holds no row")
    return rows


def run_of(path):
    """The run named in a table's comment line."""
    with open(path) as handle:
        first = handle.readline()
    match = re.match(r"^# .* from run (\S+)\s*$", first)
    if not match:
        raise CollectError(f"{path} does not name its run on its first line")
    return match.group(1)


def collect(run_folder, out_folder, name, limits_folder):
    macro_folder = os.path.join(run_folder, MACRO)
    column_folder = os.path.join(run_folder, COLUMN)
    for folder in (macro_folder, column_folder):
        if not os.path.isdir(folder):
            raise CollectError(f"{folder} is missing")
    macro_limits = os.path.join(limits_folder, f"{MACRO}.limits.toml")
    column_limits = os.path.join(limits_folder, f"{COLUMN}.limits.toml")
    corners, _ = read_limits(macro_limits)

    rows = spec_rows(MACRO, os.path.join(macro_folder, "spec", "values.csv"), macro_limits,
                     deck_netlists(macro_folder))
    rows += spec_rows(COLUMN, os.path.join(column_folder, "spec", "values.csv"), column_limits,
                      deck_netlists(column_folder))
    generator, levels = generator_tables(macro_folder, corners)
    tables = {
        "spec_rows.csv": rows,
        "macro.csv": macro_table(macro_folder, corners),
        "column.csv": column_table(column_folder, corners),
        "generator.csv": generator,
        "generator_levels.csv": levels,
        "hold.csv": hold_table(macro_folder, corners),
        "critical_column.csv": critical_column_table(macro_folder),
        "standby.csv": standby_table(macro_folder),
        "layout.csv": layout_table(column_folder),
    }

    os.makedirs(out_folder, exist_ok=True)
    for file_name, table in tables.items():
        write_table(os.path.join(out_folder, file_name),
                    f"written by scripts/collect_runs.py from run {name}", table)
    return tables


def main(argv):
    parser = argparse.ArgumentParser(description="Figures of a whole sign-off run for the datasheet.")
    parser.add_argument("run", help="folder holding the portless_sram and sram_column output folders")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc", "data"))
    parser.add_argument("--name", help="the run's name in each table's comment (default: the folder's name)")
    parser.add_argument("--limits", default=os.path.join(ROOT, "signoff"))
    args = parser.parse_args(argv)
    name = args.name or os.path.basename(os.path.normpath(args.run))
    tables = collect(args.run, args.out, name, args.limits)
    for file_name, table in tables.items():
        print(f"{os.path.join(args.out, file_name)}: {len(table)} rows")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except CollectError as error:
        print(f"collect_runs: {error}", file=sys.stderr)
        sys.exit(2)
