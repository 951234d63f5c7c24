"""Decks of the block simulations that give the model its parameters."""

import math
import re

ROWS = 16
MIM_DENSITY_FF_UM2 = 2.0       # sky130_fd_pr__cap_mim_m3_1, area term only
MIM_SIDE_MIN_UM = 1.0
WIRED_NETS = ("bltp", "bltn", "blfp", "blfn", "xio_t", "xio_f")

# Copy timing of the transient decks, ns
OPEN_NS = 0.2
EDGE_NS = 0.1
HOLD_NS = 2.0                  # wp held long enough for a full collapse
RELEASE_NS = OPEN_NS + HOLD_NS
STOP_NS = RELEASE_NS + 4.0
STEP_CURRENT_A = 10e-6         # rail step for the rail time constants
GAIN_CURRENT_A = 2e-6          # phantom current for the collapsed gain
REGENERATION_CURRENT_A = 2e-6


# WIRING FROM THE COLUMN NETLIST

def wire_capacitance(netlist_text):
    """Wiring capacitance of each rail and IOcell node inside the sram_column subcircuit.

    Couplings are lumped to ground. The drawn column names its inner nodes xio_t
    and xio_f; a schematic column without capacitors gives zero."""
    match = re.search(r"^\.subckt\s+sram_column\b.*?^\.ends", netlist_text, re.M | re.S | re.I)
    if not match:
        raise ValueError("netlist has no sram_column subcircuit")
    totals = {net: 0.0 for net in WIRED_NETS}
    for line in match.group(0).splitlines():
        fields = line.split()
        if len(fields) < 4 or not fields[0].upper().startswith("C"):
            continue
        value = spice_number(fields[3])
        for net in fields[1:3]:
            if net in totals:
                totals[net] += value
    return totals


def spice_number(text):
    scales = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnumk]?)\w*", text)
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * scales.get(match.group(2), 1.0)


def mim(name, node, capacitance):
    """A kit MIM capacitor of about the given value, or nothing below the smallest."""
    side = math.sqrt(capacitance * 1e15 / MIM_DENSITY_FF_UM2)
    if side < MIM_SIDE_MIN_UM:
        return []
    return [f"XC{name} {node} 0 sky130_fd_pr__cap_mim_m3_1 w={side:.3f} l={side:.3f}"]


# COLUMN BUILT FROM ITS BLOCKS

def column(prefix, wires, axs=None, io_axs="0", io_we="0", din="0", oppose="0", rows=ROWS):
    """One column from portless_cell, iocell and column_driver, its rails and
    IOcell nodes brought out as PREFIX_bltp and so on, with the drawn wiring."""
    axs = axs or {}
    rails = " ".join(f"{prefix}_{rail}" for rail in ("bltp", "bltn", "blfp", "blfn"))
    lines = []
    for row in range(rows):
        lines.append(f"X{prefix}_c{row} {axs.get(row, '0')} {rails} vdd 0 portless_cell")
    lines.append(f"X{prefix}_io {io_axs} {io_we} {prefix}_d {prefix}_db 0 {prefix}_dout {rails} vdd vdd 0 iocell")
    lines.append(f"X{prefix}_drv {din} {oppose} {prefix}_d {prefix}_db {rails} vdd vdd 0 column_driver")
    # ngspice joins a top-level node named after a subcircuit's inner node to that node
    for net in WIRED_NETS:
        node = f"{prefix}_{net}" if net.startswith("bl") else f"x{prefix}_io.{net[4:]}"
        lines += mim(f"{prefix}_{net}", node, wires[net])
    return lines


def iocell_ic(prefix, vdd, f_high):
    high, low = (0.0, vdd) if f_high else (vdd, 0.0)
    return f"v(x{prefix}_io.t)={high:.4f} v(x{prefix}_io.f)={low:.4f}"


def cell_ic(prefix, row, vdd, t_high=True):
    high, low = (vdd, 0.0) if t_high else (0.0, vdd)
    return f"v(x{prefix}_c{row}.t)={high:.4f} v(x{prefix}_c{row}.f)={low:.4f}"


def all_cells_ic(prefix, vdd):
    return " ".join(cell_ic(prefix, row, vdd, row % 2 == 0) for row in range(ROWS))


def pwl_pulse(level, start, stop, edge=EDGE_NS):
    return (f"PWL(0 0 {start:.3f}n 0 {start + edge:.3f}n {level:.4f} "
            f"{stop:.3f}n {level:.4f} {stop + edge:.3f}n 0)")


