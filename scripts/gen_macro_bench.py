#!/usr/bin/env python3

import csv

PERIOD_NS = 20.0
FIRST_EDGE_NS = 5.0
EDGE_NS = 0.15
ROWS = 16
BITS = 16
RELEASE_EDGE = 2          # rst_n rises in the low half before this edge
SEARCH_CYCLES = 38        # the search's worst case is 37 cycles
HANDOVER_CYCLES = 2       # busy takes the decoder one cycle after trim_en is seen
UNTRIMMED_ROWS = (0, 1)   # one row of each word at code 0
FAR_COLUMN = 15
STEP_PS = 80              # the transient's largest step; see header()


def edge(index):
    return FIRST_EDGE_NS + index * PERIOD_NS


def checkerboard(row, inverse):
    word = 0
    for bit in range(BITS):
        if (row + bit + (1 if inverse else 0)) % 2:
            word |= 1 << bit
    return word


class Plan:
    """Accesses, sleep and supply steps of one bench.

    Before the search an access is placed by its clock edge from time 0. After
    it, the bench's sequencer places it by its cycle from the first rising edge
    after trim_done, so the search may take any number of cycles."""

    def __init__(self):
        self.accesses = []        # (anchor, index, figure, kind, row, word)
        self.anchor = "reset"
        self.cycle = RELEASE_EDGE
        self.search_start = None
        self.untrimmed_cycles = 0   # cycles after reset with trim_en low
        self.sleep = None         # (first cycle under sleep, first cycle after)
        self.retention = None     # (first cycle at vdd_retention, first cycle back)

    def add(self, figure, kind, row, word):
        self.accesses.append((self.anchor, self.cycle, figure, kind, row, word))
        self.cycle += 1

    def block(self, figure, kind, inverse, rows=range(ROWS)):
        for row in rows:
            self.add(figure, kind, row, checkerboard(row, inverse))

    def search(self):
        self.search_start = self.cycle
        self.anchor = "trim_done"
        self.cycle = 0

    def pattern(self, figure, inverse):
        """Every row written and then read twice in a row, so that each second read
        finds the IOcells holding its word already. Rows 15 and 14 are read straight
        after their own write while dout holds the other word, so those unchanged
        reads move dout and are timed; every other first read flips the IOcells."""
        def word(row):
            return checkerboard(row, inverse)

        for row in range(ROWS - 2):
            self.add(figure, "write", row, word(row))
        self.add(figure, "read", 12, word(12))
        self.add(figure, "read", 12, word(12))
        for row in (15, 14):
            self.add(figure, "write", row, word(row))
            self.add(figure, "read", row, word(row))
            self.add(figure, "read", row, word(row))
        for row in (1, 0, 3, 2, 5, 4, 7, 6, 9, 8, 11, 10, 13):
            self.add(figure, "read", row, word(row))
            self.add(figure, "read", row, word(row))

    def trimmed(self):
        return [access for access in self.accesses if access[0] == "trim_done"]

    def last_cycle(self):
        """Cycles after trim_done up to and including the last access."""
        return max(index for anchor, index, *_ in self.trimmed()) + 1


def macro_plan():
    plan = Plan()
    plan.cycle = RELEASE_EDGE + 2           # two hold-off cycles
    plan.block("bit_errors_untrimmed", "write", False, UNTRIMMED_ROWS)
    for row in reversed(UNTRIMMED_ROWS):
        plan.block("bit_errors_untrimmed", "read", False, (row, row))
    plan.untrimmed_cycles = plan.cycle - RELEASE_EDGE
    plan.search()
    plan.pattern("bit_errors", False)
    plan.pattern("bit_errors", True)
    return plan


def sleep_plan(figure, retention):
    plan = Plan()
    plan.search()
    plan.block(figure, "write", False)
    plan.sleep = (plan.cycle + 1, plan.cycle + 11)
    if retention:
        # One cycle into sleep the array supply falls in 20 ns, and it is back
        # one cycle before sleep ends.
        plan.retention = (plan.sleep[0] + 1, plan.sleep[1] - 2)
    plan.cycle += 13                        # ten cycles asleep, two of hold-off
    # Each row read twice, so that the second read finds the IOcells holding its word
    for row in range(ROWS):
        plan.add(figure, "read", row, checkerboard(row, False))
        plan.add(figure, "read", row, checkerboard(row, False))
    return plan


