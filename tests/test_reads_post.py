import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import reads_post  # noqa: E402
from macro_post import TraceError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
VDD = 1.8
EDGE = 25e-9
STEP = 0.02e-9


def ramp(times, changes, start):
    """Levels stepping at the given times with 0.1 ns edges."""
    values = []
    for time in times:
        value = start
        for when, level in changes:
            if time >= when + 0.1e-9:
                value = level
            elif time > when:
                value = value + (level - value) * (time - when) / 0.1e-9
        values.append(value)
    return values


def trace(edges, wp=(1.0, 1.8), release=2.0, q_en=3.0, douts=None, splits=None, start_word=0):
    """One read cycle per clock edge. Times of wp, the line's fall and q_en are
    in ns after each edge; douts and splits map a bit to (time after the edge,
    level) steps, the same in every cycle."""
    stop = edges[-1] + 20e-9
    times = [index * STEP for index in range(int(stop / STEP) + 1)]
    columns = {"time": times}
    columns["clk"] = ramp(times, [step for edge in edges for step in ((edge - 0.05e-9, VDD), (edge + 10e-9, 0.0))], 0.0)
    columns["wp"] = ramp(times, [step for edge in edges for step in ((edge + wp[0] * 1e-9, VDD), (edge + wp[1] * 1e-9, 0.0))], 0.0)
    columns["io_axs"] = ramp(times, [step for edge in edges for step in ((edge + wp[0] * 1e-9, VDD), (edge + release * 1e-9, 0.0))], 0.0)
    columns["q_en"] = ramp(times, [step for edge in edges for step in ((edge + q_en * 1e-9, VDD), (edge + 10e-9, 0.0))], 0.0)
    for bit in range(reads_post.BITS):
        start = VDD if start_word >> bit & 1 else 0.0
        steps = [(edge + when * 1e-9, level) for edge in edges for when, level in (douts or {}).get(bit, [])]
        columns[f"dout{bit}"] = ramp(times, steps, start)
        steps = [(edge + when * 1e-9, level) for edge in edges for when, level in (splits or {}).get(bit, [])]
        columns[f"split{bit}"] = ramp(times, steps, VDD if start_word >> bit & 1 else -VDD)
    return columns


def read(word, kind="flip", edge=EDGE):
    return {"edge": edge, "kind": "read", "read": kind, "row": 0, "word": word}


def settled(word):
    """Splits that collapse to 300 mV towards word at 1.5 ns and regenerate at 2.5 ns."""
    sign = {bit: 1 if word >> bit & 1 else -1 for bit in range(reads_post.BITS)}
    return {bit: [(1.5, 0.3 * sign[bit]), (2.5, VDD * sign[bit])] for bit in range(reads_post.BITS)}


def test_known_answer():
    # bit 0 reads 1 after 0, dout moves 3.5 ns after the clock
    splits = settled(0x0001)
    data = trace([EDGE], wp=(1.0, 1.8), douts={0: [(3.45, VDD)]}, splits=splits)
    result = reads_post.measure_read(data, read(0x0001), 0x0000, VDD)
    assert result["errors"] == 0
    assert result["wp_ns"] == pytest.approx(0.8, abs=0.03)
    assert result["access_ns"] == pytest.approx(3.5, abs=0.03)
    # every split has regenerated 2.55 ns after the edge, q_en opens at 3.05
    assert result["qen_margin_ns"] == pytest.approx(0.5, abs=0.05)


def test_split_sign_follows_value_read():
    # at the line's fall (2.05 ns) bit 0 stands 50 mV towards 1, bit 1 50 mV towards 1 as well
    splits = settled(0x0001)
    splits[0] = [(1.5, 0.05), (2.5, VDD)]
    splits[1] = [(1.5, 0.05), (2.5, -VDD)]
    data = trace([EDGE], splits=splits, douts={0: [(3.45, VDD)]})
    result = reads_post.measure_read(data, read(0x0001), 0x0000, VDD)
    # bit 1 reads 0, so its split counts as 50 mV the wrong way
    assert result["split_mv"] == pytest.approx(-50, abs=1)