# DC: RAIL LOADS, READ CURRENT, IOCELL AS SOURCE, OPPOSING PATH

def dc_deck(prelude, vdd, wires):
    """Rail voltages against a phantom current, and the loaded rails under a
    read source, an IOcell source (a write) and the opposing path."""
    lines = ["model: rail loads and sources, dc", prelude, f"Vdd vdd 0 {vdd}",
             "Vsweep sweep 0 0", f"Vhigh high 0 {vdd}",
             "Iph r_bltp r_blfn DC 0"]
    # Idle cells draw no dc current worth counting, so the dc columns leave them out
    lines += column("r", wires, rows=0)
    lines += column("s", wires, axs={0: "sweep"}, rows=1)
    lines += column("w", wires, io_axs="sweep", io_we="high", din="high", rows=0)
    lines += column("o", wires, oppose="high", din="high", rows=0)
    sets = [cell_ic("s", 0, vdd)]
    sets += [iocell_ic(prefix, vdd, False) for prefix in "rso"] + [iocell_ic("w", vdd, True)]
    lines += [f".nodeset {entry}" for entry in sets]
    rails = " ".join(f"v({prefix}_{rail})" for prefix in "rswo" for rail in ("bltp", "bltn", "blfp", "blfn"))
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "dc Iph 0 60u 0.5u", f"wrdata dc_rails.txt {rails}",
              f"dc Vsweep 0 {vdd:.4f} {vdd / 90:.5f}", f"wrdata dc_sources.txt {rails}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


# TRANSIENT: RAIL STEP, COLLAPSE, GAIN AND REGENERATION

def transient_deck(prelude, vdd, wires, write_levels):
    """Every case is a column of its own, so one run gives them all.

    step: idle rails, phantom current stepped at OPEN_NS.
    c<k>: IOcell preset against the copy, io_axs at write_levels[k] from OPEN_NS;
          its rails carry the IOcell's own push.
    p<k>, n<k>: as c<k> with a steady phantom current of either sign.
    g: regeneration, a small phantom current, io_axs released at RELEASE_NS.
    a<k>: array cell 0 collapsed at write_levels[k] (a write's destination)."""
    lines = ["model: rail step, collapse, gain and regeneration", prelude, f"Vdd vdd 0 {vdd}"]
    ics = []
    step = f"Istep step_bltp step_blfn PWL(0 0 {OPEN_NS:.3f}n 0 {OPEN_NS + 0.01:.3f}n {STEP_CURRENT_A:g})"
    lines += column("step", wires) + [step]
    ics.append(all_cells_ic("step", vdd) + " " + iocell_ic("step", vdd, False))
    top = write_levels[-1]
    for index, level in enumerate(write_levels):
        for kind, current in (("c", 0.0), ("p", GAIN_CURRENT_A), ("n", -GAIN_CURRENT_A)):
            prefix = f"{kind}{index}"
            lines.append(f"Vl{prefix} l{prefix} 0 {pwl_pulse(level, OPEN_NS, STOP_NS + 1)}")
            lines.append(f"Rl{prefix} l{prefix} line_{prefix} 200")
            lines += column(prefix, wires, io_axs=f"line_{prefix}")
            if current:
                lines.append(f"I{prefix} {prefix}_bltp {prefix}_blfn {current:g}")
            ics.append(all_cells_ic(prefix, vdd) + " " + iocell_ic(prefix, vdd, False))
        prefix = f"a{index}"
        lines.append(f"Vl{prefix} l{prefix} 0 {pwl_pulse(level, OPEN_NS, STOP_NS + 1)}")
        lines.append(f"Rl{prefix} l{prefix} line_{prefix} 200")
        lines += column(prefix, wires, axs={0: f"line_{prefix}"})
        ics.append(all_cells_ic(prefix, vdd) + " " + iocell_ic(prefix, vdd, False))
    lines.append(f"Vlg lg 0 {pwl_pulse(top, OPEN_NS, RELEASE_NS)}")
    lines.append("Rlg lg line_g 200")
    lines += column("g", wires, io_axs="line_g")
    lines.append(f"Ig g_bltp g_blfn {REGENERATION_CURRENT_A:g}")
    ics.append(all_cells_ic("g", vdd) + " " + iocell_ic("g", vdd, False))
    lines += [f".ic {entry}" for entry in ics]

    probes = ["v(step_bltp)", "v(step_blfn)", "v(xg_io.f)", "v(xg_io.t)"]
    for index in range(len(write_levels)):
        for kind in "cpn":
            probes += [f"v(x{kind}{index}_io.f)", f"v(x{kind}{index}_io.t)"]
            probes += [f"v({kind}{index}_{rail})" for rail in ("bltp", "bltn", "blfp", "blfn")]
        probes += [f"v(xa{index}_c0.t)", f"v(xa{index}_c0.f)"]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "option method=gear reltol=1e-4",
              f"tran 5p {STOP_NS:.3f}n 0 5p",
              f"wrdata transient.txt {' '.join(probes)}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


