"""Block simulations at one corner, reduced to the model's parameters."""

import json
import os

import numpy as np

from . import copy, decks
from .tables import SimulationError, column, figure, load_table, run_deck, signoff_environment

WRITE_SHARES = (0.85, 0.90, 0.95, 1.00)     # collapse and gain traced at these levels
OFFSET_SAMPLES = 16
OFFSET_SEED = 11
NOISE_BAND_HZ = (1e5, 1e11)
RAIL_FIT_A = 10e-6                          # rail loads fitted from 0 to this current
READ_CODE_FOR_NOISE = 3


def extracted(netlist_text):
    return bool(decks.wire_capacitance(netlist_text)["bltp"])


# GENERATOR

def levels(prelude, vdd, folder):
    read, write, _ = levels_with_search(prelude, vdd, folder)
    return read, write


def levels_with_search(prelude, vdd, folder):
    """Settled read and write levels, and the read level at the search's first read
    after each code step."""
    values = run_deck(decks.generator_deck(prelude, vdd), folder, "generator")
    read = [figure(values, f"vr{code}") for code in range(8)]
    write = [figure(values, f"vw{code}") for code in range(8)]
    search = [figure(values, f"vs{code}") for code in range(8)]
    for name, series in (("read", read), ("write", write)):
        if any(later <= earlier for earlier, later in zip(series, series[1:])):
            raise SimulationError(f"{name} levels do not rise with the code: {series}")
    return read, write, search


# RAILS AND SOURCES

def rail_signal_of(table, prefix):
    return ((column(table, f"v({prefix}_blfp)") - column(table, f"v({prefix}_bltp)"))
            + (column(table, f"v({prefix}_blfn)") - column(table, f"v({prefix}_bltn)")))


def rails_and_sources(prelude, vdd, wires, folder):
    run_deck(decks.dc_deck(prelude, vdd, wires), folder, "dc")
    rails = load_table(os.path.join(folder, "dc_rails.txt"), minimum_rows=10)
    sources = load_table(os.path.join(folder, "dc_sources.txt"), minimum_rows=10)
    current = rails["i-sweep"] if "i-sweep" in rails else column(rails, "i(iph)")
    drop_p = vdd - column(rails, "v(r_bltp)")
    rise_n = column(rails, "v(r_blfn)")
    fit = current <= RAIL_FIT_A
    sweep = column(sources, "v-sweep")
    opposing = rail_signal_of(sources, "o")
    return {
        "r_p": copy.rail_resistance(current[fit][1:], drop_p[fit][1:]),
        "r_n": copy.rail_resistance(current[fit][1:], rise_n[fit][1:]),
        "load_current": current.tolist(),
        "load_drop_p": drop_p.tolist(),
        "source_level": sweep.tolist(),
        "read_signal": rail_signal_of(sources, "s").tolist(),
        "read_drop_p": (vdd - column(sources, "v(s_bltp)")).tolist(),
        "iocell_signal": np.abs(rail_signal_of(sources, "w")).tolist(),
        "opposing_signal": float(np.median(opposing)),
    }


# COLLAPSE, GAIN, REGENERATION, RAIL STEP

def regeneration_fit(times, splits, low, high):
    """Latch time constant and steady drive of a released split, from
    D(t) = a exp(t / tau) - b, the solution of tau dD/dt = D + b.

    The drive keeps acting after release, so at the cold corners the split grows
    almost linearly at first and a fit of log(D) alone gives far too long a tau."""
    magnitude = np.abs(splits)
    inside = (times > decks.RELEASE_NS * 1e-9 + 50e-12) & (magnitude > low) & (magnitude < high)
    if np.count_nonzero(inside) < 5:
        raise SimulationError("regeneration: too few points between the fit levels")
    t = times[inside] - times[inside][0]
    d = magnitude[inside]
    span = t[-1]
    if span <= 0:
        raise SimulationError("regeneration: the fit window has no length")
    if d[-1] <= 2 * d[0]:
        raise SimulationError("regeneration: the split does not grow")
    best = None
    for tau in np.geomspace(span / 50, span * 20, 400):
        basis = np.column_stack([np.exp(t / tau), -np.ones_like(t)])
        coefficients, *_ = np.linalg.lstsq(basis, d, rcond=None)
        if coefficients[1] < 0:
            # a drive against the phantom current is not physical, so fit without it
            coefficients = np.array([np.dot(basis[:, 0], d) / np.dot(basis[:, 0], basis[:, 0]), 0.0])
        residual = float(np.sum((basis @ coefficients - d) ** 2))
        if coefficients[0] > 0 and (best is None or residual < best[0]):
            best = (residual, float(tau), float(coefficients[1]))
    if best is None:
        raise SimulationError("regeneration: the split does not grow")
    return best[1], best[2]


