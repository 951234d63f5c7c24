import os
import sys
import textwrap

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.normpath(os.path.join(HERE, "..", ".."))
sys.path.insert(0, os.path.join(HERE, ".."))
import collect_runs  # noqa: E402

CollectError = collect_runs.CollectError

# CORNERS, in the order of the specification's table
CORNERS = ["tt_1v80_25c", "ss_1v62_m40c", "ff_1v98_85c", "sf_1v62_m40c", "fs_1v62_85c"]
LABELS = {
    "tt_1v80_25c": "tt, 1.80 V, 25 C",
    "ss_1v62_m40c": "ss, 1.62 V, -40 C",
    "ff_1v98_85c": "ff, 1.98 V, 85 C",
    "sf_1v62_m40c": "sf, 1.62 V, -40 C",
    "fs_1v62_85c": "fs, 1.62 V, 85 C",
}
COLOURS = {
    "tt_1v80_25c": "#222222",
    "ss_1v62_m40c": "#1f5fbf",
    "ff_1v98_85c": "#c0392b",
    "sf_1v62_m40c": "#2a9d4b",
    "fs_1v62_85c": "#d68910",
}
DPI = 100


def setup():
    plt.rcParams.update({"font.size": 8, "axes.titlesize": 8, "legend.fontsize": 7,
                         "axes.grid": True, "grid.alpha": 0.3, "savefig.dpi": DPI})


def by_corner(rows):
    grouped = {}
    for row in rows:
        grouped.setdefault(row["corner"], []).append(row)
    unknown = set(grouped) - set(CORNERS)
    if unknown:
        raise CollectError(f"unknown corners {sorted(unknown)}")
    return grouped


def macro_points(data_folder):
    """Settled read code, write code and worst read access of the macro at each corner."""
    rows = collect_runs.read_table(os.path.join(data_folder, "macro.csv"))
    points = {}
    for row in rows:
        points[row["corner"]] = {key: float(row[key]) for key in
                                 ("trim_code", "code_write", "read_access_ns", "bit_errors",
                                  "bit_errors_untrimmed", "trim_fail")}
    missing = [corner for corner in CORNERS if corner not in points]
    if missing:
        raise CollectError(f"macro.csv has no row at {', '.join(missing)}")
    return points


def generator_levels(data_folder):
    """Level at the line for each corner and code, from the generator bench."""
    rows = collect_runs.read_table(os.path.join(data_folder, "generator_levels.csv"))
    levels = {}
    for row in rows:
        levels[(row["corner"], int(row["code"]))] = (float(row["v_read_v"]), float(row["v_write_v"]))
    for corner in CORNERS:
        for code in range(8):
            if (corner, code) not in levels:
                raise CollectError(f"generator_levels.csv has no code {code} at {corner}")
    return levels


def footnote(figure, text):
    """Source of the data under the plot; returns the share of the height it takes."""
    width = int(figure.get_figwidth() * 20)
    lines = textwrap.wrap(text, width)
    figure.text(0.01, 0.005, "\n".join(lines), fontsize=6, color="#555555", ha="left", va="bottom")
    return (0.03 + 0.11 * len(lines)) / figure.get_figheight()


def save(figure, path):
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    kilobytes = os.path.getsize(path) / 1024
    print(f"{path}: {kilobytes:.0f} KB")
