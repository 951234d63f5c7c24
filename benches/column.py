#!/usr/bin/env python3
"""The drawn column alone: its own read-level search, then both values through all sixteen cells."""

import os
import re
import subprocess
import sys

ROWS = 16
READ_SHARES = [0.700, 0.729, 0.757, 0.786, 0.814, 0.843, 0.871, 0.900]   # res_high_po string fractions
PERIOD = 20.0           # ns, 50 MHz
# A print step of 10 ps ran onto a source's breakpoint at 40.3 ns and stopped the run with a
# time step too small, so the decks use 37 ps, which no edge time shares.
PRINT_STEP = "37p"
FIRST_EDGE = 10.0       # ns after the operating point, for the rails to settle
DIN_OHM = 1000          # din is a macro pin, driven like every bench input
DIN_EDGE = 150          # ps
DIN_DELAY = 0.3         # ns after the falling edge, as the search logic moves replica_din
OPPOSED_DIN_DELAY = 0.1     # ns after a preset ends

# Destination pulse of a read, ns: the product's own wp, read_wp_close_ns - read_wp_open_ns
# of the drivers runs below before rounding (the rail timer, or its floor of two slow gates).
READ_WP = {"tt_1v80_25c": 0.83, "ss_1v62_m40c": 0.84, "ff_1v98_85c": 0.93, "sf_1v62_m40c": 1.01, "fs_1v62_85c": 0.67}

