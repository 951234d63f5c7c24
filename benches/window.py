#!/usr/bin/env python3
"""Read window, write level, static collapse and IOcell offset of one column at one corner."""

import math
import os
import re
import subprocess
import sys

ROWS = 16
READ_LEVELS = [0.60 + 0.025 * step for step in range(15)]     # share of vdd
WRITE_LEVELS = [0.80 + 0.025 * step for step in range(9)]
OFFSET_SAMPLES = 20
OFFSET_SPAN = 0.2          # V, bisection range of the rail signal
OFFSET_STEPS = 9
COLLAPSE_SHARE = 0.1       # t - f below this share of vdd counts as collapsed
SIGMAS = 6

# Pulses of the copy, ns. They stand in for the timing replica's own pulses. A read's
# wp is one N-rail time constant, as the rail timer is designed to give it.
PERIOD = 10.0
LOAD_WIDTH = 1.0
READ_WP = {"tt": 0.78, "ff": 0.76, "fs": 1.13, "ss": 0.80, "sf": 0.80}
READ_HOLD = 0.8            # rp open after wp closes
WRITE_WP = 2.0
LEAD = 0.2                 # rp opens ahead of wp
EDGE = 0.1

# Each row is read twice, so a source that loses its data fails the second. The IOcell
# is preset before every read: against the value for a read that flips it, to the value
# for one that leaves it. Writes carry no preset.
FLIP, SAME = "flip", "same"
SEQUENCE = [("read", 1, 1, FLIP), ("read", 1, 1, SAME), ("read", 0, 0, FLIP), ("read", 0, 0, SAME),
            ("write", 1, 0, None), ("write", 0, 1, None)]
READS = [entry for entry in SEQUENCE if entry[0] == "read"]


class BenchError(Exception):
    pass


# MEASUREMENTS

def read_window(levels, passed, signal, need):
    """Lowest level that passes with at least `need` of signal, and the top of the
    passing run above it. None when no level qualifies."""
    if not (len(levels) == len(passed) == len(signal)) or not levels:
        raise BenchError("window: levels, results and signals differ in length")
    if any(later <= earlier for earlier, later in zip(levels, levels[1:])):
        raise BenchError("window: levels do not rise")
    for index, level in enumerate(levels):
        if passed[index] and signal[index] >= need:
            top = index
            while top + 1 < len(levels) and passed[top + 1]:
                top += 1
            return level, levels[top]
    return None


def lowest_passing_run(levels, passed):
    """Lowest level from which every higher level passes; None if the top fails."""
    if len(levels) != len(passed) or not levels:
        raise BenchError("write level: levels and results differ in length")
    if any(later <= earlier for earlier, later in zip(levels, levels[1:])):
        raise BenchError("write level: levels do not rise")
    if not passed[-1]:
        return None
    index = len(levels) - 1
    while index > 0 and passed[index - 1]:
        index -= 1
    return levels[index]


def threshold(decide, low, high, steps):
    """Bisection for the value where decide() turns from False to True."""
    if decide(low) or not decide(high):
        raise BenchError(f"threshold: no single crossing between {low} and {high}")
    for _ in range(steps):
        middle = (low + high) / 2
        if decide(middle):
            high = middle
        else:
            low = middle
    return (low + high) / 2


def mean_sigma(values):
    if len(values) < 3:
        raise BenchError(f"offset: {len(values)} samples, at least 3 needed")
    if not all(math.isfinite(value) for value in values):
        raise BenchError("offset: a sample is not finite")
    mean = sum(values) / len(values)
    variance = sum((value - mean) ** 2 for value in values) / (len(values) - 1)
    return mean, math.sqrt(variance)


def collapse_level(levels, high_node, low_node, vdd):
    """First access-gate level at which the held state has fallen to within
    COLLAPSE_SHARE of the supply; None if it holds to the end."""
    if not (len(levels) == len(high_node) == len(low_node)) or not levels:
        raise BenchError("collapse: sweep columns differ in length")
    for level, high, low in zip(levels, high_node, low_node):
        if high - low < COLLAPSE_SHARE * vdd:
            return level
    return None


# SIMULATION

def run_deck(text, folder, name):
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, name + ".log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^Error", result.stdout + result.stderr, re.M):
        raise BenchError(f"ngspice failed on {path}")
    values = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^(\w+)\s+=\s+([-+0-9.eE]+)\s*$", line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def pulse(points, start, stop, level):
    points += [f"{start:.3f}n 0", f"{start + EDGE:.3f}n {level:.4f}",
               f"{stop:.3f}n {level:.4f}", f"{stop + EDGE:.3f}n 0"]


