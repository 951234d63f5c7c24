#!/usr/bin/env python3
"""Reads that flip the IOcell and reads that leave it, around the settled code, with the product's line timing."""

import math
import os
import re
import subprocess
import sys

from column import (PRINT_STEP, READ_SHARES, READ_WP, ROWS, PERIOD, BenchError, Schedule, figures_of)

# The search's codes in the last sign-off run (tt 1, ff 1, fs 2, ss 3, sf 4) and in the column
# bench on the drawn column with this IOcell (tt 3, ff 3, fs 7, ss 4, sf 1), with a code either side.
READ_CODES = {"tt": range(0, 5), "ff": range(0, 5), "fs": range(1, 8), "ss": range(2, 6), "sf": range(0, 6)}
MISMATCH_CODES = {"tt": (1, 3)}
WP_SCALES = [1.0, 0.8]
MEET = 0.010            # V, t and f this close count as collapsed
READS = [(1, 1), (1, 1), (0, 0), (0, 0)]    # (row, value): the IOcell starts at 0, so flip, same, flip, same


class Run:
    """One deck: an IOcell collapse with no source, then the four reads, at one code and pulse."""

    def __init__(self, figures, wp, code, vdd):
        self.wp, self.code, self.vdd = wp, code, vdd
        self.schedule = Schedule(figures, wp)
        read = self.schedule.read
        # COLLAPSE, io_axs alone with the IOcell holding 1, then 0. Each collapse is left to
        # regenerate as the rails take it, and the IOcell is loaded with 0 from din after it.
        self.collapses = []
        for _ in range(2):
            edge = self.schedule.edge
            self.schedule.io_axs.pulse(edge + read["wp_open"], edge + read["wp_close"], "{vw}",
                                       figures["destination_rise_ps"], figures["destination_fall_ps"])
            self.collapses.append((edge + read["wp_open"], edge + read["wp_close"]))
            load = edge + PERIOD / 2 + 2.0
            self.schedule.io_we.pulse(load, load + 1.0, "{vdd}", figures["io_we_rise_ps"], figures["io_we_fall_ps"])
            self.schedule.edge += PERIOD
        self.reads = []
        for row, value in READS:
            edge = self.schedule.edge
            self.schedule.read_row(row, value, "kinds")
            self.reads.append((edge + read["wp_open"], edge + read["wp_close"], edge + PERIOD - 0.5, value))

    def deck(self, header, netlist, title):
        sep = "_" if re.search(r"\bxcell0_t\b", netlist) else "."
        s = self.schedule
        f = s.f
        lines = [title, header, netlist,
                 f".param vr={READ_SHARES[self.code] * self.vdd:.4f} vw={self.vdd}",
                 f"Vvdd vdd 0 {self.vdd}"]
        for row in range(ROWS):
            lines += [f"Vaxs{row} axs{row}_s 0 {s.lines[row].text()}", f"Raxs{row} axs{row}_s axs{row} {f['source_ohm']:.0f}"]
        lines += [f"Vio io_axs_s 0 {s.io_axs.text()}", f"Rio io_axs_s io_axs {f['destination_ohm']:.0f}",
                  f"Vwe io_we_s 0 {s.io_we.text()}", f"Rwe io_we_s io_we {f['io_we_high_ohm']:.0f}",
                  f"Vqe q_en_s 0 {s.q_en.text()}", f"Rqe q_en_s q_en {f['q_en_high_ohm']:.0f}",
                  "Ropp oppose 0 1k",
                  "Vdin din_s 0 PWL(" + " ".join(f"{time:.4f}n {level}" for time, level in s.din) + ")",
                  "Rdin din_s din 1k",
                  "Xload dout 0 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16",
                  "Xcol " + " ".join(f"axs{row}" for row in range(ROWS)) +
                  " io_axs io_we q_en oppose din dout vdd vdd 0 sram_column"]
        lines.append(".ic " + " ".join(f"v(xcol.xcell{row}{sep}t)={self.vdd * (row % 2)} "
                                       f"v(xcol.xcell{row}{sep}f)={self.vdd * (1 - row % 2)}" for row in range(ROWS)))
        lines.append(f".ic v(xcol.xio{sep}t)=0 v(xcol.xio{sep}f)={self.vdd} v(xcol.xio{sep}m)=0")
        control = [".control", "set num_threads=1", "option method=gear reltol=1e-3",
                   f"save dout v(xcol.xio{sep}t) v(xcol.xio{sep}f)",
                   f"tran {PRINT_STEP} {s.edge:.3f}n",
                   f"let split = v(xcol.xio{sep}f) - v(xcol.xio{sep}t)",
                   "let gap = abs(split)"]
        for index, (opened, closed) in enumerate(self.collapses):
            control += [f"meas tran collapse{index}_at_close FIND split AT={closed:.3f}n",
                        f"meas tran collapse{index}_meet WHEN gap={MEET} FALL=1 TD={opened:.3f}n"]
        for index, (opened, closed, sample, _) in enumerate(self.reads):
            control += [f"meas tran read{index}_at_close FIND split AT={closed:.3f}n",
                        f"meas tran read{index}_dout FIND v(dout) AT={sample:.3f}n",
                        f"meas tran read{index}_end FIND split AT={sample:.3f}n"]
        return "\n".join(lines + control + [".endc", ".end"]) + "\n"