def critical_plan():
    plan = Plan()
    plan.search()
    plan.pattern("bit_errors", False)
    plan.pattern("bit_errors", True)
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


def control_sources(plan, sequenced_sleep=False):
    release = edge(RELEASE_EDGE) - PERIOD_NS / 2
    lines = [
        "* CLOCK AND CONTROL, through 1 kohm with 150 ps edges",
        f"Vclk clk_s 0 PULSE(0 {{vdd}} {FIRST_EDGE_NS}n {EDGE_NS}n {EDGE_NS}n {PERIOD_NS / 2 - EDGE_NS}n {PERIOD_NS}n)",
        "Rclk clk_s clk 1k",
        f"Vrst rst_s 0 PWL({pwl([(0.0, '0'), (release, '0'), (release + EDGE_NS, '{vdd}')])})",
        "Rrst rst_s rst_n 1k",
    ]
    if plan.sleep and not sequenced_sleep:
        start, stop = (edge(index) - PERIOD_NS / 2 for index in plan.sleep)
        lines.append(f"Vsleep sleep_s 0 PWL({pwl([(0.0, '0'), (start, '0'), (start + EDGE_NS, '{vdd}'), (stop, '{vdd}'), (stop + EDGE_NS, '0')])})")
    elif not plan.sleep:
        lines.append("Vsleep sleep_s 0 0")
    if not sequenced_sleep:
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
    return lines


def fixed_stimulus(plan, bits):
    """Sources that step at fixed times, for benches that wait a fixed number of search cycles."""
    we, addr, din = {}, [dict() for _ in range(4)], [dict() for _ in range(BITS)]
    for _, index, _, kind, row, word in plan.accesses:
        we[index] = level(kind == "write")
        for bit in range(4):
            addr[bit][index] = level(row >> bit & 1)
        if kind == "write":
            for bit in range(BITS):
                din[bit][index] = level(word >> bit & 1)
    lines = control_sources(plan)
    lines.append(f"Vwe we_s 0 PWL({pwl(stepped(we, '0'))})")
    lines.append("Rwe we_s we 1k")
    for bit in range(4):
        lines.append(f"Vaddr{bit} addr{bit}_s 0 PWL({pwl(stepped(addr[bit], '0'))})")
        lines.append(f"Raddr{bit} addr{bit}_s addr{bit} 1k")
    lines += write_code()
    lines += ["", "* DATA IN"]
    for bit in bits:
        lines.append(f"Vdin{bit} din{bit}_s 0 PWL({pwl(stepped(din[bit], '0'))})")
        lines.append(f"Rdin{bit} din{bit}_s din{bit} 1k")
    return lines + dout_loads(bits)


def write_code():
    return ["", "* WRITE CODE, top code"] + [f"Vcw{bit} code_write{bit} 0 {{vdd}}" for bit in range(3)]


def dout_loads(bits):
    lines = ["", "* DATA OUT LOADS, 20 fF each"]
    return lines + [f"Xload{bit} dout{bit} 0 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16" for bit in bits]


# SEQUENCER

def sequencer_outputs(plan, bits):
    names = ["we"] + [f"addr{bit}" for bit in range(4)] + [f"din{bit}" for bit in bits]
    if plan.sleep:
        names.append("sleep")
    if plan.retention:
        names.append("retention")
    return names + ["sequence_end"]