def column_deck(prelude, vdd, read_level, write_level, wp, opposed=False):
    """The column with its lines from bench sources. With opposed set, only the reads run,
    each against the opposing path, as the search's replica copies do."""
    sequence = READS if opposed else SEQUENCE
    lines = {row: ["0 0"] for row in range(ROWS)}
    io_line, load, data, oppose = ["0 0"], ["0 0"], ["0 0"], ["0 0"]
    checks, signals = [], []

    def drive(points, time, level):
        points += [f"{time:.3f}n {float(points[-1].split()[1]):.4f}", f"{time + EDGE:.3f}n {level:.4f}"]

    for step, (kind, row, value, preset) in enumerate(sequence):
        start = 1 + step * PERIOD
        copy = start + LOAD_WIDTH + 0.5
        if kind == "read":
            drive(data, start - 0.5, vdd * (1 - value if preset == FLIP else value))
            pulse(load, start, start + LOAD_WIDTH, vdd)
            # After the preset, d selects the opposing path that works against the value read.
            drive(data, start + LOAD_WIDTH + 0.1, vdd * (1 - value))
            pulse(lines[row], copy, copy + LEAD + wp + READ_HOLD, read_level)
            pulse(io_line, copy + LEAD, copy + LEAD + wp, write_level)
            if opposed:
                pulse(oppose, copy, copy + LEAD + wp + READ_HOLD, vdd)
            checks.append((f"v(xcol.xio.f)-v(xcol.xio.t)", value, start + PERIOD - 0.5))
            signals.append((copy + LEAD + wp, value, preset))
        else:
            drive(data, start - 0.5, vdd * value)
            # The IOcell stays loaded through the copy, as in the macro's writes.
            pulse(load, start, copy + LEAD + WRITE_WP + READ_HOLD, vdd)
            pulse(io_line, copy, copy + LEAD + WRITE_WP + READ_HOLD, read_level)
            pulse(lines[row], copy + LEAD, copy + LEAD + WRITE_WP, write_level)
            checks.append((f"v(xcol.xcell{row}.t)-v(xcol.xcell{row}.f)", value, start + PERIOD - 0.5))
    stop = 1 + len(sequence) * PERIOD
    written = {row for kind, row, _, _ in sequence if kind == "write"}

    text = [prelude, f"Vvdd vdd 0 {vdd}"]
    for row in range(ROWS):
        text.append(f"Vl{row} l{row} 0 PWL({' '.join(lines[row])})")
        text.append(f"Rl{row} l{row} axs{row} 200")
    text += [f"Vlio lio 0 PWL({' '.join(io_line)})", "Rlio lio io_axs 200",
             f"Vwe we_s 0 PWL({' '.join(load)})", "Rwe we_s io_we 500",
             f"Vdin din_s 0 PWL({' '.join(data)})", "Rdin din_s din 1k",
             f"Vopp opp_s 0 PWL({' '.join(oppose)})", "Ropp opp_s oppose 1k",
             "Vqe q_en 0 0",
             "Xload dout 0 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16",
             "Xcol " + " ".join(f"axs{row}" for row in range(ROWS)) +
             " io_axs io_we q_en oppose din dout vdd vdd 0 sram_column"]
    states = [f"v(xcol.xcell{row}.t)={vdd * (row % 2)} v(xcol.xcell{row}.f)={vdd * (1 - row % 2)}"
              for row in range(ROWS)]
    text.append(".ic " + " ".join(states) + f" v(xcol.xio.t)={vdd} v(xcol.xio.f)=0")
    control = ["set num_threads=1", "option method=gear reltol=1e-3",
               f"tran 10p {stop}n",
               "let signal = v(xcol.blfp)-v(xcol.bltp)+v(xcol.blfn)-v(xcol.bltn)"]
    for index, (expression, _, when) in enumerate(checks):
        control.append(f"let probe{index} = {expression}")
        control.append(f"meas tran check{index} FIND probe{index} AT={when:.3f}n")
    for index, (when, _, _) in enumerate(signals):
        control.append(f"meas tran signal{index} FIND signal AT={when:.3f}n")
    for row in range(ROWS):
        if row not in written:
            control.append(f"let keep{row} = v(xcol.xcell{row}.t)-v(xcol.xcell{row}.f)")
            control.append(f"meas tran keep{row} FIND keep{row} AT={stop - 0.1:.3f}n")
    text += [".control"] + control + [".endc", ".end"]
    return "\n".join(text) + "\n", checks, signals, written


def column_copies(prelude, vdd, read_level, write_level, wp, folder, name, opposed=False):
    """Whether every copy was right and the idle cells kept their data, and the weakest
    copy signal at wp close of each kind of read."""
    text, checks, signals, written = column_deck(prelude, vdd, read_level, write_level, wp, opposed)
    values = run_deck(text, folder, name)
    try:
        copies = all((values[f"check{index}"] > 0) == bool(value)
                     for index, (_, value, _) in enumerate(checks))
        kept = all((values[f"keep{row}"] > 0) == bool(row % 2) for row in range(ROWS) if row not in written)
        signal = {kind: min(values[f"signal{index}"] * (1 if value else -1)
                            for index, (_, value, preset) in enumerate(signals) if preset == kind)
                  for kind in (FLIP, SAME)}
    except KeyError as missing:
        raise BenchError(f"{name}: measure {missing} did not run")
    return copies and kept, signal


