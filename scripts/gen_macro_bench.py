#!/usr/bin/env python3
"""Type out the access-sequence benches and their schedules.

benches/macro.sp          checkerboard before the search, the search, checkerboard and inverse
benches/leakage.sp        search, checkerboard, sleep with the array current taken, read back
benches/retention.sp      as leakage, with the array supply at vdd_retention during sleep
benches/critical_column.sp  the far column and the replica with the periphery, both values
benches/access_breakdown.sp one read by block and in time, at a fixed read code
Each deck but the last has benches/NAME_schedule.csv, read by benches/macro_post.py.
"""

import csv

PERIOD_NS = 20.0
FIRST_EDGE_NS = 5.0
EDGE_NS = 0.15
ROWS = 16
BITS = 16
RELEASE_EDGE = 2          # rst_n rises in the low half before this edge
SEARCH_CYCLES = 38        # the search's worst case is 37 cycles
FAR_COLUMN = 15


def edge(index):
    return FIRST_EDGE_NS + index * PERIOD_NS


def checkerboard(row, inverse):
    word = 0
    for bit in range(BITS):
        if (row + bit + (1 if inverse else 0)) % 2:
            word |= 1 << bit
    return word


class Plan:
    """Accesses, sleep and supply steps of one bench, on clock-edge indices."""

    def __init__(self):
        self.accesses = []        # (edge, figure, kind, row, word)
        self.cycle = RELEASE_EDGE
        self.search_start = None
        self.untrimmed_cycles = 0   # cycles after reset with trim_en low
        self.sleep = None         # (first edge under sleep, first edge after)

    def block(self, figure, kind, inverse):
        for row in range(ROWS):
            self.accesses.append((self.cycle, figure, kind, row, checkerboard(row, inverse)))
            self.cycle += 1

    def search(self):
        self.search_start = self.cycle
        self.cycle += SEARCH_CYCLES


def macro_plan():
    plan = Plan()
    plan.cycle = RELEASE_EDGE + 2           # two hold-off cycles
    plan.block("bit_errors_untrimmed", "write", False)
    plan.block("bit_errors_untrimmed", "read", False)
    plan.untrimmed_cycles = plan.cycle - RELEASE_EDGE
    plan.search()
    for inverse in (False, True):
        plan.block("bit_errors", "write", inverse)
        plan.block("bit_errors", "read", inverse)
        plan.block("bit_errors", "read", inverse)
    return plan


def sleep_plan(figure):
    plan = Plan()
    plan.search()
    plan.block(figure, "write", False)
    plan.sleep = (plan.cycle + 1, plan.cycle + 11)
    plan.cycle += 13                        # ten cycles asleep, two of hold-off
    plan.block(figure, "read", False)
    return plan


def critical_plan():
    plan = Plan()
    plan.search()
    for inverse in (False, True):
        plan.block("bit_errors", "write", inverse)
        plan.block("bit_errors", "read", inverse)
        plan.block("bit_errors", "read", inverse)
    return plan


def pwl(points):
    return " ".join(f"{time_ns:.3f}n {value}" for time_ns, value in points)


def stepped(levels, start):
    """PWL points for a signal taking levels[edge] from the falling edge before that edge."""
    points, current = [(0.0, start)], start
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


