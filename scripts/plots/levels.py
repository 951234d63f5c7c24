#!/usr/bin/env python3
import argparse
import os
import sys

import style
from style import CORNERS, COLOURS, LABELS, plt


def plot(data_folder, model_levels, out):
    style.setup()
    levels = style.generator_levels(data_folder)
    macro = style.macro_points(data_folder)
    run = style.collect_runs.run_of(os.path.join(data_folder, "generator_levels.csv"))
    model = style.by_corner(style.collect_runs.read_model(model_levels)) if model_levels else {}

    figure, axes = plt.subplots(1, 2, figsize=(7.0, 3.2), sharey=True)
    codes = list(range(8))
    for side, (axis, title) in enumerate(zip(axes, ("read level vr", "write level vw"))):
        for corner in CORNERS:
            values = [levels[(corner, code)][side] for code in codes]
            axis.plot(codes, values, "o-", color=COLOURS[corner], markersize=3, linewidth=1,
                      label=LABELS[corner])
            if corner in model:
                rows = sorted(model[corner], key=lambda row: row["code"])
                key = "v_read_v" if side == 0 else "v_write_v"
                axis.plot([row["code"] for row in rows], [row[key] for row in rows], "--",
                          color=COLOURS[corner], linewidth=0.8)
            if side == 0:
                settled = int(macro[corner]["trim_code"])
                axis.plot(settled, levels[(corner, settled)][0], "s", markersize=7, markerfacecolor="none",
                          markeredgecolor=COLOURS[corner])
        axis.set_title(title)
        axis.set_xlabel("code")
        axis.set_xticks(codes)
    axes[0].set_ylabel("level at the line (V)")
    axes[0].plot([], [], "s", markersize=7, markerfacecolor="none", markeredgecolor="#555555",
                 label="code the search settled at")
    axes[0].legend(loc="upper left")
    if model:
        axes[1].plot([], [], "--", color="#555555", label="model")
        axes[1].legend(loc="upper left")
    source = f"Points: generator bench, schematic, run {run}. Squares: macro bench, run {run}."
    if model:
        source += " Dashed: model levels.csv."
    bottom = style.footnote(figure, source)
    figure.tight_layout(rect=(0, bottom, 1, 1))
    style.save(figure, out)


def main(argv):
    parser = argparse.ArgumentParser(description="Each code's read and write level at each corner.")
    parser.add_argument("--data", default=os.path.join(style.ROOT, "doc", "data"))
    parser.add_argument("--model", help="the model's levels.csv, drawn dashed over the bench's levels")
    parser.add_argument("--out", default=os.path.join(style.ROOT, "doc", "levels.png"))
    args = parser.parse_args(argv)
    plot(args.data, args.model, args.out)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except style.CollectError as error:
        print(f"levels: {error}", file=sys.stderr)
        sys.exit(2)