def collapse_deck(prelude, vdd, block):
    """DC sweep of one access gate on the column's loaded rails, the cell holding t high."""
    lines = " ".join("sweep" if block == "cell" and row == 0 else "0" for row in range(ROWS))
    io_line = "sweep" if block == "iocell" else "0"
    high = "xcol.xcell0.t" if block == "cell" else "xcol.xio.t"
    low = "xcol.xcell0.f" if block == "cell" else "xcol.xio.f"
    return "\n".join([
        prelude, f"Vvdd vdd 0 {vdd}", "Vsweep sweep 0 0", "Vdin din 0 0",
        f"Xcol {lines} {io_line} 0 0 0 din dout vdd vdd 0 sram_column",
        f".nodeset v({high})={vdd} v({low})=0",
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        f"dc Vsweep 0 {vdd} 0.005", f"wrdata collapse_{block}.txt v({high}) v({low})",
        ".endc", ".end"]) + "\n"


def static_collapse(prelude, vdd, folder, block):
    run_deck(collapse_deck(prelude, vdd, block), folder, f"collapse_{block}")
    path = os.path.join(folder, f"collapse_{block}.txt")
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle if line.strip()]
        table = [[float(field) for field in row] for row in rows[1:]]
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read {path}: {error}")
    if len(table) < 10 or any(len(row) != 3 for row in table):
        raise BenchError(f"{path} is short or garbled")
    return collapse_level([row[0] for row in table], [row[1] for row in table], [row[2] for row in table], vdd)


def phantom_deck(prelude, vdd, din):
    """Operating point of an idle column with the opposing path on."""
    states = " ".join(f"v(xcol.xcell{row}.t)={vdd * (row % 2)} v(xcol.xcell{row}.f)={vdd * (1 - row % 2)}"
                      for row in range(ROWS))
    return "\n".join([
        prelude, f"Vvdd vdd 0 {vdd}", f"Vdin din 0 {vdd * din}", f"Vopp oppose 0 {vdd}",
        "Xcol " + " ".join(["0"] * ROWS) + " 0 0 0 oppose din dout vdd vdd 0 sram_column",
        f".nodeset {states} v(xcol.xio.t)={vdd} v(xcol.xio.f)=0",
        ".control", "set num_threads=1", "op",
        "let signal = v(xcol.blfp)-v(xcol.bltp)+v(xcol.blfn)-v(xcol.bltn)",
        "echo \"phantom = $&signal\"", ".endc", ".end"]) + "\n"


def phantom_signal(prelude, vdd, folder):
    """The opposing path's rail signal, the smaller of its two directions. d high must
    ask for a 1, d low for a 0."""
    found = []
    for din in (1, 0):
        values = run_deck(phantom_deck(prelude, vdd, din), folder, f"phantom_{din}")
        if "phantom" not in values:
            raise BenchError(f"phantom {din}: the operating point printed nothing")
        found.append(values["phantom"] * (1 if din else -1))
    return min(found)


def offset_deck(prelude, vdd, write_level, rail_signal, wp):
    """The IOcell alone, preset to f low, collapsed at the write level on rails that
    favour f high by rail_signal (half on bltp, half on blfn), then released."""
    release = 0.3 + wp
    return "\n".join([
        prelude, f"Vvdd vdd 0 {vdd}",
        f"Vtp bltp 0 {vdd - rail_signal / 2:.6f}", f"Vfp blfp 0 {vdd}",
        "Vtn bltn 0 0", f"Vfn blfn 0 {rail_signal / 2:.6f}",
        f"Vio io_axs 0 PWL(0 0 0.2n 0 0.3n {write_level:.4f} {release:.3f}n {write_level:.4f} {release + EDGE:.3f}n 0)",
        "Xio io_axs 0 0 0 0 dout bltp bltn blfp blfn vdd vdd 0 iocell",
        f".ic v(xio.t)={vdd} v(xio.f)=0",
        ".control", "set num_threads=1", f"tran 5p {release + 3:.3f}n",
        "let split = v(xio.f)-v(xio.t)", f"meas tran decided FIND split AT={release + 2.9:.3f}n",
        ".endc", ".end"]) + "\n"


