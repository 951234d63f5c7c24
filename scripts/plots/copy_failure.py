#!/usr/bin/env python3
import argparse
import os
import sys

import style
from style import CORNERS, LABELS, plt

LEVELS = [-12, -10, -8, -6, -4, -2, 0]
WRONG = "#d62728"


def plot(data_folder, model_failure, out):
    style.setup()
    macro = style.macro_points(data_folder)
    levels = style.generator_levels(data_folder)
    run = style.collect_runs.run_of(os.path.join(data_folder, "macro.csv"))
    model = style.by_corner(style.collect_runs.read_model(model_failure))

    figure, axes = plt.subplots(2, 3, figsize=(7.6, 5.0))
    shading = None
    write_codes = sorted({int(point["code_write"]) for point in macro.values()})
    for axis, corner in zip(axes.flat, CORNERS):
        rows = model.get(corner, [])
        if len(rows) >= 3:
            shading = axis.tricontourf([row["v_read_v"] for row in rows], [row["v_write_v"] for row in rows],
                                       [max(row["log10_p_fail"], LEVELS[0]) for row in rows],
                                       levels=LEVELS, cmap="viridis_r", extend="neither")
        else:
            axis.text(0.5, 0.5, "no model data", transform=axis.transAxes, ha="center", color="#888888")
        point = macro[corner]
        write_code = int(point["code_write"])
        settled = int(point["trim_code"])
        for code, marker, errors in ((0, "^", point["bit_errors_untrimmed"]), (settled, "o", point["bit_errors"])):
            axis.plot(levels[(corner, code)][0], levels[(corner, write_code)][1], marker,
                      color="white" if int(errors) == 0 else WRONG, markeredgecolor="black", markersize=6)
        axis.set_title(LABELS[corner])
        axis.set_xlabel("vr (V)")
        axis.set_ylabel("vw (V)")
        axis.grid(False)

    legend = axes.flat[5]
    legend.axis("off")
    legend.plot([], [], "o", color="white", markeredgecolor="black", label="settled read code")
    legend.plot([], [], "^", color="white", markeredgecolor="black", label="code 0 before the search")
    legend.plot([], [], "s", color="white", markeredgecolor="black", label="0 bit errors")
    legend.plot([], [], "s", color=WRONG, markeredgecolor="black", label="bits read wrong")
    legend.legend(loc="upper left", title="macro, write code " + ", ".join(str(code) for code in write_codes))
    if shading is not None:
        bar = figure.colorbar(shading, ax=legend, location="bottom", fraction=0.5, pad=0.05)
        bar.set_label("model: log10 of copy-failure probability")
    bottom = style.footnote(figure, f"Shading: model copy_failure.csv. Points: macro bench errors (extracted column, schematic "
                           f"periphery) at the generator bench's levels (schematic), run {run}.")
    figure.tight_layout(rect=(0, bottom, 1, 1))
    style.save(figure, out)


def main(argv):
    parser = argparse.ArgumentParser(description="Model copy-failure map over both levels with the macro's points.")
    parser.add_argument("--data", default=os.path.join(style.ROOT, "doc", "data"))
    parser.add_argument("--model", default=os.path.join(style.ROOT, "model", "results", "copy_failure.csv"))
    parser.add_argument("--out", default=os.path.join(style.ROOT, "doc", "copy_failure.png"))
    args = parser.parse_args(argv)
    plot(args.data, args.model, args.out)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except style.CollectError as error:
        print(f"copy_failure: {error}", file=sys.stderr)
        sys.exit(2)
