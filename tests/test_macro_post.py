import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import macro_post  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
VDD = 1.8
PERIOD = 20e-9


def trace(edges, douts=None, done=None, stop=80e-9, end=None):
    """Piecewise-linear trace: clock edges at the given times, dout bits stepping at given times."""
    times = [0.0]
    step = 0.05e-9
    while times[-1] < stop:
        times.append(times[-1] + step)
    columns = {"time": times}

    def ramp(changes, start_value):
        values = []
        for time in times:
            value = start_value
            for when, level in changes:
                if time >= when + 0.1e-9:
                    value = level
                elif time > when:
                    value = value + (level - value) * (time - when) / 0.1e-9
            values.append(value)
        return values

    clock_changes = []
    for edge in edges:
        clock_changes += [(edge - 0.05e-9, VDD), (edge + PERIOD / 2, 0.0)]
    columns["clk"] = ramp(clock_changes, 0.0)
    for bit in range(macro_post.BITS):
        columns[f"dout{bit}"] = ramp((douts or {}).get(bit, []), 0.0)
    columns["trim_done"] = ramp([(done, VDD)] if done else [], 0.0)
    if end:
        columns["sequence_end"] = ramp([(end, VDD)], 0.0)
    return columns


def reads(words, first=25e-9):
    return [{"edge": first + index * PERIOD, "pass": "checkerboard", "kind": "read", "row": index, "word": word}
            for index, word in enumerate(words)]


def test_access_known_answer():
    # dout0 rises 3 ns after the clock edge at 25 ns
    data = trace([25e-9], {0: [(28e-9 - 0.05e-9, VDD)]})
    worst, checked = macro_post.worst_access(data, reads([0x0001]), PERIOD, VDD, {"checkerboard"})
    assert checked == 1
    assert worst == pytest.approx(3e-9, abs=0.05e-9)


def test_access_worst_in_both_orders():
    early_late = trace([25e-9, 45e-9], {0: [(27e-9, VDD), (49e-9, 0.0)]})
    late_early = trace([25e-9, 45e-9], {0: [(29e-9, VDD), (47e-9, 0.0)]})
    first, _ = macro_post.worst_access(early_late, reads([1, 0]), PERIOD, VDD, {"checkerboard"})
    second, _ = macro_post.worst_access(late_early, reads([1, 0]), PERIOD, VDD, {"checkerboard"})
    assert first == pytest.approx(4.05e-9, abs=0.1e-9)
    assert second == pytest.approx(4.05e-9, abs=0.1e-9)


def test_access_of_a_bit_that_never_moves_is_a_period():
    data = trace([25e-9])
    worst, checked = macro_post.worst_access(data, reads([0x0001]), PERIOD, VDD, {"checkerboard"})
    assert (worst, checked) == (PERIOD, 1)


def test_access_needs_the_right_direction():
    # dout0 falls at 28 ns while the read expects it to rise from 0, which it does at 31 ns
    data = trace([25e-9], {0: [(26e-9, 0.0), (31e-9 - 0.05e-9, VDD)]})
    worst, _ = macro_post.worst_access(data, reads([0x0001]), PERIOD, VDD, {"checkerboard"})
    assert worst == pytest.approx(6e-9, abs=0.05e-9)


def test_bit_errors_counts_each_wrong_bit():
    data = trace([25e-9, 45e-9], {0: [(28e-9, VDD)], 3: [(48e-9, VDD)]})
    assert macro_post.bit_errors(data, reads([0x0001, 0x0000]), PERIOD, VDD, {"checkerboard"}) == 2
    assert macro_post.bit_errors(data, reads([0x0001, 0x0008]), PERIOD, VDD, {"checkerboard"}) == 1
    assert macro_post.bit_errors(data, reads([0x0001, 0x0000]), PERIOD, VDD, {"untrimmed"}) == 0


def test_search_cycles_counts_from_the_first_edge():
    # done rises in the low half of the third cycle, so the fourth edge sees it
    data = trace([5e-9, 25e-9, 45e-9, 65e-9], done=55e-9)
    assert macro_post.search_cycles(data, 5e-9, PERIOD, VDD) == 4
    assert macro_post.search_cycles(trace([5e-9]), 5e-9, PERIOD, VDD) is None


def test_schedule_reads_accesses():
    accesses, start, end = macro_post.load_schedule(os.path.join(CASES, "macro_schedule_two_reads.csv"))
    assert start == pytest.approx(5e-9)
    assert end is None
    assert [access["word"] for access in accesses] == [1, 0]


def after_search(**changes):
    # trim_done rises at 35.4 ns, after the falling edge at 35 ns, so the accesses
    # start at the edge at 45 ns; dout1 rises 3 ns after the read at 65 ns
    settings = dict(edges=[5e-9, 25e-9, 45e-9, 65e-9, 85e-9, 105e-9], douts={1: [(68e-9 - 0.05e-9, VDD)]},
                    done=35.4e-9, stop=130e-9, end=115e-9)
    settings.update(changes)
    data = trace(**settings)
    accesses, start, end = macro_post.load_schedule(os.path.join(CASES, "macro_schedule_after_search.csv"))
    return data, accesses, start, end


def test_accesses_after_the_search_start_at_the_edge_after_trim_done():
    data, accesses, start, end = after_search()
    placed = macro_post.place(data, accesses, start, end, PERIOD, VDD)
    assert [access["edge"] for access in placed] == pytest.approx([45e-9, 65e-9, 85e-9], abs=0.1e-9)
    assert macro_post.bit_errors(data, placed, PERIOD, VDD, {"bit_errors"}) == 0
    # one cycle later the reads would find dout already high
    late, accesses, start, end = after_search(done=55.4e-9, end=135e-9, stop=150e-9)
    placed = macro_post.place(late, accesses, start, end, PERIOD, VDD)
    assert placed[1]["edge"] == pytest.approx(85e-9, abs=0.1e-9)


