import math
import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import read_kinds  # noqa: E402
from test_column import figures  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "benches", "read_kinds.py")


def measured(run, vdd, wrong=(), meets=(0.25, None)):
    """Values as the deck would print them: every read right but those in wrong."""
    values = {}
    for index, (_, _, _, value) in enumerate(run.reads):
        read = value if index not in wrong else 1 - value
        sign = 1 if read else -1
        values[f"read{index}_dout"] = vdd if read else 0.0
        values[f"read{index}_end"] = sign * vdd
        values[f"read{index}_at_close"] = sign * 0.030
    for index, (opened, _) in enumerate(run.collapses):
        values[f"collapse{index}_at_close"] = -0.004
        if meets[index] is not None:
            values[f"collapse{index}_meet"] = (opened + meets[index]) * 1e-9
    return values


def test_reads_flip_then_leave_the_iocell_for_each_value():
    assert read_kinds.READS == [(1, 1), (1, 1), (0, 0), (0, 0)]
    run = read_kinds.Run(figures(), 0.8, 2, 1.8)
    assert len(run.reads) == 4 and len(run.collapses) == 2
    # Each collapse is followed by a load of 0, so the first read of a 1 flips the IOcell.
    assert all(opened < closed for opened, closed in run.collapses)
    assert run.reads[0][0] > run.collapses[1][1] + read_kinds.PERIOD / 2


def test_errors_splits_and_collapse_times_are_read_back():
    run = read_kinds.Run(figures(), 0.8, 2, 1.8)
    errors, splits, collapses = read_kinds.results(measured(run, 1.8, wrong={2}), run, 1.8)
    assert errors == 1
    # The split is f - t: a 1 read right is positive, a 0 read right negative.
    assert splits[:4] == pytest.approx([0.030, 0.030, 0.030, -0.030])
    assert collapses[0] == pytest.approx(0.25)
    assert math.isinf(collapses[1])


def test_a_missing_measure_fails():
    run = read_kinds.Run(figures(), 0.8, 2, 1.8)
    values = measured(run, 1.8)
    del values["read3_end"]
    with pytest.raises(read_kinds.BenchError):
        read_kinds.results(values, run, 1.8)


def test_codes_cover_both_settled_codes_and_stay_in_range():
    for codes in read_kinds.READ_CODES.values():
        assert all(0 <= code <= 7 for code in codes)
    assert {1, 3} <= set(read_kinds.READ_CODES["tt"]) and {2, 7} <= set(read_kinds.READ_CODES["fs"])


def test_mismatch_needs_a_switch_and_a_seed_in_the_header():
    header = ".param MC_MM_SWITCH=0\n.option seed=1 \n"
    changed = read_kinds.mismatch_header(header, 7)
    assert ".param MC_MM_SWITCH=1" in changed and ".option seed=7" in changed
    with pytest.raises(read_kinds.BenchError):
        read_kinds.mismatch_header(".option seed=1\n", 7)


def test_missing_environment_fails_the_bench():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, SCRIPT], env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "environment" in result.stderr