def regeneration_tau(times, splits, low, high):
    """Time constant of the released split's exponential growth under its drive."""
    return regeneration_fit(times, splits, low, high)[0]


def destination(prelude, vdd, wires, rails, folder):
    write_levels = [share * vdd for share in WRITE_SHARES]
    run_deck(decks.transient_deck(prelude, vdd, wires, write_levels), folder, "transient")
    table = load_table(os.path.join(folder, "transient.txt"), minimum_rows=100)
    times = column(table, "time")
    start = decks.OPEN_NS * 1e-9
    tau_p = copy.rail_time_constant(times, column(table, "v(step_bltp)"), start)
    tau_n = copy.rail_time_constant(times, column(table, "v(step_blfn)"), start)

    held = times >= start
    collapse, push, gain, cell, transimpedance = [], [], [], [], []
    measured_at = decks.RELEASE_NS * 1e-9 - 10e-12
    for index in range(len(write_levels)):
        split = column(table, f"v(xc{index}_io.f)") - column(table, f"v(xc{index}_io.t)")
        collapse.append({"time": (times[held] - start).tolist(), "split": split[held].tolist()})
        own = rail_signal_of(table, f"c{index}")
        own = own - float(np.interp(start, times, own))
        push.append({"time": (times[held] - start).tolist(), "signal": own[held].tolist()})
        plus = column(table, f"v(xp{index}_io.f)") - column(table, f"v(xp{index}_io.t)")
        minus = column(table, f"v(xn{index}_io.f)") - column(table, f"v(xn{index}_io.t)")
        trace = (plus - minus) / (2 * decks.GAIN_CURRENT_A)
        transimpedance.append({"time": (times[held] - start).tolist(), "ohm": trace[held].tolist()})
        gain.append(float(np.interp(measured_at, times, trace)) / (rails["r_p"] + rails["r_n"]))
        cell_split = column(table, f"v(xa{index}_c0.t)") - column(table, f"v(xa{index}_c0.f)")
        cell.append({"time": (times[held] - start).tolist(), "split": cell_split[held].tolist()})
    regeneration = column(table, "v(xg_io.f)") - column(table, "v(xg_io.t)")
    tau, drive = regeneration_fit(times, regeneration, 0.003, 0.25 * vdd)
    drive_gain = drive / (decks.REGENERATION_CURRENT_A * (rails["r_p"] + rails["r_n"]))
    return {"write_levels": write_levels, "tau_p": tau_p, "tau_n": tau_n,
            "collapse": collapse, "push": push, "gain": gain, "transimpedance": transimpedance, "cell_collapse": cell,
            "tau_regeneration": tau, "drive_gain": drive_gain}


# OFFSET AND NOISE

def offset(header, netlist_text, vdd, wires, write_level, gain, rails, folder):
    """Offset of each mismatched destination, as the rail signal that cancels the
    split it keeps when collapsed."""
    prelude = decks.mismatch_header(header, OFFSET_SEED) + "\n" + netlist_text
    values = run_deck(decks.offset_deck(prelude, vdd, wires, write_level, OFFSET_SAMPLES), folder, "offset")
    splits = [figure(values, f"split{index}") for index in range(OFFSET_SAMPLES)]
    offsets = [-split / gain for split in splits]
    mean = float(np.mean(offsets))
    sigma = float(np.std(offsets, ddof=1))
    if sigma <= 0:
        raise SimulationError("offset: the samples do not differ, so mismatch did not act")
    return {"offsets": offsets, "offset_mean": mean, "offset_sigma": sigma}


def noise(prelude, vdd, wires, read_level, write_level, rails, folder, name="noise"):
    values = run_deck(decks.noise_deck(prelude, vdd, wires, read_level, write_level, *NOISE_BAND_HZ), folder, name)
    transimpedance = figure(values, "transimpedance")
    output = figure(values, "output_noise_v2")
    if transimpedance <= 0 or output <= 0:
        raise SimulationError("noise: transimpedance and output noise must be positive")
    return {"noise_split": float(np.sqrt(output)), "transimpedance": transimpedance,
            "write_level": write_level}