def stimulus(plan, bits):
    we, addr, din = {}, [dict() for _ in range(4)], [dict() for _ in range(BITS)]
    for index, _, kind, row, word in plan.accesses:
        we[index] = level(kind == "write")
        for bit in range(4):
            addr[bit][index] = level(row >> bit & 1)
        if kind == "write":
            for bit in range(BITS):
                din[bit][index] = level(word >> bit & 1)
    release = edge(RELEASE_EDGE) - PERIOD_NS / 2
    lines = [
        "* CLOCK AND CONTROL, through 1 kohm with 150 ps edges",
        f"Vclk clk_s 0 PULSE(0 {{vdd}} {FIRST_EDGE_NS}n {EDGE_NS}n {EDGE_NS}n {PERIOD_NS / 2 - EDGE_NS}n {PERIOD_NS}n)",
        "Rclk clk_s clk 1k",
        f"Vrst rst_s 0 PWL({pwl([(0.0, '0'), (release, '0'), (release + EDGE_NS, '{vdd}')])})",
        "Rrst rst_s rst_n 1k",
    ]
    if plan.sleep:
        start, stop = (edge(index) - PERIOD_NS / 2 for index in plan.sleep)
        lines.append(f"Vsleep sleep_s 0 PWL({pwl([(0.0, '0'), (start, '0'), (start + EDGE_NS, '{vdd}'), (stop, '{vdd}'), (stop + EDGE_NS, '0')])})")
    else:
        lines.append("Vsleep sleep_s 0 0")
    lines.append("Rsleep sleep_s sleep 1k")
    if plan.untrimmed_cycles:
        # The search must still see trim_en low at the last untrimmed rising
        # edge. The next rising edge starts it, and busy hands it the decoder at
        # the falling edge after that.
        rise = edge(RELEASE_EDGE + plan.untrimmed_cycles - 1) + PERIOD_NS / 4
        lines.append(f"Vtrim_en trim_en_s 0 PWL({pwl([(0.0, '0'), (rise, '0'), (rise + EDGE_NS, '{vdd}')])})")
    else:
        lines.append("Vtrim_en trim_en_s 0 {vdd}")
    lines.append("Rtrim_en trim_en_s trim_en 1k")
    lines.append(f"Vwe we_s 0 PWL({pwl(stepped(we, '0'))})")
    lines.append("Rwe we_s we 1k")
    for bit in range(4):
        lines.append(f"Vaddr{bit} addr{bit}_s 0 PWL({pwl(stepped(addr[bit], '0'))})")
        lines.append(f"Raddr{bit} addr{bit}_s addr{bit} 1k")
    lines += ["", "* WRITE CODE, top code"]
    lines += [f"Vcw{bit} code_write{bit} 0 {{vdd}}" for bit in range(3)]
    lines += ["", "* DATA IN"]
    for bit in bits:
        lines.append(f"Vdin{bit} din{bit}_s 0 PWL({pwl(stepped(din[bit], '0'))})")
        lines.append(f"Rdin{bit} din{bit}_s din{bit} 1k")
    lines += ["", "* DATA OUT LOADS, 20 fF each"]
    lines += [f"Xload{bit} dout{bit} 0 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16" for bit in bits]
    return lines


def cosim_model(plan):
    args = '"$ROOT/build/cosim/trim_search.vvp"'
    return f".model trim_logic d_cosim simulation=\"ivlng\" sim_args=[{args}] delay=300p"


def macro_instance():
    dins = " ".join(f"din{bit}" for bit in range(BITS))
    douts = " ".join(f"dout{bit}" for bit in range(BITS))
    return [
        "* MACRO",
        ".include cells/portless_sram.spice",
        "Xmacro clk rst_n sleep trim_en we addr0 addr1 addr2 addr3",
        f"+ {dins}",
        f"+ {douts}",
        "+ code_write0 code_write1 code_write2 code_read0 code_read1 code_read2 trim_done trim_fail",
        "+ vdda vddp 0 portless_sram",
    ]


def access_gate(cell="portless_cell"):
    """Width and length of a cell's access device, from its netlist."""
    with open(f"cells/{cell}.spice") as handle:
        for line in handle:
            if line.startswith("XAX "):
                fields = dict(word.split("=") for word in line.split("$")[0].split() if "=" in word)
                return float(fields["w"]), float(fields["l"])
    raise SystemExit(f"cells/{cell}.spice has no XAX")