# PRODUCT DRIVERS
# signoff sim benches/design.toml drivers --corner C -j 1 (schematic periphery with the
# rail timer and the 3.0/0.3 IOcell core, read code 1, --at code_read=3 at ss and sf,
# top write code, every line and control loaded by seventeen columns). Resistances in
# ohm, edges 10 to 90% in ps, times in ns from the clock's rising edge at half supply.
# The read's wp close and rp close follow the rail timer: rp stays open after wp for
# as long as the timed replica took to regenerate in that run.
DRIVERS = {
    "tt_1v80_25c": dict(
        source_ohm=743, destination_ohm=395, io_we_high_ohm=563, replica_io_we_high_ohm=1712,
        q_en_high_ohm=543, oppose_high_ohm=2050,
        source_rise_ps=121, source_fall_ps=115, destination_rise_ps=177, destination_fall_ps=165,
        write_source_rise_ps=259, write_destination_rise_ps=125, io_we_rise_ps=263, io_we_fall_ps=187,
        replica_io_we_rise_ps=68, replica_io_we_fall_ps=51, q_en_rise_ps=176, q_en_fall_ps=136,
        oppose_rise_ps=110, oppose_fall_ps=80,
        read_row_open_ns=1.07, read_wp_open_ns=1.03, read_wp_close_ns=1.85, read_rp_close_ns=3.01,
        read_q_en_open_ns=2.43, read_q_en_close_ns=10.85, read_oppose_open_ns=0.75,
        read_oppose_close_ns=2.54, write_io_we_open_ns=0.61, write_io_we_close_ns=10.77,
        write_rp_open_ns=2.26, write_wp_open_ns=2.49, write_wp_close_ns=4.71, write_rp_close_ns=5.43,
        preset_close_ns=0.55,
    ),
    "ss_1v62_m40c": dict(
        source_ohm=2919, destination_ohm=478, io_we_high_ohm=678, replica_io_we_high_ohm=2159,
        q_en_high_ohm=681, oppose_high_ohm=2586,
        source_rise_ps=288, source_fall_ps=142, destination_rise_ps=234, destination_fall_ps=190,
        write_source_rise_ps=677, write_destination_rise_ps=163, io_we_rise_ps=376, io_we_fall_ps=209,
        replica_io_we_rise_ps=85, replica_io_we_fall_ps=56, q_en_rise_ps=256, q_en_fall_ps=162,
        oppose_rise_ps=148, oppose_fall_ps=89,
        read_row_open_ns=1.64, read_wp_open_ns=1.51, read_wp_close_ns=2.35, read_rp_close_ns=6.39,
        read_q_en_open_ns=5.50, read_q_en_close_ns=11.29, read_oppose_open_ns=1.11,
        read_oppose_close_ns=5.67, write_io_we_open_ns=0.90, write_io_we_close_ns=11.15,
        write_rp_open_ns=3.39, write_wp_open_ns=3.70, write_wp_close_ns=7.97, write_rp_close_ns=10.85,
        preset_close_ns=0.63,
    ),
    "ff_1v98_85c": dict(
        source_ohm=628, destination_ohm=372, io_we_high_ohm=466, replica_io_we_high_ohm=1456,
        q_en_high_ohm=466, oppose_high_ohm=1737,
        source_rise_ps=82, source_fall_ps=107, destination_rise_ps=159, destination_fall_ps=153,
        write_source_rise_ps=166, write_destination_rise_ps=110, io_we_rise_ps=219, io_we_fall_ps=169,
        replica_io_we_rise_ps=63, replica_io_we_fall_ps=43, q_en_rise_ps=141, q_en_fall_ps=120,
        oppose_rise_ps=97, oppose_fall_ps=74,
        read_row_open_ns=0.82, read_wp_open_ns=0.80, read_wp_close_ns=1.73, read_rp_close_ns=2.52,
        read_q_en_open_ns=2.06, read_q_en_close_ns=10.64, read_oppose_open_ns=0.58,
        read_oppose_close_ns=2.15, write_io_we_open_ns=0.48, write_io_we_close_ns=10.59,
        write_rp_open_ns=1.75, write_wp_open_ns=1.93, write_wp_close_ns=3.58, write_rp_close_ns=4.06,
        preset_close_ns=0.46,
    ),
    "sf_1v62_m40c": dict(
        source_ohm=2634, destination_ohm=502, io_we_high_ohm=686, replica_io_we_high_ohm=2182,
        q_en_high_ohm=688, oppose_high_ohm=2616,
        source_rise_ps=314, source_fall_ps=136, destination_rise_ps=229, destination_fall_ps=170,
        write_source_rise_ps=1032, write_destination_rise_ps=163, io_we_rise_ps=386, io_we_fall_ps=202,
        replica_io_we_rise_ps=84, replica_io_we_fall_ps=52, q_en_rise_ps=261, q_en_fall_ps=153,
        oppose_rise_ps=153, oppose_fall_ps=73,
        read_row_open_ns=1.47, read_wp_open_ns=1.34, read_wp_close_ns=2.35, read_rp_close_ns=5.06,
        read_q_en_open_ns=4.31, read_q_en_close_ns=11.17, read_oppose_open_ns=1.00,
        read_oppose_close_ns=4.42, write_io_we_open_ns=0.82, write_io_we_close_ns=11.04,
        write_rp_open_ns=3.20, write_wp_open_ns=3.42, write_wp_close_ns=7.09, write_rp_close_ns=8.91,
        preset_close_ns=0.61,
    ),
    "fs_1v62_85c": dict(
        source_ohm=797, destination_ohm=384, io_we_high_ohm=573, replica_io_we_high_ohm=1794,
        q_en_high_ohm=579, oppose_high_ohm=2139,
        source_rise_ps=120, source_fall_ps=135, destination_rise_ps=209, destination_fall_ps=219,
        write_source_rise_ps=248, write_destination_rise_ps=144, io_we_rise_ps=276, io_we_fall_ps=226,
        replica_io_we_rise_ps=74, replica_io_we_fall_ps=58, q_en_rise_ps=183, q_en_fall_ps=156,
        oppose_rise_ps=115, oppose_fall_ps=104,
        read_row_open_ns=1.28, read_wp_open_ns=1.26, read_wp_close_ns=1.93, read_rp_close_ns=3.28,
        read_q_en_open_ns=2.57, read_q_en_close_ns=11.01, read_oppose_open_ns=0.91,
        read_oppose_close_ns=2.73, write_io_we_open_ns=0.72, write_io_we_close_ns=10.90,
        write_rp_open_ns=2.77, write_wp_open_ns=3.07, write_wp_close_ns=5.86, write_rp_close_ns=6.65,
        preset_close_ns=0.58,
    ),
}
FIGURES = [
    "source_ohm", "destination_ohm", "io_we_high_ohm", "replica_io_we_high_ohm", "q_en_high_ohm", "oppose_high_ohm",
    "source_rise_ps", "source_fall_ps", "destination_rise_ps", "destination_fall_ps",
    "write_source_rise_ps", "write_destination_rise_ps", "io_we_rise_ps", "io_we_fall_ps",
    "replica_io_we_rise_ps", "replica_io_we_fall_ps", "q_en_rise_ps", "q_en_fall_ps",
    "oppose_rise_ps", "oppose_fall_ps",
    "read_row_open_ns", "read_wp_open_ns", "read_wp_close_ns", "read_rp_close_ns",
    "read_q_en_open_ns", "read_q_en_close_ns", "read_oppose_open_ns", "read_oppose_close_ns",
    "write_io_we_open_ns", "write_io_we_close_ns", "write_rp_open_ns", "write_wp_open_ns",
    "write_wp_close_ns", "write_rp_close_ns", "preset_close_ns",
]