def sequencer_steps(plan, bits):
    """Output levels of each step, the step that waits for trim_done, and the last step.

    Step s drives the rising edge s before the search, so the steps keep time with
    the clock from reset. The waiting step already drives the first access after
    the search, because busy hands the decoder back at the falling edge where
    trim_done rises, before the sequencer can see it. A cycle with no access
    repeats the last one, as a user's held inputs would."""
    wait = plan.search_start + (HANDOVER_CYCLES if plan.untrimmed_cycles else 0)
    fixed = {index: access for anchor, index, *access in plan.accesses if anchor == "reset"}
    trimmed = {index: access for anchor, index, *access in plan.accesses if anchor == "trim_done"}
    if max(fixed, default=-1) >= wait:
        raise SystemExit("an access before the search falls in the search")

    current = {name: 0 for name in sequencer_outputs(plan, bits)}

    def apply(access):
        if access is None:
            return
        _, kind, row, word = access
        current["we"] = int(kind == "write")
        for bit in range(4):
            current[f"addr{bit}"] = row >> bit & 1
        if kind == "write":
            for bit in bits:
                current[f"din{bit}"] = word >> bit & 1

    def within(span, cycle):
        return int(span is not None and span[0] <= cycle < span[1])

    steps = []
    for index in range(wait):
        apply(fixed.get(index))
        steps.append(dict(current))
    for cycle in range(plan.last_cycle() + 1):
        apply(trimmed.get(cycle))
        if plan.sleep:
            current["sleep"] = within(plan.sleep, cycle)
        if plan.retention:
            current["retention"] = within(plan.retention, cycle)
        steps.append(dict(current))
    # The end marker rises a cycle after the last access, once its dout has been sampled.
    current["sequence_end"] = 1
    steps.append(dict(current))
    return steps, wait


def sequence_table(plan, bits):
    names = sequencer_outputs(plan, bits)
    steps, wait = sequencer_steps(plan, bits)
    last = len(steps) - 1
    lines = [
        "* Generated by scripts/gen_macro_bench.py; edit the script, not this file.",
        f"* step, {' '.join(compact(names))}, trim_done -> next step",
    ]
    for step, levels in enumerate(steps):
        outputs = " ".join(f"{levels[name]}s" for name in names)
        if step == wait:
            lines.append(f"{step} {outputs} 0 -> {step}")
            lines.append(f"{' ' * len(str(step))} {' ' * len(outputs)} 1 -> {step + 1}")
        else:
            lines.append(f"{step} {outputs} x -> {min(step + 1, last)}")
    # d_state reads a line in pieces of 200 characters
    if max(len(line) for line in lines) >= 200:
        raise SystemExit("a line of the sequencer's table is too long for d_state")
    return lines


def compact(names):
    """Output names with runs of numbered names shortened, as din0..din15."""
    groups = []
    for name in names:
        stem = name.rstrip("0123456789")
        if groups and groups[-1][0] == stem and stem != name:
            groups[-1][2] = name
        else:
            groups.append([stem, name, name])
    return [first if first == last else f"{first}..{last}" for _, first, last in groups]


def sequenced_stimulus(plan, bits, name):
    names = sequencer_outputs(plan, bits)
    digital = " ".join(f"step_{output}_d" for output in names)
    lines = control_sources(plan, sequenced_sleep=bool(plan.sleep))
    lines += write_code()
    lines += [
        "",
        "* SEQUENCER",
        "* It steps at each falling clock edge, waits for trim_done, and drives we,",
        "* addr and din through 1 kohm with 150 ps edges.",
        ".model bench_drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=150p t_fall=150p",
        ".model bench_inverter d_inverter rise_delay=20p fall_delay=20p",
        f".model bench_steps d_state clk_delay=50p reset_delay=50p state_file=\"$ROOT/benches/{name}_sequence.in\" reset_state=0",
        "Asequence_in [clk trim_done] [step_clk_d step_trim_done_d] trim_to_logic",
        "Asequence_clk step_clk_d step_falling_d bench_inverter",
        f"Asequence [step_trim_done_d] step_falling_d NULL [{digital}] bench_steps",
    ]
    driven = [output for output in names if output not in ("retention", "sequence_end")]
    lines.append(f"Asequence_out [{' '.join(f'step_{output}_d' for output in driven)}] [{' '.join(f'{output}_s' for output in driven)}] bench_drive")
    lines.append("Asequence_end [step_sequence_end_d] [sequence_end] bench_drive")
    for output in driven:
        lines.append(f"R{output} {output}_s {output} 1k")
    if plan.retention:
        lines += [
            ".model supply_step dac_bridge out_low=0 out_high=1 input_load=1f t_rise=20n t_fall=20n",
            "Asupply_step [step_retention_d] [retention] supply_step",
        ]
    return lines + dout_loads(bits)


def cosim_model():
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