def test_unchanged_read_after_its_write_is_timed():
    data, accesses, start, end = after_search()
    placed = macro_post.unchanged_reads(macro_post.place(data, accesses, start, end, PERIOD, VDD))
    assert [access.get("unchanged") for access in placed] == [None, True, True]
    worst, checked = macro_post.worst_access(data, placed, PERIOD, VDD, {"bit_errors"}, unchanged_only=True)
    assert checked == 1
    assert worst == pytest.approx(3e-9, abs=0.05e-9)


def test_unchanged_reads_follow_the_iocell():
    accesses = [{"after": "reset", "kind": kind, "word": word} for kind, word in
                (("write", 1), ("read", 2), ("read", 2), ("write", 1), ("read", 1))]
    accesses.append({"after": "trim_done", "kind": "read", "word": 1})
    marked = [access.get("unchanged") for access in macro_post.unchanged_reads(accesses)]
    assert marked == [None, False, True, None, True, False]


@pytest.mark.parametrize("changes", [dict(end=None), dict(end=95e-9), dict(end=135e-9, stop=150e-9)])
def test_sequencer_must_end_where_the_schedule_does(changes):
    data, accesses, start, end = after_search(**changes)
    with pytest.raises(macro_post.TraceError):
        macro_post.place(data, accesses, start, end, PERIOD, VDD)


def test_accesses_after_a_search_that_never_ends_fail():
    data, accesses, start, end = after_search(done=None)
    with pytest.raises(macro_post.TraceError):
        macro_post.place(data, accesses, start, end, PERIOD, VDD)


@pytest.mark.parametrize("name", ["macro_schedule_no_end.csv", "macro_schedule_bad_anchor.csv"])
def test_bad_schedule_fails(name):
    with pytest.raises(macro_post.TraceError):
        macro_post.load_schedule(os.path.join(CASES, name))


@pytest.mark.parametrize("name", ["macro_trace_garbled.txt", "macro_trace_short_row.txt", "no_such_trace.txt"])
def test_bad_trace_fails(name):
    with pytest.raises(macro_post.TraceError):
        macro_post.load_trace(os.path.join(CASES, name))


def test_schedule_without_start_fails():
    with pytest.raises(macro_post.TraceError):
        macro_post.load_schedule(os.path.join(CASES, "macro_schedule_no_start.csv"))


def test_untraced_time_fails():
    with pytest.raises(macro_post.TraceError):
        macro_post.value_at(trace([25e-9]), "dout0", 1.0)


def test_only_traced_bits_count():
    # a one-column trace: bit 15 alone is compared
    data = trace([25e-9], {15: [(28e-9, VDD)]})
    for bit in range(15):
        del data[f"dout{bit}"]
    assert macro_post.bit_errors(data, reads([0x8001]), PERIOD, VDD, {"checkerboard"}) == 0
    assert macro_post.bit_errors(data, reads([0x0001]), PERIOD, VDD, {"checkerboard"}) == 1


def test_main_needs_a_schedule():
    with pytest.raises(macro_post.TraceError):
        macro_post.main([])


def run_main(capsys, monkeypatch, schedule, *options):
    monkeypatch.setenv("SIGNOFF_DIR", str(schedule.parent))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert macro_post.main([str(schedule), *options]) == 0
    return dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))


def case_folder(tmp_path, trace_name):
    with open(os.path.join(CASES, trace_name)) as source:
        (tmp_path / "out.txt").write_text(source.read())
    with open(os.path.join(CASES, "macro_schedule_one_read.csv")) as source:
        (tmp_path / "schedule.csv").write_text(source.read())
    return tmp_path / "schedule.csv"


def test_access_between_simulator_points(tmp_path, capsys, monkeypatch):
    # clk crosses 0.9 V at 25.135 ns, dout0 rises through it at 27.420 ns and dout1
    # falls through it at 26.980 ns, each between two unevenly spaced points
    schedule = case_folder(tmp_path, "macro_trace_between_points.txt")
    figures = run_main(capsys, monkeypatch, schedule, "--access", "checkerboard")
    assert float(figures["read_access_ns"]) == pytest.approx(2.285, abs=0.001)
    assert figures["bits_timed"] == "2"
    assert figures["bits_timed_unchanged"] == "0"
    assert figures["checkerboard"] == "0"


def test_resampled_trace_fails():
    # the same trace on a 0.5 ns print grid leaves the edges unresolved
    data = macro_post.load_trace(os.path.join(CASES, "macro_trace_between_points.txt"))
    grid = [index * 0.5e-9 for index in range(int(data["time"][-1] / 0.5e-9) + 1)]
    resampled = {"time": grid}
    for name in data:
        if name != "time":
            resampled[name] = [macro_post.value_at(data, name, time) for time in grid]
    accesses, _, _ = macro_post.load_schedule(os.path.join(CASES, "macro_schedule_one_read.csv"))
    with pytest.raises(macro_post.TraceError):
        macro_post.worst_access(resampled, accesses, PERIOD, VDD, {"checkerboard"})


def test_access_is_timed_from_the_rising_clock():
    # the clock only falls near the edge, so there is nothing to time from
    data = trace([25e-9], {0: [(28e-9, VDD)]})
    data["clk"] = [VDD - value for value in data["clk"]]
    with pytest.raises(macro_post.TraceError):
        macro_post.worst_access(data, reads([0x0001]), PERIOD, VDD, {"checkerboard"})