def critical_instance():
    """The far column, the replica and the periphery, the other columns as gate load on each line."""
    axs = " ".join(f"axs{row}" for row in range(ROWS))
    enables = " ".join(f"on{row}" for row in range(ROWS))
    width, length = access_gate()
    lines = [
        "* PERIPHERY",
        ".include cells/portless_sram.spice",
        "Xdec clk addr0 addr1 addr2 addr3 we busy trim_addr0 trim_addr1 trim_addr2 trim_addr3 trim_we row_on",
        f"+ {enables} we_q we_n vddp 0 row_decoder",
        "Xpg clk rst_n sleep busy we_q we_n replica_preset vr vw en row_on io_on src_row io_we replica_io_we replica_oppose q_en vddp 0 pulse_generator",
        "Xgen en code_read0 code_read1 code_read2 code_write0 code_write1 code_write2 vr vw vddp 0 vaxs_generator",
    ]
    for row in range(ROWS):
        lines.append(f"Xrow{row} on{row} src_row we_q vr vw axs{row} vddp 0 row_driver")
    lines.append("Xrowio io_on we_q src_row vr vw io_axs vddp 0 row_driver")
    lines += ["", "* COLUMNS", f"Xcol{FAR_COLUMN} {axs} io_axs io_we q_en 0 din{FAR_COLUMN} dout{FAR_COLUMN} vdda vddp 0 sram_column",
              f"Xreplica {axs} io_axs replica_io_we q_en replica_oppose replica_din replica_q vddp vddp 0 sram_column",
              "", "* THE OTHER FIFTEEN COLUMNS, one access gate and one line segment each"]
    io_width, io_length = access_gate("iocell")
    for line, (gate_width, gate_length) in [(f"axs{row}", (width, length)) for row in range(ROWS)] + [("io_axs", (io_width, io_length))]:
        lines.append(f"Xgate_{line} 0 {line} 0 0 sky130_fd_pr__nfet_01v8 w={15 * gate_width:g} l={gate_length:g} ad=0 as=0 pd=0 ps=0")
        lines.append(f"Xwire_{line} {line} 0 sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7")
    lines += ["", "* SEARCH",
              "Atrim_in [clk rst_n sleep trim_en replica_q] [clk_d rst_n_d sleep_d trim_en_d replica_q_d] trim_to_logic",
              "Atrim [clk_d rst_n_d sleep_d trim_en_d replica_q_d]",
              "+ [code2_d code1_d code0_d busy_d done_d fail_d trim_we_d",
              "+  trim_addr3_d trim_addr2_d trim_addr1_d trim_addr0_d replica_din_d replica_preset_d] trim_logic",
              "Atrim_out [code2_d code1_d code0_d busy_d done_d fail_d trim_we_d",
              "+  trim_addr3_d trim_addr2_d trim_addr1_d trim_addr0_d replica_din_d replica_preset_d]",
              "+ [code_read2 code_read1 code_read0 busy trim_done trim_fail trim_we",
              "+  trim_addr3 trim_addr2 trim_addr1 trim_addr0 replica_din replica_preset] trim_to_analog"]
    return lines


def control(plan, name, bits, probes):
    douts = " ".join(f"dout{bit}" for bit in bits)
    done_at = edge(plan.search_start + SEARCH_CYCLES - 1)
    lines = [
        ".control",
        "set num_threads=1",
        f"save clk vddp {douts} code_read0 code_read1 code_read2 trim_done trim_fail i(Vvdda) i(Vvddp) {probes}",
        f"tran 0.5n {edge(plan.cycle) + 2.0:.1f}n",
        "",
        "* SEARCH RESULT",
        "meas tran vsup FIND v(vddp) AT=1n",
        "let half = vsup / 2",
        f"meas tran code0 FIND v(code_read0) AT={done_at}n",
        f"meas tran code1 FIND v(code_read1) AT={done_at}n",
        f"meas tran code2 FIND v(code_read2) AT={done_at}n",
        f"meas tran fail FIND v(trim_fail) AT={done_at}n",
        "let trim_code = (code0 gt vsup / 2) + 2 * (code1 gt vsup / 2) + 4 * (code2 gt vsup / 2)",
        "let trim_fail = fail gt vsup / 2",
        'echo "trim_code = $&trim_code"',
        'echo "trim_fail = $&trim_fail"',
    ]
    return lines


def initial_state(columns, pulse_generator, extracted=False):
    """Every cell, IOcell and replica destination starts from a set state.

    Without these the operating point leaves symmetric cells at their metastable
    point, and the transient resolves them from rounding error. A high node is
    set to 1.2 V, below every corner's supply, and regenerates from there; .ic
    does not take {vdd} at 1.98 V. Inside the macro the column's nodes take the
    extracted netlist's flat names, because the sign-off renames them only for a
    column instantiated in the deck itself."""
    lines = ["* INITIAL STATE, applied to the operating point only"]
    if extracted:
        lines.append("* Node names of the extracted column, as the models configuration simulates it.")
    join = "_" if extracted else "."
    for column in columns:
        for row in range(ROWS):
            lines.append(f".ic v({column}.xcell{row}{join}t)=0 v({column}.xcell{row}{join}f)=1.2")
        lines.append(f".ic v({column}.xio{join}t)=1.2 v({column}.xio{join}f)=0 v({column}.xio{join}m)=1.2")
    lines.append(f".ic v({pulse_generator}.dt)=1.2 v({pulse_generator}.df)=0")
    return lines