def run_length(plan):
    """The run stops at the sequencer's end marker, and at the latest after a search of the worst case."""
    wait = plan.search_start + (HANDOVER_CYCLES if plan.untrimmed_cycles else 0)
    return edge(wait + SEARCH_CYCLES + plan.last_cycle() + 2)


def sequenced_control(plan, bits, probes, step_ps=STEP_PS):
    """Transient up to the end marker, then the search result at the first access after trim_done.
    step_ps None leaves the step uncapped."""
    douts = " ".join(f"dout{bit}" for bit in bits)
    return [
        "* The run stops once the end marker has passed half the supply, where the post script looks for it.",
        ".csparam half_supply={vdd/2}",
        "",
        ".control",
        "set num_threads=1",
        f"save clk vddp {douts} code_read0 code_read1 code_read2 trim_done trim_fail sequence_end i(Vvdda) i(Vvddp) {probes}".rstrip(),
        "stop when v(sequence_end) > $&half_supply",
        f"tran 0.5n {run_length(plan):.1f}n" + (f" 0 {step_ps}p" if step_ps else ""),
        "",
        "* FIRST ACCESS AFTER THE SEARCH, the first rising edge after trim_done",
        "meas tran vsup FIND v(vddp) AT=1n",
        "let half = vsup / 2",
        "meas tran done_time WHEN v(trim_done)=$&half RISE=1",
        "meas tran first_rise WHEN v(clk)=$&half RISE=1 TD=$&done_time",
        f"let first_edge = {FIRST_EDGE_NS}e-9 + {PERIOD_NS}e-9 * floor((first_rise - {FIRST_EDGE_NS}e-9) / {PERIOD_NS}e-9 + 0.5)",
        "",
        "* SEARCH RESULT",
        "meas tran code0 FIND v(code_read0) AT=$&first_edge",
        "meas tran code1 FIND v(code_read1) AT=$&first_edge",
        "meas tran code2 FIND v(code_read2) AT=$&first_edge",
        "meas tran fail FIND v(trim_fail) AT=$&first_edge",
        "let trim_code = (code0 gt vsup / 2) + 2 * (code1 gt vsup / 2) + 4 * (code2 gt vsup / 2)",
        "let search_fail = fail gt vsup / 2",
        'echo "trim_code = $&trim_code"',
        'echo "trim_fail = $&search_fail"',
    ]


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
        f"wrdata out.txt clk {douts} trim_done sequence_end",
        ".endc",
        ".end",
    ]


def flipping_reads(plan):
    """Trimmed reads that follow a read of the other word, so that the IOcells and every bit of dout change."""
    cycles, previous = [], None
    for anchor, cycle, _, kind, _, word in plan.trimmed():
        if kind == "read" and previous is not None and previous[0] == "read" and word == previous[1] ^ (1 << BITS) - 1:
            cycles.append(cycle)
        previous = (kind, word)
    return cycles


def energy_lines(name, cycles):
    """Charge from both supplies summed over one-cycle windows, as energy per read."""
    lines = [f"let qa_{name} = 0", f"let qp_{name} = 0", f"foreach cycle {' '.join(str(cycle) for cycle in cycles)}"]
    lines += [
        f"  let window_start = first_edge + $cycle * {PERIOD_NS}e-9",
        f"  let window_stop = window_start + {PERIOD_NS}e-9",
        "  meas tran qa INTEG i(Vvdda) FROM=$&window_start TO=$&window_stop",
        "  meas tran qp INTEG i(Vvddp) FROM=$&window_start TO=$&window_stop",
        f"  let qa_{name} = qa_{name} + qa",
        f"  let qp_{name} = qp_{name} + qp",
        "end",
    ]
    return lines