class BenchError(Exception):
    pass


# WAVEFORMS

class Wave:
    """Piecewise-linear bench source, built from pulses whose edges are placed by their half-level times."""

    def __init__(self, name, idle="0"):
        self.name = name
        self.points = [(0.0, idle)]
        self.idle = idle

    def step(self, half_time, level, edge_ps):
        ramp = edge_ps / 1000 / 0.8      # a linear ramp spends 0.8 of itself from 10 to 90%
        start = half_time - ramp / 2
        if start <= self.points[-1][0]:
            raise BenchError(f"{self.name}: edge at {half_time:.3f} ns overlaps the one before")
        self.points.append((start, self.points[-1][1]))
        self.points.append((start + ramp, level))

    def pulse(self, open_time, close_time, level, rise_ps, fall_ps):
        if close_time <= open_time:
            raise BenchError(f"{self.name}: pulse closes at {close_time:.3f} ns, before it opens")
        self.step(open_time, level, rise_ps)
        self.step(close_time, self.idle, fall_ps)

    def text(self):
        return "PWL(" + " ".join(f"{time:.4f}n {level}" for time, level in self.points) + ")"


def figures_of(corner):
    if corner not in DRIVERS:
        raise BenchError(f"no driver figures for corner {corner}")
    figures = DRIVERS[corner]
    if figures is None or any(name not in figures for name in FIGURES):
        raise BenchError(f"driver figures for {corner} are incomplete")
    return figures


def read_timing(figures, wp):
    """Times of one read from its clock edge, with the rail timer's wp."""
    regeneration = figures["read_rp_close_ns"] - figures["read_wp_close_ns"]
    wp_close = figures["read_wp_open_ns"] + wp
    rp_close = wp_close + regeneration
    q_en_open = rp_close + figures["read_q_en_open_ns"] - figures["read_rp_close_ns"]
    return {"row_open": figures["read_row_open_ns"], "wp_open": figures["read_wp_open_ns"],
            "wp_close": wp_close, "rp_close": rp_close, "q_en_open": q_en_open,
            "q_en_close": max(figures["read_q_en_close_ns"], q_en_open + 0.5),
            "oppose_open": figures["read_oppose_open_ns"],
            "oppose_close": rp_close + figures["read_oppose_close_ns"] - figures["read_rp_close_ns"]}


# SCHEDULE

