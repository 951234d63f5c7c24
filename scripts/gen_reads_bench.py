#!/usr/bin/env python3
"""Type out benches/reads.sp and benches/step.sp with their schedules, which
benches/reads_post.py and benches/step_post.py read."""

import csv

from gen_macro_bench import STEP_PS   # the step cap of every macro bench

PERIOD_NS = 20.0
FIRST_EDGE_NS = 5.0
EDGE_NS = 0.15
ROWS = 16
BITS = 16
RELEASE_EDGE = 2            # rst_n rises in the low half before this edge
HOLD_OFF = 2
DEFAULT_CODE = 1
STEP_CODE = 2               # the code that the search settles at in the macro at ss

# SEQUENCE, (access, row, kind of read)
# Rows 0 and 1 hold a word and its inverse, so every column reads both values
# in each kind of read.
SEQUENCE = [
    ("write", 0, ""),
    ("write", 1, ""),
    ("read", 0, "flip"),
    ("read", 0, "repeat"),
    ("read", 1, "flip"),
    ("read", 1, "repeat"),
    ("write", 0, ""),
    ("read", 0, "after_write"),
    ("write", 1, ""),
    ("read", 1, "after_write"),
    ("read", 0, "flip"),
    ("read", 0, "repeat"),
]


def edge(index):
    return FIRST_EDGE_NS + index * PERIOD_NS


def word(row):
    return sum(1 << bit for bit in range(BITS) if (row + bit) % 2)


# The step bench's shorter sequence, run twice: a flipping read, then a read straight
# after its own write while dout holds the other word, which is the slowest read at
# ss, then a flipping read again.
STEP_SEQUENCE = [
    ("write", 0, ""),
    ("write", 1, ""),
    ("read", 0, "flip"),
    ("write", 1, ""),
    ("read", 1, "after_write"),
    ("read", 0, "flip"),
]


def accesses(sequence=SEQUENCE):
    first = RELEASE_EDGE + HOLD_OFF
    return [(first + number, kind, row, read) for number, (kind, row, read) in enumerate(sequence)]


def pwl(points):
    return " ".join(f"{time_ns:.3f}n {value}" for time_ns, value in points)


def stepped(levels):
    """PWL points of a signal that takes levels[index] from the falling edge before that edge."""
    points, current = [(0.0, "0")], "0"
    for index in sorted(levels):
        value = levels[index]
        if value == current:
            continue
        change = edge(index) - PERIOD_NS / 2
        points += [(change, current), (change + EDGE_NS, value)]
        current = value
    return points


def level(high):
    return "{vdd}" if high else "0"


def stimulus(plan):
    we, addr, din = {}, [dict() for _ in range(4)], [dict() for _ in range(BITS)]
    for index, kind, row, _ in plan:
        we[index] = level(kind == "write")
        for bit in range(4):
            addr[bit][index] = level(row >> bit & 1)
        if kind == "write":
            for bit in range(BITS):
                din[bit][index] = level(word(row) >> bit & 1)
    release = edge(RELEASE_EDGE) - PERIOD_NS / 2
    lines = [
        "* CLOCK AND CONTROL, through 1 kohm with 150 ps edges",
        f"Vclk clk_s 0 PULSE(0 {{vdd}} {FIRST_EDGE_NS}n {EDGE_NS}n {EDGE_NS}n {PERIOD_NS / 2 - EDGE_NS}n {PERIOD_NS}n)",
        "Rclk clk_s clk 1k",
        f"Vrst rst_s 0 PWL({pwl([(0.0, '0'), (release, '0'), (release + EDGE_NS, '{vdd}')])})",
        "Rrst rst_s rst_n 1k",
        "Vsleep sleep_s 0 0",
        "Rsleep sleep_s sleep 1k",
        f"Vwe we_s 0 PWL({pwl(stepped(we))})",
        "Rwe we_s we 1k",
    ]
    for bit in range(4):
        lines.append(f"Vaddr{bit} addr{bit}_s 0 PWL({pwl(stepped(addr[bit]))})")
        lines.append(f"Raddr{bit} addr{bit}_s addr{bit} 1k")
    lines += ["", "* WRITE CODE, top code"]
    lines += [f"Vcw{bit} code_write{bit} 0 {{vdd}}" for bit in range(3)]
    lines += ["", "* DATA IN"]
    for bit in range(BITS):
        lines.append(f"Vdin{bit} din{bit}_s 0 PWL({pwl(stepped(din[bit]))})")
        lines.append(f"Rdin{bit} din{bit}_s din{bit} 1k")
    lines += ["", "* DATA OUT LOADS, 20 fF each"]
    lines += [f"Xload{bit} dout{bit} 0 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16" for bit in range(BITS)]
    return lines