def macro_deck(plan):
    bits = list(range(BITS))
    flips = flipping_reads(plan)
    unchanged = [cycle + 1 for cycle in flips]
    probe = flips[0]
    lines = ["macro: checkerboard before the search, the search, then checkerboard and inverse read in pairs"] + header()
    lines += sequenced_stimulus(plan, bits, "macro") + [""] + macro_instance() + [cosim_model(), ""]
    lines += initial_state([f"xmacro.xcol{bit}" for bit in bits] + ["xmacro.xreplica"], "xmacro.xpg", extracted=True) + [""]
    lines += sequenced_control(plan, bits, "xmacro.xpg.rp xmacro.xpg.wp")
    lines += ["", f"* ENERGY OF {len(flips)} READS THAT CHANGE EVERY BIT OF DOUT"]
    lines += energy_lines("flip", flips)
    lines += [
        f"let read_energy_vdda_pj = -qa_flip * vsup / {len(flips)} * 1e12",
        f"let read_energy_vddp_pj = -qp_flip * vsup / {len(flips)} * 1e12",
        "let read_energy_pj = read_energy_vdda_pj + read_energy_vddp_pj",
        f"let copy_charge_fc = -qa_flip / {len(flips)} / {BITS} * 1e15",
        'echo "read_energy_pj = $&read_energy_pj"',
        'echo "read_energy_vdda_pj = $&read_energy_vdda_pj"',
        'echo "read_energy_vddp_pj = $&read_energy_vddp_pj"',
        'echo "copy_charge_fc = $&copy_charge_fc"',
        "",
        f"* ENERGY OF THE {len(unchanged)} SECOND READS OF THOSE PAIRS, IOcells and dout unchanged",
    ]
    lines += energy_lines("same", unchanged)
    lines += [
        f"let read_energy_unchanged_pj = -(qa_same + qp_same) * vsup / {len(unchanged)} * 1e12",
        'echo "read_energy_unchanged_pj = $&read_energy_unchanged_pj"',
    ]
    return lines + pulse_lines(probe, "xmacro.xpg") + finish(bits)


def pulse_lines(probe, pulse_generator):
    return [
        "",
        "* PULSES OF ONE TRIMMED READ",
        f"let probe_start = first_edge + {probe} * {PERIOD_NS}e-9 - 1e-9",
        f"meas tran rp_s TRIG v({pulse_generator}.rp) VAL=$&half RISE=1 TD=$&probe_start TARG v({pulse_generator}.rp) VAL=$&half FALL=1 TD=$&probe_start",
        f"meas tran wp_s TRIG v({pulse_generator}.wp) VAL=$&half RISE=1 TD=$&probe_start TARG v({pulse_generator}.wp) VAL=$&half FALL=1 TD=$&probe_start",
        "let rp_ns = rp_s * 1e9",
        "let wp_ns = wp_s * 1e9",
        'echo "rp_ns = $&rp_ns"',
        'echo "wp_ns = $&wp_ns"',
    ]


def sleep_deck(plan, retention):
    bits = list(range(BITS))
    title = ("retention: checkerboard kept at vdd_retention on the array supply, read at nominal"
             if retention else "leakage: checkerboard, sleep with the array current taken, read back")
    lines = [title] + header(retention)
    lines += sequenced_stimulus(plan, bits, "retention" if retention else "leakage")
    lines += [""] + macro_instance() + [cosim_model(), ""]
    lines += initial_state([f"xmacro.xcol{bit}" for bit in bits] + ["xmacro.xreplica"], "xmacro.xpg", extracted=True) + [""]
    lines += sequenced_control(plan, bits, "vdda" if retention else "")
    if retention:
        middle = (plan.retention[0] + plan.retention[1]) / 2 * PERIOD_NS - PERIOD_NS / 2
        lines += [
            "",
            "* ARRAY SUPPLY, halfway through its time at vdd_retention",
            f"let retention_middle = first_edge + {middle}e-9",
            "meas tran vdda_retained FIND v(vdda) AT=$&retention_middle",
            'echo "array_supply_retained_v = $&vdda_retained"',
        ]
    else:
        lines += [
            "",
            "* ARRAY CURRENT, last 100 ns of sleep",
            f"let sleep_stop = first_edge + {plan.sleep[1] * PERIOD_NS - PERIOD_NS / 2}e-9",
            "let sleep_window = sleep_stop - 100e-9",
            "meas tran ia AVG i(Vvdda) FROM=$&sleep_window TO=$&sleep_stop",
            "let array_leakage_na = -ia * 1e9",
            'echo "array_leakage_na = $&array_leakage_na"',
        ]
    return lines + finish(bits)