def finish(bits):
    douts = " ".join(f"dout{bit}" for bit in bits)
    return [
        "",
        "* DATA OUT FOR THE POST SCRIPT, at the simulator's own time points",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata out.txt clk {douts} trim_done",
        ".endc",
        ".end",
    ]


def read_window(plan, figure, repeat):
    """Edges of the given repeat of the 16 reads of figure."""
    reads = [index for index, name, kind, _, _ in plan.accesses if name == figure and kind == "read"]
    block = reads[repeat * ROWS:(repeat + 1) * ROWS]
    return edge(block[0]), edge(block[-1] + 1)


def macro_deck(plan):
    bits = list(range(BITS))
    start, stop = read_window(plan, "bit_errors", 1)
    probe = edge([a[0] for a in plan.accesses if a[1] == "bit_errors" and a[2] == "read"][21])
    lines = ["macro: checkerboard before the search, the search, then checkerboard and inverse"] + header()
    lines += stimulus(plan, bits) + [""] + macro_instance() + [cosim_model(plan), ""]
    lines += initial_state([f"xmacro.xcol{bit}" for bit in bits] + ["xmacro.xreplica"], "xmacro.xpg", extracted=True) + [""]
    lines += control(plan, "macro", bits, "xmacro.xpg.rp xmacro.xpg.wp")
    lines += [
        "",
        "* ENERGY OVER 16 TRIMMED READS",
        f"meas tran qa INTEG i(Vvdda) FROM={start}n TO={stop}n",
        f"meas tran qp INTEG i(Vvddp) FROM={start}n TO={stop}n",
        f"let read_energy_vdda_pj = -qa * vsup / {ROWS} * 1e12",
        f"let read_energy_vddp_pj = -qp * vsup / {ROWS} * 1e12",
        "let read_energy_pj = read_energy_vdda_pj + read_energy_vddp_pj",
        f"let copy_charge_fc = -qa / {ROWS} / {BITS} * 1e15",
        'echo "read_energy_pj = $&read_energy_pj"',
        'echo "read_energy_vdda_pj = $&read_energy_vdda_pj"',
        'echo "read_energy_vddp_pj = $&read_energy_vddp_pj"',
        'echo "copy_charge_fc = $&copy_charge_fc"',
        "",
        "* PULSES OF ONE TRIMMED READ",
        f"meas tran rp_s TRIG v(xmacro.xpg.rp) VAL=$&half RISE=1 TD={probe - 1}n TARG v(xmacro.xpg.rp) VAL=$&half FALL=1 TD={probe - 1}n",
        f"meas tran wp_s TRIG v(xmacro.xpg.wp) VAL=$&half RISE=1 TD={probe - 1}n TARG v(xmacro.xpg.wp) VAL=$&half FALL=1 TD={probe - 1}n",
        "let rp_ns = rp_s * 1e9",
        "let wp_ns = wp_s * 1e9",
        'echo "rp_ns = $&rp_ns"',
        'echo "wp_ns = $&wp_ns"',
    ]
    return lines + finish(bits)


def sleep_deck(plan, retention):
    bits = list(range(BITS))
    start, stop = (edge(index) - PERIOD_NS / 2 for index in plan.sleep)
    title = ("retention: checkerboard kept at vdd_retention on the array supply, read at nominal"
             if retention else "leakage: checkerboard, sleep with the array current taken, read back")
    lines = [title] + header(vdda=None if not retention else (start + 20, stop - 20))
    lines += stimulus(plan, bits) + [""] + macro_instance() + [cosim_model(plan), ""]
    lines += initial_state([f"xmacro.xcol{bit}" for bit in bits] + ["xmacro.xreplica"], "xmacro.xpg", extracted=True) + [""]
    lines += control(plan, "sleep", bits, "")
    if not retention:
        lines += [
            "",
            "* ARRAY CURRENT, last 100 ns of sleep",
            f"meas tran ia AVG i(Vvdda) FROM={stop - 100}n TO={stop}n",
            "let array_leakage_na = -ia * 1e9",
            'echo "array_leakage_na = $&array_leakage_na"',
        ]
    return lines + finish(bits)


def critical_deck(plan):
    bits = [FAR_COLUMN]
    lines = ["critical column: the far column and the replica under mismatch, both values"] + header()
    lines += stimulus(plan, bits) + [""] + critical_instance() + [cosim_model(plan), ""]
    lines += initial_state([f"xcol{FAR_COLUMN}", "xreplica"], "xpg") + [""]
    lines += control(plan, "critical", bits, "")
    return lines + finish(bits)