def results(values, run, vdd):
    """Errors, the IOcell's split at wp close for each read, and the collapse times."""
    try:
        errors = 0
        splits = []
        for index, (_, _, _, value) in enumerate(run.reads):
            right = (values[f"read{index}_dout"] > vdd / 2) == bool(value) and (values[f"read{index}_end"] > 0) == bool(value)
            errors += not right
            splits.append(values[f"read{index}_at_close"])
        collapses = []
        for index, (opened, _) in enumerate(run.collapses):
            meet = values.get(f"collapse{index}_meet")
            collapses.append((meet * 1e9 - opened) if meet is not None else math.inf)
            splits.append(values[f"collapse{index}_at_close"])
    except KeyError as missing:
        raise BenchError(f"measure {missing} did not run")
    return errors, splits, collapses


def run_deck(text, folder, name):
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, name + ".log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^Error: (?!measure)", result.stdout + result.stderr, re.M):
        raise BenchError(f"ngspice failed on {path}")
    values = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^(\w+)\s+=\s+([-+0-9.eE]+)", line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def mismatch_header(header, seed):
    changed = header.replace(".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1")
    changed = re.sub(r"^\.option seed=\d+", f".option seed={seed}", changed, flags=re.M)
    if ".param MC_MM_SWITCH=1" not in changed or f".option seed={seed}" not in changed:
        raise BenchError("header has no mismatch switch or seed to set")
    return changed


def main(arguments):
    samples = int(arguments[arguments.index("--samples") + 1]) if "--samples" in arguments else 0
    try:
        folder = os.environ["SIGNOFF_DIR"]
        corner = os.environ["SIGNOFF_CORNER"]
        process = os.environ["SIGNOFF_PROCESS"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        with open(os.environ["SIGNOFF_HEADER"]) as handle:
            header = handle.read()
        with open(os.environ["SIGNOFF_NETLIST"]) as handle:
            netlist = handle.read()
    except (KeyError, OSError, ValueError) as error:
        raise BenchError(f"signoff environment incomplete: {error}")
    if corner not in READ_WP:
        raise BenchError(f"no read pulse for corner {corner}")
    figures = figures_of(corner)

    errors = 0
    worst_close = math.inf
    worst_collapse = 0.0
    if samples:
        if process not in MISMATCH_CODES:
            raise BenchError(f"no mismatch codes for process {process}")
        cases = [(code, 1.0, seed) for code in MISMATCH_CODES[process] for seed in range(1, samples + 1)]
    else:
        cases = [(code, scale, None) for code in READ_CODES[process] for scale in WP_SCALES]
    for code, scale, seed in cases:
        run = Run(figures, READ_WP[corner] * scale, code, vdd)
        name = f"code{code}_wp{round(scale * 100)}" + (f"_seed{seed}" if seed else "")
        text = run.deck(mismatch_header(header, seed) if seed else header, netlist,
                        f"read kinds: code {code}, wp {run.wp:.3f} ns")
        case_errors, splits, collapses = results(run_deck(text, folder, name), run, vdd)
        errors += case_errors
        signed = [split * (1 if value else -1) for split, (_, _, _, value) in zip(splits, run.reads)]
        worst_close = min(worst_close, min(signed))
        worst_collapse = max(worst_collapse, max(collapses))
        print(f"{name}: errors {case_errors}, split at wp close (mV) "
              + " ".join(f"{split * 1e3:.1f}" for split in splits[:len(run.reads)])
              + ", collapse alone (mV) " + " ".join(f"{split * 1e3:.1f}" for split in splits[len(run.reads):])
              + ", t and f within 10 mV after (ns) " + " ".join(f"{time:.2f}" for time in collapses))
    print(f"read_errors = {errors}")
    print(f"weakest_split_at_close_mv = {worst_close * 1e3:.1f}")
    print(f"slowest_collapse_ns = {worst_collapse:.3f}" if math.isfinite(worst_collapse) else "collapse_missed = 1")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except BenchError as error:
        print(f"read_kinds: {error}", file=sys.stderr)
        sys.exit(2)