class Schedule:
    """Every source's waveform and the reads to check, cycle by cycle."""

    def __init__(self, figures, wp):
        self.f = figures
        self.read = read_timing(figures, wp)
        self.lines = {row: Wave(f"axs{row}") for row in range(ROWS)}
        self.io_axs = Wave("io_axs")
        self.io_we = Wave("io_we")
        self.q_en = Wave("q_en")
        self.oppose = Wave("oppose")
        self.din = [(0.0, "0")]
        self.reads = []          # (phase, sample time, row, expected value)
        self.edge = FIRST_EDGE

    def set_din(self, time, level):
        self.din.append((time, self.din[-1][1]))
        self.din.append((time + DIN_EDGE / 1000 / 0.8, level))

    def write(self, row, value, opposed=False, preset=None):
        """One write cycle; din must already hold the value. A preset loads the IOcell
        from din in the low half, through to the next cycle's io_we close."""
        f, t = self.f, self.edge
        we_close = t + (PERIOD + f["preset_close_ns"] if preset is not None else f["write_io_we_close_ns"])
        we_rise, we_fall = (("replica_io_we_rise_ps", "replica_io_we_fall_ps") if opposed
                            else ("io_we_rise_ps", "io_we_fall_ps"))
        self.io_we.pulse(t + f["write_io_we_open_ns"], we_close, "{vdd}", f[we_rise], f[we_fall])
        self.io_axs.pulse(t + f["write_rp_open_ns"], t + f["write_rp_close_ns"], "{vr}",
                          f["write_source_rise_ps"], f["destination_fall_ps"])
        self.lines[row].pulse(t + f["write_wp_open_ns"], t + f["write_wp_close_ns"], "{vw}",
                              f["write_destination_rise_ps"], f["source_fall_ps"])
        if opposed:
            self.oppose.pulse(t + f["write_rp_open_ns"], t + f["write_rp_close_ns"], "{vdd}",
                              f["oppose_rise_ps"], f["oppose_fall_ps"])
        if preset is not None:
            self.set_din(t + PERIOD / 2 + DIN_DELAY, preset)
        self.edge += PERIOD
        return we_close

    def read_row(self, row, value, phase, opposed=False):
        f, r, t = self.f, self.read, self.edge
        self.lines[row].pulse(t + r["row_open"], t + r["rp_close"], "{vr}", f["source_rise_ps"], f["source_fall_ps"])
        self.io_axs.pulse(t + r["wp_open"], t + r["wp_close"], "{vw}", f["destination_rise_ps"], f["destination_fall_ps"])
        self.q_en.pulse(t + r["q_en_open"], t + r["q_en_close"], "{vdd}", f["q_en_rise_ps"], f["q_en_fall_ps"])
        if opposed:
            self.oppose.pulse(t + r["oppose_open"], t + r["oppose_close"], "{vdd}", f["oppose_rise_ps"], f["oppose_fall_ps"])
        self.reads.append((phase, t + PERIOD - 0.5, row, value))
        self.edge += PERIOD

    def search(self):
        """Write 0 and read it, write 1 and read it, against the opposing path. The preset
        {preset} is the same for both reads, so one of them flips the IOcell and the other
        leaves it, and the search sets it from the code's parity."""
        for value in (0, 1):
            self.set_din(self.edge - PERIOD / 2 + DIN_DELAY, str(value) if value == 0 else "{vdd}")
            preset_end = self.write(0, value, opposed=True, preset="{preset*vdd}")
            # The phantom source opposes the value read, whatever the preset was.
            self.set_din(preset_end + OPPOSED_DIN_DELAY, "{vdd}" if value == 0 else "0")
            self.read_row(0, value, "search", opposed=True)

    def data(self):
        """Both values into every cell. Pass A writes the column and reads each cell twice,
        so the first read flips the IOcell and the second leaves it; pass B reads each cell
        twice straight after its write."""
        pattern = [row % 2 for row in range(ROWS)]
        for row in range(ROWS):
            self.set_din(self.edge - PERIOD / 2 + DIN_DELAY, "{vdd}" if pattern[row] else "0")
            self.write(row, pattern[row])
        for row in range(ROWS):
            self.read_row(row, pattern[row], "data")
            self.read_row(row, pattern[row], "data")
        for row in range(ROWS):
            value = 1 - pattern[row]
            self.set_din(self.edge - PERIOD / 2 + DIN_DELAY, "{vdd}" if value else "0")
            self.write(row, value)
            self.read_row(row, value, "data")
            self.read_row(row, value, "data")


# DECK

