#!/usr/bin/env python3
import argparse
import os
import sys

import style
from style import CORNERS, COLOURS, LABELS, plt

LIMIT_NS = 6.0


def plot(data_folder, model_access, out):
    style.setup()
    macro = style.macro_points(data_folder)
    run = style.collect_runs.run_of(os.path.join(data_folder, "macro.csv"))
    model = style.by_corner(style.collect_runs.read_model(model_access))

    figure, axis = plt.subplots(figsize=(5.6, 3.4))
    for corner in CORNERS:
        colour = COLOURS[corner]
        rows = sorted(model.get(corner, []), key=lambda row: row["code"])
        working = [row for row in rows if row["read_access_ns"] is not None]
        axis.plot([row["code"] for row in working], [row["read_access_ns"] for row in working], "-",
                  color=colour, linewidth=1, label=LABELS[corner])
        failing = [row["code"] for row in rows if row["read_access_ns"] is None]
        if failing:
            axis.plot(failing, [0.3] * len(failing), "x", color=colour, markersize=5)
        point = macro[corner]
        axis.plot(point["trim_code"], point["read_access_ns"], "o", color=colour, markersize=6,
                  markeredgecolor="black", markeredgewidth=0.6)
    axis.axhline(LIMIT_NS, color="#888888", linestyle=":", linewidth=1)
    axis.text(-0.3, LIMIT_NS, "limit", va="bottom", ha="left", fontsize=7, color="#555555")
    axis.plot([], [], "o", color="#888888", markeredgecolor="black", markeredgewidth=0.6,
              label="macro, settled code")
    axis.plot([], [], "x", color="#888888", label="model: copy fails")
    axis.set_xlabel("read code")
    axis.set_ylabel("read access, clk to dout (ns)")
    axis.set_xticks(range(8))
    axis.set_xlim(-0.4, 7.6)
    axis.set_ylim(0, 9.5)
    axis.legend(loc="upper right", ncol=3)
    bottom = style.footnote(figure, f"Lines: model access_vs_code.csv. Points: macro bench, worst of the trimmed reads, "
                           f"extracted column with schematic periphery, run {run}.")
    figure.tight_layout(rect=(0, bottom, 1, 1))
    style.save(figure, out)


def main(argv):
    parser = argparse.ArgumentParser(description="Read access against read code, model and macro.")
    parser.add_argument("--data", default=os.path.join(style.ROOT, "doc", "data"))
    parser.add_argument("--model", default=os.path.join(style.ROOT, "model", "results", "access_vs_code.csv"))
    parser.add_argument("--out", default=os.path.join(style.ROOT, "doc", "read_access.png"))
    args = parser.parse_args(argv)
    plot(args.data, args.model, args.out)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except style.CollectError as error:
        print(f"read_access: {error}", file=sys.stderr)
        sys.exit(2)