def critical_deck(plan):
    bits = [FAR_COLUMN]
    lines = ["critical column: the far column and the replica under mismatch, both values read in pairs"] + header(coarse=True)
    lines += sequenced_stimulus(plan, bits, "critical_column") + [""] + critical_instance() + [cosim_model(), ""]
    lines += initial_state([f"xcol{FAR_COLUMN}", "xreplica"], "xpg") + [""]
    lines += sequenced_control(plan, bits, "xpg.rp xpg.wp", step_ps=None)
    # The replica's read pulse moves with mismatch in every sample, even where
    # the counts and a failing read's access do not.
    return lines + pulse_lines(flipping_reads(plan)[0], "xpg") + finish(bits)


def options(coarse=False):
    """Comments and .option line of a macro bench; coarse keeps the uncapped step at reltol 3e-3."""
    if coarse:
        return [
            "* Generated by scripts/gen_macro_bench.py; edit the script, not this file.",
            "* This bench alone keeps the step uncapped at a relative tolerance of 3e-3, to keep CI",
            "* within its time: it runs at tt only, where its ten samples take a third of the",
            f"* sign-off's CPU at the {STEP_PS} ps cap of the other macro benches. At tt the cap moved its",
            "* read access by under 2% in three samples and left every bit right, but moved one",
            "* sample's settled code (3 against 1); its printed timing is therefore not a converged",
            "* figure. XSPICE devices would cut trtol to 1, so trtol is 4; bypass and noopiter as in",
            "* the macro bench.",
            ".option method=gear klu xtrtol=4 trtol=4 reltol=3e-3 bypass=1 noopiter",
        ]
    return [
        "* Generated by scripts/gen_macro_bench.py; edit the script, not this file.",
        "* XSPICE devices would cut trtol to 1, which triples the time points. At the default of 7",
        "* the step reaches 0.5 ns across an output edge and moves the regeneration by up to 0.5 ns,",
        "* so trtol is 4, which keeps the read access within 0.2 ns of a run at 2.",
        f"* The step is capped at {STEP_PS} ps and the relative tolerance is 1e-3. The replica and the",
        "* IOcells regenerate from a split of a few millivolts, and with steps of up to 0.5 ns or a",
        "* tolerance of 3e-3 the simulator ends that regeneration early: at ss the read access came",
        f"* out up to 0.5 ns short. Halving the cap to {STEP_PS // 2} ps moves read access at ss by under",
        "* 1% (the step bench, signoff/portless_sram.toml).",
        "* Device bypass skips the model evaluation of devices whose terminals have not",
        "* moved, which is most of the array in any cycle, and halves the load time.",
        "* The operating point's plain Newton attempt fails after 100 iterations in the macro, so",
        "* noopiter goes straight to gmin stepping, which reaches the same point 35 s sooner.",
        ".option method=gear klu xtrtol=4 trtol=4 reltol=1e-3 bypass=1 noopiter",
    ]


def header(retention=False, coarse=False):
    lines = options(coarse) + [
        "",
        "* SUPPLIES",
    ]
    if retention:
        lines.append("* The sequencer's retention step (0 to 1 V, 20 ns edges) takes the array supply to vdd_retention.")
        lines.append("Bvdda vdda_s 0 V={vdd} - ({vdd} - {vdd_retention}) * v(retention)")
        lines.append("Vvdda vdda_s vdda 0")
    else:
        lines.append("Vvdda vdda 0 {vdd}")
    lines += ["Vvddp vddp 0 {vdd}", ""]
    return lines


def schedule(plan, path):
    with open(path, "w", newline="") as handle:
        handle.write("# Generated by scripts/gen_macro_bench.py; edit the script, not this file.\n")
        handle.write("# Edges after reset count from time 0, edges after trim_done from the first rising edge after it.\n")
        writer = csv.writer(handle)
        writer.writerow(["after", "edge_ns", "pass", "kind", "row", "word"])
        writer.writerow(["reset", f"{edge(plan.search_start):.3f}", "search", "start", "", ""])
        for anchor, index, figure, kind, row, word in plan.accesses:
            time = edge(index) if anchor == "reset" else index * PERIOD_NS
            writer.writerow([anchor, f"{time:.3f}", figure, kind, row, f"{word:04x}"])
        if plan.trimmed():
            end = plan.last_cycle() * PERIOD_NS + PERIOD_NS / 2
            writer.writerow(["trim_done", f"{end:.3f}", "sequence", "end", "", ""])