def deck(header, netlist, figures, wp, vdd):
    schedule = Schedule(figures, wp)
    schedule.search()
    search_end = schedule.edge
    schedule.data()
    stop = schedule.edge
    sep = "_" if re.search(r"\bxcell0_t\b", netlist) else "."
    pattern_start = [(row + 1) % 2 for row in range(ROWS)]

    lines = ["column: the drawn column alone, its search and both values through every cell",
             header, netlist,
             ".param vr_share=0.7 preset=0 r_io_we={0}".format(figures["replica_io_we_high_ohm"]),
             ".param vr={vr_share*vdd} vw={vdd}",
             f"Vvdd vdd 0 {vdd}"]
    for row in range(ROWS):
        lines.append(f"Vaxs{row} axs{row}_s 0 {schedule.lines[row].text()}")
        lines.append(f"Raxs{row} axs{row}_s axs{row} {figures['source_ohm']:.0f}")
    lines += [f"Vio io_axs_s 0 {schedule.io_axs.text()}",
              f"Rio io_axs_s io_axs {figures['destination_ohm']:.0f}",
              f"Vwe io_we_s 0 {schedule.io_we.text()}",
              "Rwe io_we_s io_we {r_io_we}",
              f"Vqe q_en_s 0 {schedule.q_en.text()}",
              f"Rqe q_en_s q_en {figures['q_en_high_ohm']:.0f}",
              f"Vopp oppose_s 0 {schedule.oppose.text()}",
              f"Ropp oppose_s oppose {figures['oppose_high_ohm']:.0f}",
              "Vdin din_s 0 PWL(" + " ".join(f"{time:.4f}n {level}" for time, level in schedule.din) + ")",
              f"Rdin din_s din {DIN_OHM}",
              "Xload dout 0 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16",
              "Xcol " + " ".join(f"axs{row}" for row in range(ROWS)) +
              " io_axs io_we q_en oppose din dout vdd vdd 0 sram_column"]
    states = [f"v(xcol.xcell{row}{sep}t)={vdd * value} v(xcol.xcell{row}{sep}f)={vdd * (1 - value)}"
              for row, value in enumerate(pattern_start)]
    lines.append(".ic " + " ".join(states))
    lines.append(f".ic v(xcol.xio{sep}t)={vdd} v(xcol.xio{sep}f)=0 v(xcol.xio{sep}m)={vdd}")

    search_reads = [(time, value) for phase, time, _, value in schedule.reads if phase == "search"]
    data_reads = [(time, value) for phase, time, _, value in schedule.reads if phase == "data"]
    control = [".control", "set num_threads=1",
               "option method=gear reltol=1e-3",
               "save dout",
               "compose shares values " + " ".join(f"{share}" for share in READ_SHARES),
               f"let half = {vdd / 2}",
               "let measure_failures = 0",
               "let settled = 7",
               "let trim_fail = 1",
               "let code = 0",
               "",
               "* SEARCH, the first code whose two reads are right, plus a guard step",
               "while code le 7",
               "  let share = shares[code]",
               "  let preset_value = 1 - (code - 2 * floor(code / 2))",
               "  alterparam vr_share = $&share",
               "  alterparam preset = $&preset_value",
               "  reset",
               f"  tran {PRINT_STEP} {search_end:.3f}n"]
    for index, (time, _) in enumerate(search_reads):
        control += [f"  let search{index} = -10",
                    f"  meas tran search{index} FIND v(dout) AT={time:.3f}n",
                    f"  if search{index} lt -1",
                    "    let measure_failures = measure_failures + 1",
                    "  end"]
    passed = " and ".join(f"((search{index} gt half) eq {value})" for index, (_, value) in enumerate(search_reads))
    control += [f"  echo \"search code $&code: {' '.join(f'$&search{index}' for index in range(len(search_reads)))}\"",
                f"  if {passed}",
                "    let settled = code + 1",
                "    if settled gt 7",
                "      let settled = 7",
                "    end",
                "    let trim_fail = 0",
                "    break",
                "  end",
                "  let code = code + 1",
                "end",
                "",
                "* BOTH VALUES THROUGH EVERY CELL at the settled code, opposing path off",
                "let share = shares[settled]",
                "alterparam vr_share = $&share",
                "alterparam r_io_we = {0:.0f}".format(figures["io_we_high_ohm"]),
                "reset",
                f"tran {PRINT_STEP} {stop:.3f}n",
                "let bit_errors = 0"]
    for index, (time, value) in enumerate(data_reads):
        control += [f"let data{index} = -10",
                    f"meas tran data{index} FIND v(dout) AT={time:.3f}n",
                    f"if data{index} lt -1",
                    "  let measure_failures = measure_failures + 1",
                    "end",
                    f"let bit_errors = bit_errors + ((data{index} gt half) ne {value})"]

    # Reads that change dout are timed from their clock edge; the first read of the
    # transient is not, because dout starts from the operating point.
    control += ["let access_flip = 0", "let access_written = 0"]
    for index in range(1, len(data_reads)):
        time, value = data_reads[index]
        if value == data_reads[index - 1][1]:
            continue
        edge = time + 0.5 - PERIOD
        worst = "access_flip" if index < 2 * ROWS else "access_written"
        control += [f"let access{index} = -1",
                    f"meas tran access{index} WHEN v(dout)={vdd / 2} CROSS=1 TD={edge:.3f}n",
                    f"let access{index} = (access{index} - {edge:.3f}e-9) * 1e9",
                    f"if access{index} gt 0 and access{index} lt {PERIOD}",
                    f"  if access{index} gt {worst}",
                    f"    let {worst} = access{index}",
                    "  end",
                    "end"]
    control += [f"echo \"reads = {len(data_reads)}\"",
                "echo \"trim_code = $&settled\"",
                "echo \"trim_fail = $&trim_fail\"",
                "echo \"bit_errors = $&bit_errors\"",
                "echo \"measure_failures = $&measure_failures\"",
                "echo \"read_access_ns = $&access_flip\"",
                "echo \"read_access_written_ns = $&access_written\"",
                ".endc", ".end"]
    return "\n".join(lines + control) + "\n", len(data_reads)