# OFFSET: MISMATCHED DESTINATIONS ON THEIR OWN RAILS

def mismatch_header(header, seed):
    text = header.replace(".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1")
    text = re.sub(r"^\.option seed=\d+", f".option seed={seed}", text, flags=re.M)
    if ".param MC_MM_SWITCH=1" not in text or f".option seed={seed}" not in text:
        raise ValueError("header has no mismatch switch or seed to set")
    return text


def offset_deck(prelude, vdd, wires, write_level, samples):
    """Mismatched destinations, each an IOcell and column driver on rails of its own,
    collapsed from the preset at the write level until the preset has gone. What
    split each keeps is its offset through the collapsed gain."""
    lines = ["model: destination offset, mismatch", prelude, f"Vdd vdd 0 {vdd}",
             f"Vl l 0 {pwl_pulse(write_level, OPEN_NS, STOP_NS + 1)}", "Rl l line 200"]
    ics = []
    for index in range(samples):
        prefix = f"m{index}"
        lines += column(prefix, wires, io_axs="line", rows=0)
        ics.append(iocell_ic(prefix, vdd, False))
    lines += [f".ic {entry}" for entry in ics]
    lines += [".control", "set num_threads=1", "option method=gear reltol=1e-4",
              f"tran 5p {RELEASE_NS:.3f}n"]
    for index in range(samples):
        lines.append(f"let m{index} = v(xm{index}_io.f)-v(xm{index}_io.t)")
        lines.append(f"meas tran split{index} FIND m{index} AT={RELEASE_NS - 0.01:.3f}n")
        lines.append(f'echo "split{index} = $&split{index}"')
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# NOISE OF THE COLLAPSED DESTINATION