def header(vdda=None):
    lines = [
        "* Generated by scripts/gen_macro_bench.py; edit the script, not this file.",
        "* XSPICE devices would cut trtol to 1, which triples the time points. At the default of 7",
        "* the step reaches 0.5 ns across an output edge and moves the regeneration by up to 0.5 ns,",
        "* so trtol is 4, which keeps the read access within 0.2 ns of a run at 2.",
        "* A relative tolerance of 3e-3 halves the time points, and the copy signals are tens of millivolts.",
        "* Device bypass skips the model evaluation of devices whose terminals have not",
        "* moved, which is most of the array in any cycle, and halves the load time.",
        ".option method=gear klu xtrtol=4 trtol=4 reltol=3e-3 bypass=1",
        "",
        "* SUPPLIES",
    ]
    if vdda:
        low, high = vdda
        lines.append(f"Vvdda vdda 0 PWL(0 {{vdd}} {low}n {{vdd}} {low + 20}n {{vdd_retention}} {high - 20}n {{vdd_retention}} {high}n {{vdd}})")
    else:
        lines.append("Vvdda vdda 0 {vdd}")
    lines += ["Vvddp vddp 0 {vdd}", ""]
    return lines


def schedule(plan, path):
    with open(path, "w", newline="") as handle:
        handle.write("# Generated by scripts/gen_macro_bench.py; edit the script, not this file.\n")
        writer = csv.writer(handle)
        writer.writerow(["edge_ns", "pass", "kind", "row", "word"])
        writer.writerow([f"{edge(plan.search_start):.3f}", "search", "start", "", ""])
        for index, figure, kind, row, word in plan.accesses:
            writer.writerow([f"{edge(index):.3f}", figure, kind, row, f"{word:04x}"])


BREAKDOWN_CODE = 1         # the read code that the search settled at typical


def breakdown_plan():
    plan = Plan()
    plan.cycle = RELEASE_EDGE + 2
    for kind, row, inverse in (("write", 0, False), ("write", 1, False), ("read", 0, False),
                               ("read", 1, False), ("read", 0, False), ("read", 1, False)):
        plan.accesses.append((plan.cycle, "breakdown", kind, row, checkerboard(row, inverse)))
        plan.cycle += 1
    return plan


