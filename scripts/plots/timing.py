#!/usr/bin/env python3
import argparse
import os
import sys

import style
from style import plt

# Time is in clock periods; rising edges fall on whole numbers.
EDGE = 0.06
END = 18.6
BREAKS = [6.75, 12.75]
RESET_RELEASE = 1.5
TRIM_EN_RISE = 0.7
DONE = 9.5
SLEEP = (11.5, 14.5)
WRITE_EDGE = 10
READ_EDGES = (11, 17)
ACCESS = 0.3          # drawn read access, 6 ns of a 20 ns period

INK = "#1a1a1a"
HATCH = "#bbbbbb"


def wave(axis, y, changes, start):
    """A logic signal from its start level and a list of (time, level) changes."""
    times, levels = [0.0], [start]
    for time, level in changes:
        times += [time, time + EDGE]
        levels += [levels[-1], level]
    times.append(END)
    levels.append(levels[-1])
    axis.plot(times, [y + 0.6 * level for level in levels], color=INK, linewidth=1)


def bus(axis, y, segments):
    """A bus as (start, stop, text) segments; text None is undefined, hatched."""
    for start, stop, text in segments:
        left, right = start + EDGE, stop - EDGE
        xs = [start, left, right, stop, right, left, start]
        ys = [y + 0.3, y + 0.6, y + 0.6, y + 0.3, y, y, y + 0.3]
        if text is None:
            axis.fill(xs, ys, facecolor="white", edgecolor=INK, hatch="////", linewidth=0.8)
        else:
            axis.fill(xs, ys, facecolor="white", edgecolor=INK, linewidth=0.8)
            axis.text((start + stop) / 2, y + 0.3, text, ha="center", va="center", fontsize=7)


def clock(axis, y):
    changes = []
    for edge in range(1, int(END) + 1):
        changes += [(edge, 1), (edge + 0.5, 0)]
    wave(axis, y, [change for change in changes if change[0] < END], 0)


def brace(axis, start, stop, y, text):
    axis.annotate("", xy=(start, y), xytext=(stop, y),
                  arrowprops={"arrowstyle": "<->", "color": "#555555", "linewidth": 0.8})
    axis.text((start + stop) / 2, y - 0.12, text, ha="center", va="top", fontsize=7, color="#333333")


def plot(out):
    style.setup()
    figure, axis = plt.subplots(figsize=(8.0, 4.6))
    names = ["clk", "rst_n", "trim_en", "sleep", "we", "addr[3:0]", "din[15:0]", "dout[15:0]",
             "code_read[2:0]", "trim_done"]
    rows = {name: (len(names) - index) * 1.0 for index, name in enumerate(names)}

    clock(axis, rows["clk"])
    wave(axis, rows["rst_n"], [(RESET_RELEASE, 1)], 0)
    wave(axis, rows["trim_en"], [(TRIM_EN_RISE, 1)], 0)
    wave(axis, rows["sleep"], [(SLEEP[0], 1), (SLEEP[1], 0)], 0)
    wave(axis, rows["we"], [(WRITE_EDGE - 0.5, 1), (WRITE_EDGE + 0.5, 0)], 0)
    bus(axis, rows["addr[3:0]"], [(0, WRITE_EDGE - 0.5, None), (WRITE_EDGE - 0.5, READ_EDGES[0] + 0.5, "A"),
                                  (READ_EDGES[0] + 0.5, READ_EDGES[1] - 0.5, None),
                                  (READ_EDGES[1] - 0.5, READ_EDGES[1] + 0.5, "B"), (READ_EDGES[1] + 0.5, END, None)])
    bus(axis, rows["din[15:0]"], [(0, WRITE_EDGE - 0.5, None), (WRITE_EDGE - 0.5, WRITE_EDGE + 0.5, "D"),
                                  (WRITE_EDGE + 0.5, END, None)])
    first, second = READ_EDGES[0] + ACCESS, READ_EDGES[1] + ACCESS
    bus(axis, rows["dout[15:0]"], [(0, first, None), (first, second, "D"), (second, END, "M[B]")])
    bus(axis, rows["code_read[2:0]"], [(0, 4.5, "0"), (4.5, 7.5, "search"), (7.5, BREAKS[1], "settled code"),
                                       (BREAKS[1], END, "settled code")])
    wave(axis, rows["trim_done"], [(DONE, 1)], 0)

    # BREAKS in the search and in sleep
    for spot in BREAKS:
        axis.axvspan(spot - 0.12, spot + 0.12, color="white", zorder=3)
        for offset in (-0.12, 0.12):
            axis.plot([spot + offset - 0.08, spot + offset + 0.08], [0.6, len(names) + 0.9],
                      color="#777777", linewidth=0.6, zorder=4)

    # READ ACCESS
    for edge in READ_EDGES:
        y = rows["dout[15:0]"] + 0.85
        axis.plot([edge, edge], [rows["clk"], y], color="#c0392b", linewidth=0.6, linestyle=":")
        axis.annotate("", xy=(edge + ACCESS, y), xytext=(edge - 0.02, y),
                      arrowprops={"arrowstyle": "->", "color": "#c0392b", "linewidth": 1.2,
                                  "shrinkA": 0, "shrinkB": 0})
    axis.text(READ_EDGES[0] + ACCESS + 0.05, rows["dout[15:0]"] + 0.85, "read access", fontsize=7,
              color="#c0392b", va="center", bbox={"facecolor": "white", "edgecolor": "none", "pad": 0.5})

    # PHASES
    low = 0.15
    brace(axis, 0, RESET_RELEASE, low, "reset")
    brace(axis, RESET_RELEASE, 3.5, low, "hold-off\n2 edges")
    brace(axis, 3.5, DONE, low, "search, busy")
    brace(axis, DONE, WRITE_EDGE + 0.5, low, "write A")
    brace(axis, WRITE_EDGE + 0.5, READ_EDGES[0] + 0.5, low, "read A")
    brace(axis, SLEEP[0], SLEEP[1], low, "sleep")
    brace(axis, SLEEP[1], 16.5, low, "hold-off\n2 edges")
    brace(axis, 16.5, 17.5, low, "read B")

    for name, y in rows.items():
        axis.text(-0.2, y + 0.3, name, ha="right", va="center", fontsize=8)
    axis.set_xlim(-2.2, END)
    axis.set_ylim(-0.75, len(names) + 1)
    axis.axis("off")
    bottom = style.footnote(figure, "Drawn, not simulated. Hatched: inputs ignored, or outputs not valid. "
                                    "The breaks shorten the search and the sleep.")
    figure.tight_layout(rect=(0, bottom, 1, 1))
    style.save(figure, out)


def main(argv):
    parser = argparse.ArgumentParser(description="Timing diagram of the macro's pins.")
    parser.add_argument("--out", default=os.path.join(style.ROOT, "doc", "timing.png"))
    args = parser.parse_args(argv)
    plot(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