def blocks():
    axs = " ".join(f"axs{row}" for row in range(ROWS))
    enables = " ".join(f"on{row}" for row in range(ROWS))
    lines = [
        "* MACRO BLOCKS, the search idle",
        ".include cells/portless_sram.spice",
        "Xdec clk addr0 addr1 addr2 addr3 we 0 0 0 0 0 0 row_on",
        f"+ {enables} we_q we_n vddp 0 row_decoder",
        "Xpg clk rst_n sleep 0 we_q we_n 0 vr vw en row_on io_on src_row io_we replica_io_we replica_oppose q_en vddp 0 pulse_generator",
        "Xgen en cr0 cr1 cr2 code_write0 code_write1 code_write2 vr vw vddp 0 vaxs_generator",
    ]
    lines += [f"Xrow{row} on{row} src_row we_q vr vw axs{row} vddp 0 row_driver" for row in range(ROWS)]
    lines.append("Xrowio io_on we_q src_row vr vw io_axs vddp 0 row_driver")
    lines += [f"Xcol{bit} {axs} io_axs io_we q_en 0 din{bit} dout{bit} vdda vddp 0 sram_column" for bit in range(BITS)]
    lines.append(f"Xreplica {axs} io_axs replica_io_we q_en 0 0 replica_q vddp vddp 0 sram_column")
    return lines


def initial_state():
    lines = ["* INITIAL STATE, applied to the operating point only",
             "* .ic does not take {vdd} at 1.98 V, so a high node starts at 1.2 V."]
    for column in [f"xcol{bit}" for bit in range(BITS)] + ["xreplica"]:
        for row in range(ROWS):
            lines.append(f".ic v({column}.xcell{row}.t)=0 v({column}.xcell{row}.f)=1.2")
        lines.append(f".ic v({column}.xio.t)=1.2 v({column}.xio.f)=0 v({column}.xio.m)=1.2")
    lines.append(".ic v(xpg.dt)=1.2 v(xpg.df)=0")
    return lines


def control(plan, steps):
    """One transient a step cap; a single cap writes out.txt, several write out_<cap>ps.txt."""
    douts = " ".join(f"dout{bit}" for bit in range(BITS))
    nodes = " ".join(f"xcol{bit}.xio.t xcol{bit}.xio.f" for bit in range(BITS))
    splits = " ".join(f"split{bit}" for bit in range(BITS))
    stop = edge(plan[-1][0] + 1)
    lines = [
        ".control",
        "set num_threads=1",
        f"save clk q_en io_axs xpg.wp xpg.dt xpg.df {douts} {nodes}",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for step in steps:
        trace = "out.txt" if len(steps) == 1 else f"out_{step}ps.txt"
        lines += [
            "",
            f"* STEP CAPPED AT {step} PS",
            f"tran 0.5n {stop:.1f}n 0 {step}p",
            "* IOCELL SPLITS, f - t of each data IOcell",
        ]
        lines += [f"let split{bit} = v(xcol{bit}.xio.f) - v(xcol{bit}.xio.t)" for bit in range(BITS)]
        lines += [
            "let wp = v(xpg.wp)",
            "let replica_split = v(xpg.df) - v(xpg.dt)",
            "* TRACE FOR THE POST SCRIPT, at the simulator's own time points",
            f"wrdata {trace} clk wp io_axs q_en {douts} {splits} replica_split",
        ]
    return lines + [".endc", ".end"]


def deck(plan, title, code, steps):
    lines = [
        title,
        "* Generated by scripts/gen_reads_bench.py; edit the script, not this file.",
        "* The copy signals are tens of millivolts, and trtol 4 keeps a dout edge",
        "* within a few points. The IOcells and the replica regenerate from a split of",
        "* a few millivolts, which takes a relative tolerance of 1e-3 and a capped step",
        "* (scripts/gen_macro_bench.py, header()).",
        ".option method=gear klu trtol=4 reltol=1e-3 bypass=1",
        "",
        f".param code_read={code}",
        "",
        "* SUPPLIES",
        "Vvdda vdda 0 {vdd}",
        "Vvddp vddp 0 {vdd}",
        "",
    ]
    lines += stimulus(plan)
    lines += ["", "* READ CODE"]
    lines += [f"Vcr{bit} cr{bit} 0 {{vdd*(floor(code_read/{2 ** bit})-2*floor(code_read/{2 ** (bit + 1)}))}}" for bit in range(3)]
    lines += [""] + blocks() + [""] + initial_state() + [""] + control(plan, steps)
    return lines


def schedule(plan, path):
    with open(path, "w", newline="") as handle:
        handle.write("# Generated by scripts/gen_reads_bench.py; edit the script, not this file.\n")
        writer = csv.writer(handle)
        writer.writerow(["edge_ns", "kind", "read", "row", "word"])
        for index, kind, row, read in plan:
            writer.writerow([f"{edge(index):.3f}", kind, read, row, f"{word(row):04x}"])


def main():
    plan, step_plan = accesses(), accesses(STEP_SEQUENCE)
    decks = {
        "reads": deck(plan, "reads: a row read twice, a read after its own write and flipping reads, read code fixed",
                      DEFAULT_CODE, [STEP_PS]),
        "step": deck(step_plan, "step: flipping reads and a read after its own write at the read code of the macro at ss, "
                     f"its step capped at {STEP_PS} ps and at {STEP_PS // 2} ps", STEP_CODE, [STEP_PS, STEP_PS // 2]),
    }
    for name, lines in decks.items():
        with open(f"benches/{name}.sp", "w") as handle:
            handle.write("\n".join(lines) + "\n")
    schedule(plan, "benches/reads_schedule.csv")
    schedule(step_plan, "benches/step_schedule.csv")


if __name__ == "__main__":
    main()