def breakdown_deck(plan):
    """One read taken apart by block and in time, at a fixed read code."""
    bits = list(range(BITS))
    axs = " ".join(f"axs{row}" for row in range(ROWS))
    enables = " ".join(f"on{row}" for row in range(ROWS))
    reads = [index for index, _, kind, _, _ in plan.accesses if kind == "read"]
    first, last = edge(reads[1]), edge(reads[-1] + 1)
    count = len(reads) - 1
    probe = edge(reads[2])
    stop = edge(plan.cycle)
    quiet = (stop + PERIOD_NS, stop + 3 * PERIOD_NS)
    lines = ["access breakdown: one read by block and in time, read code fixed"]
    lines += [line for line in header() if not line.startswith("* XSPICE") and "trtol is" not in line and "output edge" not in line][:5]
    lines += [
        "",
        f".param code_read={BREAKDOWN_CODE}",
        "",
        "* SUPPLIES, one a block",
        "Vvdda vdda 0 {vdd}",
        "Vgen vdd_gen 0 {vdd}",
        "Vdec vdd_dec 0 {vdd}",
        "Vpg vdd_pg 0 {vdd}",
        "Vdrv vdd_drv 0 {vdd}",
        "Vout vdd_out 0 {vdd}",
        "Vrep vdd_rep 0 {vdd}",
        "",
    ]
    drive = [line for line in stimulus(plan, bits) if "trim_en" not in line]
    clock = [(0.0, "0")]
    for index in range(plan.cycle):
        rise = edge(index) - EDGE_NS / 2
        clock += [(rise, "0"), (rise + EDGE_NS, "{vdd}"), (rise + PERIOD_NS / 2, "{vdd}"), (rise + PERIOD_NS / 2 + EDGE_NS, "0")]
    # Three further cycles with the clock held low give the generator's idle current.
    drive[1] = f"Vclk clk_s 0 PWL({pwl(clock)})"
    lines += drive
    lines += ["", "* READ CODE"]
    lines += [f"Vcr{bit} cr{bit} 0 {{vdd*(floor(code_read/{2 ** bit})-2*floor(code_read/{2 ** (bit + 1)}))}}" for bit in range(3)]
    lines += [
        "",
        "* MACRO BLOCKS, the search idle",
        ".include cells/portless_sram.spice",
        "Xdec clk addr0 addr1 addr2 addr3 we 0 0 0 0 0 0 row_on",
        f"+ {enables} we_q we_n vdd_dec 0 row_decoder",
        "Xpg clk rst_n sleep 0 we_q we_n 0 vr vw en row_on io_on src_row io_we replica_io_we replica_oppose q_en vdd_pg 0 pulse_generator",
        "Xgen en cr0 cr1 cr2 code_write0 code_write1 code_write2 vr vw vdd_gen 0 vaxs_generator",
    ]
    for row in range(ROWS):
        lines.append(f"Xrow{row} on{row} src_row we_q vr vw axs{row} vdd_drv 0 row_driver")
    lines.append("Xrowio io_on we_q src_row vr vw io_axs vdd_drv 0 row_driver")
    for bit in bits:
        lines.append(f"Xcol{bit} {axs} io_axs io_we q_en 0 din{bit} dout{bit} vdda vdd_out 0 sram_column")
    lines.append(f"Xreplica {axs} io_axs replica_io_we q_en 0 0 replica_q vdd_rep vdd_rep 0 sram_column")
    lines += [""] + initial_state([f"xcol{bit}" for bit in bits] + ["xreplica"], "xpg") + [""]
    supplies = (("generator", "Vgen"), ("decoder", "Vdec"), ("pulse_generator", "Vpg"),
                ("row_drivers", "Vdrv"), ("copies_data", "Vvdda"), ("copies_replica", "Vrep"), ("dout", "Vout"))
    lines += [
        ".control",
        "set num_threads=1",
        "save vdd_gen clk vr vw row_on q_en xpg.rp xpg.wp axs0 axs1 io_axs dout0 " + " ".join(f"i({source})" for _, source in supplies),
        f"tran 0.5n {quiet[1]:.1f}n",
        "meas tran vsup FIND v(vdd_gen) AT=1n",
        "let half = vsup / 2",
        "",
        f"* ENERGY BY BLOCK, mean of {count} reads in which every bit of dout changes",
    ]
    for name, source in supplies:
        lines.append(f"meas tran q_{name} INTEG i({source}) FROM={first}n TO={last}n")
        lines.append(f"let e_{name} = -q_{name} * vsup / {count} * 1e12")
    lines += [
        f"meas tran i_idle AVG i(Vgen) FROM={quiet[0]}n TO={quiet[1]}n",
        f"let e_generator_bias = -i_idle * vsup * {PERIOD_NS}e-9 * 1e12",
        "let e_line_charge = e_generator - e_generator_bias",
        "let e_copies = e_copies_data + e_copies_replica",
        "let e_total = e_generator + e_decoder + e_pulse_generator + e_row_drivers + e_copies + e_dout",
    ]
    for name in ("generator_bias", "line_charge", "decoder", "pulse_generator", "row_drivers",
                 "copies_data", "copies_replica", "dout", "total"):
        lines.append(f'echo "energy_{name}_pj = $&e_{name}"')
    lines += [
        "",
        "* ONE READ IN TIME, row 0 after row 1, from the clock edge",
        f"meas tran vr_read FIND v(vr) AT={probe + 1}n",
        "let line_level = 0.9 * vr_read",
        f"meas tran t_line TRIG v(clk) VAL=$&half RISE=1 TD={probe - 1}n TARG v(axs0) VAL=$&line_level RISE=1 TD={probe - 1}n",
        f"meas tran t_wp_open TRIG v(clk) VAL=$&half RISE=1 TD={probe - 1}n TARG v(xpg.wp) VAL=$&half RISE=1 TD={probe - 1}n",
        f"meas tran t_wp_close TRIG v(clk) VAL=$&half RISE=1 TD={probe - 1}n TARG v(xpg.wp) VAL=$&half FALL=1 TD={probe - 1}n",
        f"meas tran t_rp_close TRIG v(clk) VAL=$&half RISE=1 TD={probe - 1}n TARG v(xpg.rp) VAL=$&half FALL=1 TD={probe - 1}n",
        f"meas tran t_q_en TRIG v(clk) VAL=$&half RISE=1 TD={probe - 1}n TARG v(q_en) VAL=$&half RISE=1 TD={probe - 1}n",
        f"meas tran t_dout TRIG v(clk) VAL=$&half RISE=1 TD={probe - 1}n TARG v(dout0) VAL=$&half FALL=1 TD={probe - 1}n",
    ]
    for name in ("line", "wp_open", "wp_close", "rp_close", "q_en", "dout"):
        lines.append(f"let time_{name}_ns = t_{name} * 1e9")
        lines.append(f'echo "time_{name}_ns = $&time_{name}_ns"')
    lines += [".endc", ".end"]
    return lines