def noise_deck(prelude, vdd, wires, read_level, write_level, low_hz, high_hz):
    """The source at the read level and the destination collapsed at the write level
    on their rails. The phantom current source carries the ac drive and names the
    input; .noise needs the sparse solver, because KLU breaks it."""
    lines = ["model: destination noise", prelude, ".option sparse", f"Vdd vdd 0 {vdd}",
             f"Vr lr 0 {read_level:.4f}", f"Vw lw 0 {write_level:.4f}",
             "Iac z_bltp z_blfn DC 0 AC 1"]
    lines += column("z", wires, axs={0: "lr"}, io_axs="lw")
    lines.append(f".nodeset {all_cells_ic('z', vdd)} {cell_ic('z', 0, vdd)}")
    lines += [".control", "set num_threads=1", "set sqrnoise",
              "op",
              "ac dec 2 1e6 1e7",
              "let transfer = mag(v(xz_io.f)-v(xz_io.t))",
              "meas ac transimpedance FIND transfer AT=1e6",
              'echo "transimpedance = $&transimpedance"',
              f"noise v(xz_io.f,xz_io.t) Iac dec 10 {low_hz:g} {high_hz:g}",
              "setplot noise2",
              "let output_noise_v2 = onoise_total",
              'echo "output_noise_v2 = $&output_noise_v2"',
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


# GENERATOR LEVELS

CODE_STEP_NS = 40.0
SEARCH_READ_NS = 30.0          # the search's first read after a code step at 50 MHz
WAKE_NS = 60.0


def generator_deck(prelude, vdd):
    """Both codes step up together from 0 to 7 after a wake; every level is read
    at the end of its step."""
    def bit_pwl(bit):
        points, current = ["0 0"], 0
        for code in range(8):
            value = code >> bit & 1
            if value != current:
                change = WAKE_NS + code * CODE_STEP_NS
                points += [f"{change:.2f}n {current * vdd:.4f}", f"{change + 0.15:.2f}n {value * vdd:.4f}"]
                current = value
        return "PWL(" + " ".join(points) + ")"

    lines = ["model: generator levels at every code", prelude, f"Vdd vdd 0 {vdd}",
             f"Ven en_s 0 PWL(0 0 5n 0 5.15n {vdd})", "Ren en_s en 1k"]
    for bit in range(3):
        lines += [f"Vcr{bit} cr{bit}_s 0 {bit_pwl(bit)}", f"Rcr{bit} cr{bit}_s cr{bit} 1k",
                  f"Vcw{bit} cw{bit}_s 0 {bit_pwl(bit)}", f"Rcw{bit} cw{bit}_s cw{bit} 1k"]
    lines.append("Xgen en cr0 cr1 cr2 cw0 cw1 cw2 vr vw vdd 0 vaxs_generator")
    lines += [".control", "set num_threads=1", "option method=gear",
              f"tran 50p {WAKE_NS + 8 * CODE_STEP_NS:.1f}n 0 0.2n"]
    for code in range(8):
        at = WAKE_NS + (code + 1) * CODE_STEP_NS - 1.0
        early = WAKE_NS + code * CODE_STEP_NS + SEARCH_READ_NS
        lines += [f"meas tran vr{code} FIND v(vr) AT={at:.2f}n", f"meas tran vw{code} FIND v(vw) AT={at:.2f}n",
                  f"meas tran vs{code} FIND v(vr) AT={early:.2f}n",
                  f'echo "vr{code} = $&vr{code}"', f'echo "vw{code} = $&vw{code}"', f'echo "vs{code} = $&vs{code}"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# PERIPHERY: CLOCK TO PULSES, LINE RISE, DETECTION, OUTPUT LATCH

PERIOD_NS = 20.0
FIRST_EDGE_NS = 5.0
READ_EDGE = 3                  # after two cycles of hold-off
LATCH_OPEN_NS = 2.0
WRITE_EDGE = 4


def periphery_deck(prelude, vdd, read_levels, write_level, reference_code):
    """Decoder, pulse generator and the two row drivers of a copy on their line
    loads, with bench levels at the reference code's. One more row driver a read
    code, each from its own level and enabled by a bench edge, gives the line rise
    after the enable at every code. Two IOcells, decided either way, take a q_en edge to dout into 20 fF."""
    read_level = read_levels[reference_code]
    read_at = FIRST_EDGE_NS + READ_EDGE * PERIOD_NS
    write_at = FIRST_EDGE_NS + WRITE_EDGE * PERIOD_NS
    we = f"PWL(0 0 {write_at - 10:.2f}n 0 {write_at - 9.85:.2f}n {vdd})"
    lines = ["model: periphery of one read and one write", prelude, ".option method=gear", f"Vdd vdd 0 {vdd}",
             f"Vr vr0 0 {read_level:.4f}", "Rr vr0 vr 200", "XCvr vr 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22",
             f"Vw vw0 0 {write_level:.4f}", "Rw vw0 vw 200", "XCvw vw 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22",
             f"Vck ck0 0 PULSE(0 {vdd} {FIRST_EDGE_NS}n 150p 150p 9.85n {PERIOD_NS}n)", "Rck ck0 clk 1k",
             f"Vrs rs0 0 PWL(0 0 {FIRST_EDGE_NS + 10:.2f}n 0 {FIRST_EDGE_NS + 10.15:.2f}n {vdd})", "Rrs rs0 rst_n 1k",
             "Vsl sleep 0 0", f"Vwe we0 0 {we}", "Rwe we0 we 1k",
             "Xdec clk 0 0 0 0 we 0 0 0 0 0 0 row_on",
             "+ on0 on1 on2 on3 on4 on5 on6 on7 on8 on9 on10 on11 on12 on13 on14 on15 we_q we_n vdd 0 row_decoder",
             "Xpg clk rst_n sleep 0 we_q we_n 0 vr vw en row_on io_on src_row io_we rio_we ropp q_en vdd 0 pulse_generator",
             "Xrow0 on0 src_row we_q vr vw line0 vdd 0 row_driver",
             "Xrowio io_on we_q src_row vr vw io_line vdd 0 row_driver",
             "* Line loads as in the decode bench: 17 access gates and the wire",
             "XCL0 line0 0 sky130_fd_pr__cap_mim_m3_1 w=2.9 l=2.9",
             "XGL0 0 line0 0 0 sky130_fd_pr__nfet_01v8 w=7.14 l=0.8 ad=0 as=0 pd=0 ps=0",
             "XCLIO io_line 0 sky130_fd_pr__cap_mim_m3_1 w=2.9 l=2.9",
             "XGLIO 0 io_line 0 0 sky130_fd_pr__nfet_01v8 w=51 l=0.3 ad=0 as=0 pd=0 ps=0",
             "* One row driver a read code on the same enable",
             *[line for code, level in enumerate(read_levels) for line in (
                 f"Vr{code} vr{code}s 0 {level:.4f}", f"Rr{code} vr{code}s vr{code} 200",
                 f"XCvr{code} vr{code} 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22",
                 f"Von{code} on{code}s 0 PWL(0 0 {LATCH_OPEN_NS}n 0 {LATCH_OPEN_NS + 0.1}n {vdd})",
                 f"Ron{code} on{code}s on_c{code} 200",
                 f"Xcode{code} on_c{code} vdd 0 vr{code} vw line_c{code} vdd 0 row_driver",
                 f"XCLc{code} line_c{code} 0 sky130_fd_pr__cap_mim_m3_1 w=2.9 l=2.9",
                 f"XGLc{code} 0 line_c{code} 0 0 sky130_fd_pr__nfet_01v8 w=7.14 l=0.8 ad=0 as=0 pd=0 ps=0")],
             "* q_en loads: seventeen latch enables as in the pulse bench",
             "XCqe q_en 0 sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5",
             "XCwe io_we 0 sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5",
             "* Output latches, one IOcell decided to each value. The pulse generator's q_en",
             "* is open through reset, so the latches get an edge of their own like its edge.",
             f"Vqo qo0 0 PWL(0 0 {LATCH_OPEN_NS}n 0 {LATCH_OPEN_NS + 0.15}n {vdd})", "Rqo qo0 q_out 200",
             "Xrise 0 0 0 0 q_out dout_rise vdd 0 vdd 0 vdd vdd 0 iocell",
             "Xfall 0 0 0 0 q_out dout_fall vdd 0 vdd 0 vdd vdd 0 iocell",
             "XLrise dout_rise 0 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16",
             "XLfall dout_fall 0 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16",
             f".ic v(xrise.t)=0 v(xrise.f)={vdd} v(xrise.m)={vdd} v(xfall.t)={vdd} v(xfall.f)=0 v(xfall.m)=0",
             f".ic v(xpg.dt)={vdd} v(xpg.df)=0"]
    half = vdd / 2
    read_td = read_at - 1
    write_td = write_at - 1
    meas = [
        ("wp_open", f"TRIG v(clk) VAL={half} RISE=1 TD={read_td}n TARG v(xpg.wp) VAL={half} RISE=1 TD={read_td}n"),
        ("wp_close", f"TRIG v(clk) VAL={half} RISE=1 TD={read_td}n TARG v(xpg.wp) VAL={half} FALL=1 TD={read_td}n"),
        ("line", f"TRIG v(clk) VAL={half} RISE=1 TD={read_td}n TARG v(line0) VAL={0.9 * read_level:.4f} RISE=1 TD={read_td}n"),
        ("q_en", f"TRIG v(clk) VAL={half} RISE=1 TD={read_td}n TARG v(q_en) VAL={half} RISE=1 TD={read_td}n"),
        ("decided", f"TRIG v(clk) VAL={half} RISE=1 TD={read_td}n TARG rsplit VAL={half} RISE=1 TD={read_at + 0.3}n"),
        ("dout_rise", f"TRIG v(q_out) VAL={half} RISE=1 TARG v(dout_rise) VAL={half} RISE=1"),
        ("dout_fall", f"TRIG v(q_out) VAL={half} RISE=1 TARG v(dout_fall) VAL={half} FALL=1"),
        ("enable", f"TRIG v(clk) VAL={half} RISE=1 TD={read_td}n TARG v(on0) VAL={half} RISE=1 TD={read_td}n"),
        *[(f"line{code}", f"TRIG v(on_c{code}) VAL={half} RISE=1 TARG v(line_c{code}) VAL={0.9 * level:.4f} RISE=1")
          for code, level in enumerate(read_levels)],
        ("write_wp_open", f"TRIG v(clk) VAL={half} RISE=1 TD={write_td}n TARG v(xpg.wp) VAL={half} RISE=1 TD={write_td}n"),
        ("write_wp_close", f"TRIG v(clk) VAL={half} RISE=1 TD={write_td}n TARG v(xpg.wp) VAL={half} FALL=1 TD={write_td}n"),
    ]
    lines += [".control", "set num_threads=1",
              f"tran 10p {write_at + 12:.1f}n 0 25p",
              "let rsplit = abs(v(xpg.df)-v(xpg.dt))"]
    for name, text in meas:
        # a measure that finds no edge keeps this preset, which reads as missing
        lines += [f"let t_{name} = -1", f"meas tran t_{name} {text}",
                  f"let {name}_ns = t_{name} * 1e9", f'echo "{name}_ns = $&{name}_ns"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"
