"""Reading what the block simulations wrote. Anything missing or garbled is an error."""

import math
import os
import re
import subprocess

import numpy as np


class SimulationError(Exception):
    pass


def run_deck(text, folder, name, may_fail=()):
    """Runs one deck in folder and returns the figures it echoed as "name = number".

    An error line that names one of may_fail (measures that the caller checks for
    itself) is let through; any other error voids the run."""
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, name + ".log"), "w") as handle:
        handle.write(log)
    errors = [line for line in log.splitlines() if re.match(r"^\s*Error", line)
              and not any(re.search(rf"\b{re.escape(allowed)}\b", line) for allowed in may_fail)]
    if result.returncode != 0 or errors:
        raise SimulationError(f"ngspice failed on {path}")
    return echoed(log)


def echoed(log):
    values = {}
    for line in log.splitlines():
        match = re.match(r"^(\w+) = (\S*)\s*$", line.strip())
        if match:
            values[match.group(1)] = match.group(2)
    return values


def figure(values, name):
    """One echoed figure as a finite float."""
    if name not in values:
        raise SimulationError(f"figure {name} was not printed")
    try:
        value = float(values[name])
    except ValueError:
        raise SimulationError(f"figure {name} is not a number: {values[name]!r}")
    if not math.isfinite(value):
        raise SimulationError(f"figure {name} is not finite")
    return value


def load_table(path, minimum_rows=3):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise SimulationError(f"cannot read {path}: {error}")
    if len(rows) < minimum_rows + 1:
        raise SimulationError(f"{path} has fewer than {minimum_rows} rows")
    names = rows[0]
    try:
        data = np.array([[float(field) for field in row] for row in rows[1:]])
    except ValueError:
        raise SimulationError(f"{path} is not numeric")
    if data.ndim != 2 or data.shape[1] != len(names):
        raise SimulationError(f"{path} has rows of the wrong length")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path} holds values that are not finite")
    return {name: data[:, index] for index, name in enumerate(names)}


def column(table, name):
    if name not in table:
        raise SimulationError(f"trace {name} is missing")
    return table[name]


def signoff_environment():
    """Run folder, supply, header and netlist that signoff hands a command bench."""
    try:
        folder = os.environ["SIGNOFF_DIR"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        with open(os.environ["SIGNOFF_HEADER"]) as handle:
            header = handle.read()
        with open(os.environ["SIGNOFF_NETLIST"]) as handle:
            netlist_text = handle.read()
    except (KeyError, OSError, ValueError) as error:
        raise SimulationError(f"signoff environment incomplete: {error}")
    return folder, vdd, header, netlist_text