BREAKDOWN_CODE = 1         # the read code that the search settled at typical


def breakdown_plan():
    plan = Plan()
    plan.cycle = RELEASE_EDGE + 2
    for kind, row, inverse in (("write", 0, False), ("write", 1, False), ("read", 0, False),
                               ("read", 1, False), ("read", 0, False), ("read", 1, False)):
        plan.add("breakdown", kind, row, checkerboard(row, inverse))
    return plan


def breakdown_deck(plan):
    """One read taken apart by block and in time, at a fixed read code."""
    bits = list(range(BITS))
    axs = " ".join(f"axs{row}" for row in range(ROWS))
    enables = " ".join(f"on{row}" for row in range(ROWS))
    reads = [index for _, index, _, kind, _, _ in plan.accesses if kind == "read"]
    first, last = edge(reads[1]), edge(reads[-1] + 1)
    count = len(reads) - 1
    probe = edge(reads[2])
    stop = edge(plan.cycle)
    quiet = (stop + PERIOD_NS, stop + 3 * PERIOD_NS)
    lines = ["access breakdown: one read by block and in time, read code fixed"]
    lines += [line for line in options() if not line.startswith("* XSPICE") and "trtol is" not in line and "output edge" not in line]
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
    drive = [line for line in fixed_stimulus(plan, bits) if "trim_en" not in line]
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
        f"tran 0.5n {quiet[1]:.1f}n 0 {STEP_PS}p",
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


MODEL_ROW = 5


def model_plan():
    """The model bench's macro run: the search, then both values on two rows, each
    row read twice in a row and row 6 straight after its second write, while dout
    holds row 5's word. The sequencer starts the accesses at trim_done, as in the
    macro bench, and the model bench checks that the search finished."""
    plan = Plan()
    plan.search()
    rows = (MODEL_ROW, MODEL_ROW + 1)
    for kind, row in (("write", rows[0]), ("write", rows[1]), ("read", rows[0]), ("read", rows[0]),
                      ("write", rows[1]), ("read", rows[1]), ("read", rows[1])):
        plan.add("bit_errors", kind, row, checkerboard(row, False))
    return plan


def model_deck(plan):
    bits = list(range(BITS))
    lines = ["model macro: the search, then both values read in pairs, one pair straight after its write"] + header()
    lines += sequenced_stimulus(plan, bits, "model_macro") + [""] + macro_instance() + [cosim_model(), ""]
    lines += initial_state([f"xmacro.xcol{bit}" for bit in bits] + ["xmacro.xreplica"], "xmacro.xpg", extracted=True) + [""]
    lines += sequenced_control(plan, bits, "")
    lines += [
        "* trim_done at the first access; 0 if the run stopped before the search ended",
        "meas tran done FIND v(trim_done) AT=$&first_edge",
        "let search_done = done gt vsup / 2",
        'echo "trim_done = $&search_done"',
    ]
    return lines + finish(bits)


def main():
    benches = {
        "macro": (macro_plan(), macro_deck),
        "leakage": (sleep_plan("bit_errors_after_sleep", False), lambda plan: sleep_deck(plan, False)),
        "retention": (sleep_plan("bit_errors", True), lambda plan: sleep_deck(plan, True)),
        "critical_column": (critical_plan(), critical_deck),
        "access_breakdown": (breakdown_plan(), breakdown_deck),
        "model_macro": (model_plan(), model_deck),
    }
    for name, (plan, build) in benches.items():
        with open(f"benches/{name}.sp", "w") as handle:
            handle.write("\n".join(build(plan)) + "\n")
        if plan.search_start is not None:
            schedule(plan, f"benches/{name}_schedule.csv")
        if plan.trimmed():
            bits = [FAR_COLUMN] if name == "critical_column" else list(range(BITS))
            with open(f"benches/{name}_sequence.in", "w") as handle:
                handle.write("\n".join(sequence_table(plan, bits)) + "\n")


if __name__ == "__main__":
    main()
