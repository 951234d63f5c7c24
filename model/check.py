import csv
import math
import os
import sys

from . import blocks, copy, decks
from .tables import SimulationError, column, load_table, run_deck

RESULTS = "model/results/parameters.csv"
FIGURES = ("rail_tau_p_ps", "rail_tau_n_ps", "regeneration_tau_ps")
TOLERANCE = 0.10
SAYS = "cell model: figures moved from model/results/parameters.csv"


class CheckError(Exception):
    pass


# RECORDED ROW

def recorded(path, corner, names=FIGURES):
    """The named figures of one corner's row in a parameters.csv written by the sweep."""
    try:
        with open(path) as handle:
            lines = [line for line in handle if line.strip() and not line.startswith("#")]
    except OSError as error:
        raise CheckError(f"cannot read {path}: {error}")
    rows = list(csv.DictReader(lines))
    if not rows or "corner" not in rows[0]:
        raise CheckError(f"{path} has no corner column")
    found = [row for row in rows if row["corner"] == corner]
    if len(found) != 1:
        raise CheckError(f"{path} has {len(found)} rows for {corner}")
    row = found[0]
    if None in row:
        raise CheckError(f"{path}: the {corner} row has more fields than the header")
    values = {}
    for name in names:
        text = row.get(name)
        try:
            value = float(text)
        except (TypeError, ValueError):
            raise CheckError(f"{path}: {name} at {corner} is not a number: {text!r}")
        if not math.isfinite(value) or value <= 0:
            raise CheckError(f"{path}: {name} at {corner} is {value}, not a positive time")
        values[name] = value
    return values


# COMPARISON

def moved(measured, reference, tolerance=TOLERANCE):
    """Relative change of each figure that lies further than tolerance from its recorded value."""
    changes = {}
    for name, value in reference.items():
        found = measured.get(name)
        if found is None or not math.isfinite(found):
            raise CheckError(f"{name} was not measured")
        change = found / value - 1
        if abs(change) > tolerance:
            changes[name] = change
    return changes


# TRANSIENT AT THE TOP WRITE LEVEL

def reduce(table, vdd):
    """Rail and regeneration time constants from the transient deck's traces, in ps."""
    times = column(table, "time")
    start = decks.OPEN_NS * 1e-9
    split = column(table, "v(xg_io.f)") - column(table, "v(xg_io.t)")
    try:
        tau_p = copy.rail_time_constant(times, column(table, "v(step_bltp)"), start)
        tau_n = copy.rail_time_constant(times, column(table, "v(step_blfn)"), start)
    except ValueError as error:
        raise CheckError(str(error))
    # fit levels as in blocks.destination
    tau = blocks.regeneration_tau(times, split, 0.003, 0.25 * vdd)
    return {"rail_tau_p_ps": tau_p * 1e12, "rail_tau_n_ps": tau_n * 1e12, "regeneration_tau_ps": tau * 1e12}


def measure(header, netlist_text, vdd, folder):
    """The model's transient deck with only the top write level, which alone sets these
    figures; the four levels of the sweep take six times as long."""
    wires = decks.wire_capacitance(netlist_text)
    top = blocks.WRITE_SHARES[-1] * vdd
    run_deck(decks.transient_deck(header + "\n" + netlist_text, vdd, wires, [top]), folder, "transient")
    return reduce(load_table(os.path.join(folder, "transient.txt"), minimum_rows=100), vdd)


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        corner = os.environ["SIGNOFF_CORNER"]
        with open(os.environ["SIGNOFF_HEADER"]) as handle:
            header = handle.read()
        with open(os.environ["SIGNOFF_NETLIST"]) as handle:
            netlist_text = handle.read()
        reference = recorded(RESULTS, corner)
        measured = measure(header, netlist_text, vdd, folder)
        changes = moved(measured, reference)
    except KeyError as error:
        print(f"cell model: the signoff environment lacks {error}")
        return 2
    except (OSError, ValueError, SimulationError, CheckError) as error:
        print(f"cell model: {error}")
        return 2

    for name in FIGURES:
        print(f"{name} = {measured[name]:.1f}")
    for name, change in changes.items():
        print(f"{name}: {measured[name]:.1f} against {reference[name]:.1f} recorded at {corner} ({change:+.0%})")
    if changes:
        print(SAYS)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