MODEL_SEARCH_CYCLES = 21   # the search settling at code 3 or below
MODEL_ROW = 5


def model_plan():
    """The model bench's macro run: the search, then a write and a read of each
    value. Each timed read finds the IOcell holding the other value, so every
    bit of dout moves. The reads that follow find the IOcell already holding the
    value read, once after a read and once after a write, and count apart. The
    search is given only the cycles of a settled code of 3 or below, so the bench
    checks that it ended in time."""
    plan = Plan()
    plan.search_start = plan.cycle
    plan.cycle += MODEL_SEARCH_CYCLES
    rows = (MODEL_ROW, MODEL_ROW + 1)
    steps = [("bit_errors", "write", rows[0]), ("bit_errors", "write", rows[1]),
             ("bit_errors", "read", rows[0]), ("bit_errors", "read", rows[1]),
             ("same_value_errors", "read", rows[1]),
             ("same_value_errors", "write", rows[0]), ("same_value_errors", "read", rows[0])]
    for figure, kind, row in steps:
        plan.accesses.append((plan.cycle, figure, kind, row, checkerboard(row, False)))
        plan.cycle += 1
    return plan


def model_deck(plan):
    bits = list(range(BITS))
    settled = edge(plan.search_start + MODEL_SEARCH_CYCLES) - PERIOD_NS / 4
    lines = ["model macro: the search, then a write and a read of each value, and reads of an unchanged value"] + header()
    lines += stimulus(plan, bits) + [""] + macro_instance() + [cosim_model(plan), ""]
    lines += initial_state([f"xmacro.xcol{bit}" for bit in bits] + ["xmacro.xreplica"], "xmacro.xpg", extracted=True) + [""]
    lines += [
        ".control",
        "set num_threads=1",
        f"save clk vddp {' '.join(f'dout{bit}' for bit in bits)} code_read0 code_read1 code_read2 trim_done trim_fail",
        f"tran 0.5n {edge(plan.cycle) + 2.0:.1f}n",
        "",
        "* SEARCH RESULT, before the first access. The vectors take names of their own,",
        "* because a vector named after a node would replace that node in the trace.",
        "meas tran vsup FIND v(vddp) AT=1n",
        f"meas tran code0 FIND v(code_read0) AT={settled}n",
        f"meas tran code1 FIND v(code_read1) AT={settled}n",
        f"meas tran code2 FIND v(code_read2) AT={settled}n",
        f"meas tran done FIND v(trim_done) AT={settled}n",
        f"meas tran fail FIND v(trim_fail) AT={settled}n",
        "let trim_code = (code0 gt vsup / 2) + 2 * (code1 gt vsup / 2) + 4 * (code2 gt vsup / 2)",
        "let search_done = done gt vsup / 2",
        "let search_fail = fail gt vsup / 2",
        'echo "trim_code = $&trim_code"',
        'echo "trim_done = $&search_done"',
        'echo "trim_fail = $&search_fail"',
    ]
    return lines + finish(bits)


def main():
    benches = {
        "macro": (macro_plan(), lambda plan: macro_deck(plan)),
        "leakage": (sleep_plan("bit_errors_after_sleep"), lambda plan: sleep_deck(plan, False)),
        "retention": (sleep_plan("bit_errors"), lambda plan: sleep_deck(plan, True)),
        "critical_column": (critical_plan(), lambda plan: critical_deck(plan)),
        "access_breakdown": (breakdown_plan(), lambda plan: breakdown_deck(plan)),
        "model_macro": (model_plan(), lambda plan: model_deck(plan)),
    }
    for name, (plan, build) in benches.items():
        with open(f"benches/{name}.sp", "w") as handle:
            handle.write("\n".join(build(plan)) + "\n")
        if plan.search_start is not None:
            schedule(plan, f"benches/{name}_schedule.csv")


if __name__ == "__main__":
    main()