def iocell_offset(header, netlist_text, vdd, write_level, wp, folder, seed):
    mismatch = header.replace(".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1")
    mismatch = re.sub(r"^\.option seed=\d+", f".option seed={seed}", mismatch, flags=re.M)
    if ".param MC_MM_SWITCH=1" not in mismatch or f".option seed={seed}" not in mismatch:
        raise BenchError("header has no mismatch switch or seed to set")
    prelude = mismatch + "\n" + netlist_text

    def flips(rail_signal):
        values = run_deck(offset_deck(prelude, vdd, write_level, rail_signal, wp), folder, f"offset_{seed}")
        if "decided" not in values:
            raise BenchError(f"offset sample {seed}: measure did not run")
        return values["decided"] > 0

    return threshold(flips, -OFFSET_SPAN, OFFSET_SPAN, OFFSET_STEPS)


def lowest_passing(levels, passed):
    """Lowest level that passes; None if none does."""
    if len(levels) != len(passed) or not levels:
        raise BenchError("search: levels and results differ in length")
    for level, ok in zip(levels, passed):
        if ok:
            return level
    return None


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        process = os.environ["SIGNOFF_PROCESS"]
        with open(os.environ["SIGNOFF_HEADER"]) as handle:
            header = handle.read()
        with open(os.environ["SIGNOFF_NETLIST"]) as handle:
            netlist_text = handle.read()
    except (KeyError, OSError, ValueError) as error:
        raise BenchError(f"signoff environment incomplete: {error}")
    if process not in READ_WP:
        raise BenchError(f"no read pulse for process {process}")
    wp = READ_WP[process]
    prelude = header + "\n" + netlist_text

    offsets = [iocell_offset(header, netlist_text, vdd, vdd, wp, folder, seed)
               for seed in range(1, OFFSET_SAMPLES + 1)]
    mean, sigma = mean_sigma(offsets)
    need = abs(mean) + SIGMAS * sigma
    phantom = phantom_signal(prelude, vdd, folder)

    read_results = [column_copies(prelude, vdd, share * vdd, vdd, wp, folder, f"read_{index}")
                    for index, share in enumerate(READ_LEVELS)]
    weakest = [min(signal.values()) for _, signal in read_results]
    window = read_window(READ_LEVELS, [ok for ok, _ in read_results], weakest, need)
    opposed = [column_copies(prelude, vdd, share * vdd, vdd, wp, folder, f"opposed_{index}", opposed=True)[0]
               for index, share in enumerate(READ_LEVELS)]
    search_low = lowest_passing(READ_LEVELS, opposed)
    middle = (window[0] + window[1]) / 2 if window else 0.8
    write_results = [column_copies(prelude, vdd, middle * vdd, share * vdd, wp, folder, f"write_{index}")[0]
                     for index, share in enumerate(WRITE_LEVELS)]
    write_low = lowest_passing_run(WRITE_LEVELS, write_results)
    cell_collapse = static_collapse(prelude, vdd, folder, "cell")
    iocell_collapse = static_collapse(prelude, vdd, folder, "iocell")

    with open(os.path.join(folder, "window.csv"), "w") as handle:
        handle.write("read_share,copies_pass,flip_signal_mv,same_signal_mv,opposed_pass\n")
        for share, (ok, signal), against in zip(READ_LEVELS, read_results, opposed):
            handle.write(f"{share:.3f},{int(ok)},{signal[FLIP] * 1e3:.1f},{signal[SAME] * 1e3:.1f},{int(against)}\n")

    print(f"read_wp_ns = {wp:.2f}")
    print(f"iocell_offset_mean_mv = {mean * 1e3:.2f}")
    print(f"iocell_offset_sigma_mv = {sigma * 1e3:.2f}")
    print(f"signal_need_mv = {need * 1e3:.1f}")
    print(f"phantom_mv = {phantom * 1e3:.1f}")
    for share, (ok, signal), against in zip(READ_LEVELS, read_results, opposed):
        print(f"read_{round(share * 1000)}_flip_signal_mv = {signal[FLIP] * 1e3:.1f}")
        print(f"read_{round(share * 1000)}_same_signal_mv = {signal[SAME] * 1e3:.1f}")
        print(f"read_{round(share * 1000)}_pass = {int(ok)}")
        print(f"read_{round(share * 1000)}_opposed_pass = {int(against)}")
    if window:
        print(f"read_low_share = {window[0]:.3f}")
        print(f"read_high_share = {window[1]:.3f}")
    else:
        print("read_window = 0")
    print(f"search_low_share = {search_low:.3f}" if search_low else "search_passes = 0")
    print(f"write_low_share = {write_low:.3f}" if write_low else "write_works = 0")
    print(f"cell_collapse_share = {cell_collapse / vdd:.3f}" if cell_collapse else "cell_holds_to_vdd = 1")
    print(f"iocell_collapse_share = {iocell_collapse / vdd:.3f}" if iocell_collapse else "iocell_holds_to_vdd = 1")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"window: {error}", file=sys.stderr)
        sys.exit(2)
