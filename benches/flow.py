import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
DESIGN_DIR = Path("results/sky130hd/trim_search/base")
ROUTE_LOG = Path("logs/sky130hd/trim_search/base/5_2_route.log")


class FlowError(Exception):
    pass


# PARSERS

def route_violations(log_text):
    """Violations left after the last pass of the detailed router."""
    counts = re.findall(r"Number of violations\s*=\s*(\d+)\s*\.?\s*$", log_text, re.MULTILINE)
    if not counts:
        raise FlowError("detailed router log gives no violation count")
    if "Complete detail routing" not in log_text:
        raise FlowError("detailed router did not complete")
    return int(counts[-1])


def corner_slacks(log_text):
    """Worst setup and hold slack in ns from one STA session."""
    slacks = {}
    for check in ("setup", "hold"):
        found = re.findall(rf"^{check}_slack_ns\s+(\S+)\s*$", log_text, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"STA log has {len(found)} {check} slack lines")
        try:
            value = float(found[0])
        except ValueError:
            raise FlowError(f"{check} slack is not a number: {found[0]!r}") from None
        # OpenSTA gives about 1e30 where nothing is constrained.
        if not math.isfinite(value) or abs(value) > 1e6:
            raise FlowError(f"{check} slack {found[0]} means no constrained path")
        slacks[check] = value
    errors = re.findall(r"^\[?ERROR.*$|^Error:.*$", log_text, re.MULTILINE)
    if errors:
        raise FlowError(f"STA reported an error: {errors[0]}")
    return slacks["setup"], slacks["hold"]


def worst_slack(setup, hold):
    return min(setup, hold)


def derate_pct(sdc_text):
    """On-chip derate in percent, the smaller of the late and early sides."""
    factors = {}
    for line in sdc_text.splitlines():
        line = line.split("#", 1)[0].split()
        if not line or line[0] != "set_timing_derate":
            continue
        sides = [word for word in line[1:] if word in ("-late", "-early")]
        numbers = [word for word in line[1:] if not word.startswith("-")]
        if len(sides) != 1 or len(numbers) != 1:
            raise FlowError(f"unparsed derate line: {' '.join(line)}")
        factors[sides[0]] = float(numbers[0])
    if set(factors) != {"-late", "-early"}:
        raise FlowError("SDC must derate both late and early paths")
    late = (factors["-late"] - 1.0) * 100.0
    early = (1.0 - factors["-early"]) * 100.0
    return round(min(late, early), 3)


# FLOW

def run_flow(root, work):
    done = subprocess.run(["bash", str(root / "flow/run.sh"), str(work)], cwd=root)
    if done.returncode != 0:
        raise FlowError(f"flow/run.sh exited with {done.returncode}")


def figures(work, sdc):
    route_log = work / ROUTE_LOG
    if not route_log.is_file():
        raise FlowError(f"missing {route_log}")
    if not (work / DESIGN_DIR / "6_final.odb").is_file():
        raise FlowError("missing 6_final.odb")

    lines = {"route_violations": route_violations(route_log.read_text())}
    for corner in CORNERS:
        log = work / f"sta_{corner}.log"
        if not log.is_file():
            raise FlowError(f"missing {log}")
        setup, hold = corner_slacks(log.read_text())
        print(f"setup_{corner}_ns = {setup:.4f}")
        print(f"hold_{corner}_ns = {hold:.4f}")
        lines[f"slack_{corner}_ns"] = worst_slack(setup, hold)
    lines["derate_pct"] = derate_pct(sdc.read_text())
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--work", default="build/flow", help="flow folder, emptied first")
    args = parser.parse_args(argv)

    root = Path(__file__).resolve().parent.parent
    work = (root / args.work).resolve()
    try:
        run_flow(root, work)
        lines = figures(work, root / "flow/trim_search.sdc")
    except (FlowError, OSError, ValueError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for name, value in lines.items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
