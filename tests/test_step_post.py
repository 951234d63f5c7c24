import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import step_post  # noqa: E402
from macro_post import TraceError  # noqa: E402
from test_reads_post import EDGE, VDD, read, settled, trace  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def write_trace(path, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for values in zip(*(columns[name] for name in names)):
            handle.write(" ".join(f"{value:.6e}" for value in values) + "\n")


def one_read(dout_ns):
    """A read of 0x0001 after 0x0000 whose dout0 reaches half the supply dout_ns after the edge."""
    return trace([EDGE], douts={0: [(dout_ns - 0.05, VDD)]}, splits=settled(0x0001))


def results(*accesses):
    return [(number, "flip", {"errors": 0, "access_ns": access}) for number, access in enumerate(accesses, start=1)]


def figures(coarse, fine):
    return dict(step_post.compare(coarse, fine))


def test_known_answer_from_traces(tmp_path, monkeypatch, capsys):
    # coarse: dout 3.5 ns after the edge, fine: 3.6 ns; the move is 0.1 / 3.5
    write_trace(tmp_path / "out_40ps.txt", one_read(3.5))
    write_trace(tmp_path / "out_20ps.txt", one_read(3.6))
    schedule = tmp_path / "schedule.csv"
    schedule.write_text(f"edge_ns,kind,read,row,word\n{EDGE * 1e9:.3f},read,flip,0,0001\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert step_post.main([str(schedule), "40", "20"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if line)
    assert float(printed["read_access_coarse_ns"]) == pytest.approx(3.5, abs=0.03)
    assert float(printed["read_access_fine_ns"]) == pytest.approx(3.6, abs=0.03)
    assert float(printed["read_access_change_pct"]) == pytest.approx(2.86, abs=0.6)
    assert printed["bit_errors_coarse"] == "0"


def test_move_of_the_worst_in_both_orders():
    # the worst read is the second in the coarse run and the first in the fine one
    result = figures(results(3.5, 4.0), results(4.1, 3.5))
    assert result["read_access_coarse_ns"] == 4.0
    assert result["read_access_fine_ns"] == 4.1
    assert result["read_access_change_pct"] == pytest.approx(2.5)
    assert result["largest_read_change_pct"] == pytest.approx(0.6 / 3.5 * 100)
    swapped = figures(results(4.1, 3.5), results(3.5, 4.0))
    assert swapped["read_access_change_pct"] == pytest.approx(0.1 / 4.1 * 100)
    assert swapped["largest_read_change_pct"] == pytest.approx(0.6 / 4.1 * 100)


def test_a_shorter_fine_run_counts_as_a_move():
    assert figures(results(4.0), results(3.8))["read_access_change_pct"] == pytest.approx(5.0)


def test_errors_of_each_run_are_printed():
    fine = [(1, "flip", {"errors": 3, "access_ns": 4.0})]
    result = figures(results(4.0), fine)
    assert (result["bit_errors_coarse"], result["bit_errors_fine"]) == (0, 3)


def test_runs_that_timed_different_reads_fail():
    with pytest.raises(TraceError):
        step_post.compare(results(3.5, 4.0), results(3.5))


def test_a_run_without_a_timed_read_fails():
    with pytest.raises(TraceError):
        step_post.compare(results(3.5), [(1, "repeat", {"errors": 0})])


def test_missing_fine_trace_fails(tmp_path, monkeypatch):
    write_trace(tmp_path / "out_40ps.txt", one_read(3.5))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(TraceError):
        step_post.main([os.path.join(CASES, "reads_schedule_two_reads.csv"), "40", "20"])


def test_garbled_trace_fails(tmp_path, monkeypatch):
    with open(os.path.join(CASES, "macro_trace_garbled.txt")) as handle:
        (tmp_path / "out_40ps.txt").write_text(handle.read())
    write_trace(tmp_path / "out_20ps.txt", one_read(3.5))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(TraceError):
        step_post.main([os.path.join(CASES, "reads_schedule_two_reads.csv"), "40", "20"])


def test_caps_in_the_wrong_order_fail():
    with pytest.raises(TraceError):
        step_post.main([os.path.join(CASES, "reads_schedule_two_reads.csv"), "20", "40"])