# RESULTS

def figures_printed(log, reads):
    """The bench's figures from the ngspice log; every one must be there and whole."""
    values = {}
    for line in log.splitlines():
        match = re.match(r"^(\w+) = ([-+0-9.eE]+)\s*$", line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    for name in ("reads", "trim_code", "trim_fail", "bit_errors", "measure_failures",
                 "read_access_ns", "read_access_written_ns"):
        if name not in values:
            raise BenchError(f"the deck printed no {name}")
    if values["measure_failures"] != 0:
        raise BenchError(f"{values['measure_failures']:.0f} measures did not run")
    if values["reads"] != reads:
        raise BenchError(f"the deck read {values['reads']:.0f} values, not {reads}")
    if not 0 <= values["bit_errors"] <= reads or not 0 <= values["trim_code"] <= 7:
        raise BenchError("a figure is out of its range")
    return values


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        corner = os.environ["SIGNOFF_CORNER"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        with open(os.environ["SIGNOFF_HEADER"]) as handle:
            header = handle.read()
        with open(os.environ["SIGNOFF_NETLIST"]) as handle:
            netlist = handle.read()
    except (KeyError, OSError, ValueError) as error:
        raise BenchError(f"signoff environment incomplete: {error}")
    if corner not in READ_WP:
        raise BenchError(f"no read pulse for corner {corner}")

    text, reads = deck(header, netlist, figures_of(corner), READ_WP[corner], vdd)
    path = os.path.join(folder, "column.sp")
    with open(path, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", "column.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, "column.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0:
        raise BenchError(f"ngspice failed on {path}")
    values = figures_printed(result.stdout, reads)

    for line in log.splitlines():
        if line.startswith("search code"):
            print(line)
    print(f"trim_code = {values['trim_code']:.0f}")
    print(f"trim_fail = {values['trim_fail']:.0f}")
    print(f"bit_errors = {values['bit_errors']:.0f}")
    print(f"read_access_ns = {values['read_access_ns']:.2f}")
    print(f"read_access_written_ns = {values['read_access_written_ns']:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"column: {error}", file=sys.stderr)
        sys.exit(2)