def noise_over_levels(prelude, vdd, wires, read_level, write_levels, rails, folder):
    """The noise run at every traced write level."""
    runs = [noise(prelude, vdd, wires, read_level, level, rails, folder, f"noise{index}")
            for index, level in enumerate(write_levels)]
    top = dict(runs[-1])
    top["levels"] = runs
    return top


# PERIPHERY

PERIPHERY_CODE = 3                          # the timing replica's levels in the periphery run
PERIPHERY_FIGURES = ("enable", "wp_open", "wp_close", "line", "q_en", "decided", "dout_rise", "dout_fall",
                     "write_wp_open", "write_wp_close")


def periphery(prelude, vdd, read_levels, write_level, folder):
    deck = decks.periphery_deck(prelude, vdd, read_levels, write_level, PERIPHERY_CODE)
    values = run_deck(deck, folder, "periphery", may_fail=("t_q_en", "t_decided"))
    # q_en and the timing replica's decision may not come at all (its copy can fall
    # back to the preset), which leaves the access unknown, not the run void
    optional = ("q_en", "decided")
    times = {name: figure(values, f"{name}_ns") * 1e-9 for name in PERIPHERY_FIGURES}
    missing = [name for name, time in times.items() if time <= 0]
    if any(name not in optional for name in missing):
        raise SimulationError(f"periphery: {', '.join(missing)} not measured")
    for name in missing:
        times[name] = None
    # the decoder's own enable, then each code's rise after an enable edge
    line = [times["enable"] + figure(values, f"line{code}_ns") * 1e-9 for code in range(len(read_levels))]
    if not times["wp_open"] < times["wp_close"]:
        raise SimulationError(f"periphery: pulses out of order {times}")
    detect = None if times["q_en"] is None or times["decided"] is None else times["q_en"] - times["decided"]
    return {"t_enable": times["enable"], "t_wp_open": times["wp_open"], "t_wp_close": times["wp_close"], "t_line": line,
            "t_detect": detect,
            "t_latch": max(times["dout_rise"], times["dout_fall"]),
            "t_write_wp": times["write_wp_close"] - times["write_wp_open"],
            "t_write_line": times["write_wp_open"]}


# ALL BLOCKS AT ONE CORNER

def characterise(header, netlist_text, vdd, folder):
    """Every block simulation at the corner of the header, in folder."""
    prelude = header + "\n" + netlist_text
    wires = decks.wire_capacitance(netlist_text)
    read_levels, write_levels, search_levels = levels_with_search(prelude, vdd, folder)
    rails = rails_and_sources(prelude, vdd, wires, folder)
    dest = destination(prelude, vdd, wires, rails, folder)
    rails.update({"tau_p": dest.pop("tau_p"), "tau_n": dest.pop("tau_n")})
    top_gain = dest["gain"][-1]
    parameters = {"vdd": vdd, "extracted": extracted(netlist_text), "wires": wires,
                  "read_levels": read_levels, "write_levels_code": write_levels, "search_levels": search_levels,
                  "rails": rails, "destination": dest}
    parameters["offset"] = offset(header, netlist_text, vdd, wires, write_levels[-1], top_gain, rails, folder)
    parameters["noise"] = noise_over_levels(prelude, vdd, wires, read_levels[READ_CODE_FOR_NOISE], dest["write_levels"],
                                            rails, folder)
    parameters["periphery"] = periphery(prelude, vdd, read_levels, write_levels[-1], folder)
    with open(os.path.join(folder, "parameters.json"), "w") as handle:
        json.dump(parameters, handle)
    return parameters


def main():
    """Command bench of benches/model.toml: the block simulations alone, for the sweep."""
    import sys
    try:
        folder, vdd, header, netlist_text = signoff_environment()
        parameters = characterise(header, netlist_text, vdd, folder)
    except (OSError, ValueError, SimulationError) as error:
        print(f"model blocks: {error}", file=sys.stderr)
        return 2
    print(f"offset_sigma_mv = {parameters['offset']['offset_sigma'] * 1e3:.2f}")
    print(f"noise_split_mv = {parameters['noise']['noise_split'] * 1e3:.3f}")
    print(f"regeneration_tau_ps = {parameters['destination']['tau_regeneration'] * 1e12:.1f}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