def test_worst_split_in_both_orders():
    for low, high in ((0, 1), (1, 0)):
        splits = settled(0x0003)
        splits[low] = [(1.5, 0.02), (2.5, VDD)]
        splits[high] = [(1.5, 0.09), (2.5, VDD)]
        data = trace([EDGE], splits=splits, douts={0: [(3.45, VDD)], 1: [(3.45, VDD)]})
        assert reads_post.measure_read(data, read(0x0003), 0, VDD)["split_mv"] == pytest.approx(20, abs=1)


def test_worst_access_in_both_orders():
    for first, second in ((3.2, 4.1), (4.1, 3.2)):
        data = trace([EDGE], douts={0: [(first, VDD)], 1: [(second, VDD)]}, splits=settled(0x0003))
        result = reads_post.measure_read(data, read(0x0003), 0, VDD)
        assert result["access_ns"] == pytest.approx(4.15, abs=0.03)


def test_late_regeneration_gives_negative_margin():
    # bit 0 regenerates at 4.0 ns, after q_en has opened at 3.0 ns
    splits = settled(0x0000)
    splits[0] = [(1.5, 0.0), (3.9, -VDD)]
    data = trace([EDGE], splits=splits)
    result = reads_post.measure_read(data, read(0x0000, "repeat"), 0, VDD)
    assert result["qen_margin_ns"] == pytest.approx(-0.95, abs=0.05)
    assert "access_ns" not in result


def test_errors_counted_by_kind():
    # the IOcell held 1 and the word is 0: dout stays at 1 in both reads
    edges = [EDGE, EDGE + 20e-9]
    data = trace(edges, start_word=0x0001, splits={0: [(1.5, 0.0), (2.5, VDD)]})
    accesses = [read(0x0000, "flip", edges[0]), read(0x0000, "repeat", edges[1])]
    lines = reads_post.report(reads_post.measure(data, accesses, VDD))
    assert "errors_flip = 1" in lines
    assert "errors_repeat = 1" in lines
    assert "errors_after_write = 0" in lines
    assert "bit_errors = 2" in lines


def test_pulse_that_never_closes_fails():
    data = trace([EDGE], wp=(1.0, 30.0), splits=settled(0))
    with pytest.raises(TraceError):
        reads_post.measure_read(data, read(0), 0, VDD)


def test_schedule_reads():
    accesses = reads_post.load_schedule(os.path.join(CASES, "reads_schedule_two_reads.csv"))
    assert [access["read"] for access in accesses if access["kind"] == "read"] == ["flip", "repeat"]
    assert accesses[1]["word"] == 0xAAAA


@pytest.mark.parametrize("name", ["reads_schedule_unknown_kind.csv", "reads_schedule_no_reads.csv", "absent.csv"])
def test_bad_schedule_fails(name):
    with pytest.raises(TraceError):
        reads_post.load_schedule(os.path.join(CASES, name))


def test_missing_trace_column_fails(tmp_path, monkeypatch):
    (tmp_path / "out.txt").write_text("time clk wp\n0 0 0\n1e-9 0 0\n2e-9 0 0\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(TraceError):
        reads_post.main([os.path.join(CASES, "reads_schedule_two_reads.csv")])


def test_glitch_on_a_held_bit_is_counted():
    # dout0 holds 1 and dips through half the supply between 3 and 4 ns
    splits = settled(0x0001)
    data = trace([EDGE], start_word=0x0001, splits=splits, douts={0: [(3.0, 0.2), (4.0, VDD)]})
    result = reads_post.measure_read(data, read(0x0001, "repeat"), 0x0001, VDD)
    assert result["glitches"] == 1
    assert result["errors"] == 0
    clean = trace([EDGE], start_word=0x0001, splits=splits)
    assert reads_post.measure_read(clean, read(0x0001, "repeat"), 0x0001, VDD)["glitches"] == 0


def test_read_without_q_en_is_counted():
    # q_en never opens, so dout keeps the other word and both bits are wrong
    data = trace([EDGE], q_en=30.0, splits=settled(0x0003))
    result = reads_post.measure_read(data, read(0x0003), 0x0000, VDD)
    assert result["no_q_en"] == 1
    assert result["errors"] == 2
    assert "qen_margin_ns" not in result
    lines = reads_post.report([(3, "flip", result)])
    assert "reads_without_q_en = 1" in lines
