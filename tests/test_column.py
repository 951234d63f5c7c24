import os
import re
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import column  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "benches", "column.py")


def figures(**changes):
    """Driver figures of a made-up corner, round numbers that are easy to follow."""
    base = {name: 100.0 for name in column.FIGURES}
    base.update(read_row_open_ns=1.0, read_wp_open_ns=1.1, read_wp_close_ns=1.6, read_rp_close_ns=2.6,
                read_q_en_open_ns=2.2, read_q_en_close_ns=10.8, read_oppose_open_ns=0.8,
                read_oppose_close_ns=2.3, write_io_we_open_ns=0.6, write_io_we_close_ns=10.7,
                write_rp_open_ns=2.2, write_wp_open_ns=2.4, write_wp_close_ns=4.7, write_rp_close_ns=5.5,
                preset_close_ns=0.5)
    base.update(changes)
    return base


def pulses(wave):
    levels = [level for _, level in wave.points]
    return sum(1 for before, after in zip(levels, levels[1:]) if before == "0" and after != "0")


def levels_at(wave, time):
    """Level of a Wave at a time between its points, as the text it was given."""
    before = [level for when, level in wave.points if when <= time]
    return before[-1]


# WAVEFORMS

def test_an_edge_is_centred_on_its_half_level_time():
    wave = column.Wave("line")
    wave.step(5.0, "1.2", 800)          # 10 to 90% in 0.8 ns is a 1 ns ramp
    assert wave.points[1] == (pytest.approx(4.5), "0")
    assert wave.points[2] == (pytest.approx(5.5), "1.2")


def test_overlapping_or_reversed_pulses_fail():
    wave = column.Wave("line")
    wave.pulse(5.0, 6.0, "1", 100, 100)
    with pytest.raises(column.BenchError):
        wave.pulse(6.02, 7.0, "1", 100, 100)
    with pytest.raises(column.BenchError):
        column.Wave("line").pulse(6.0, 5.0, "1", 100, 100)


# TIMING

def test_a_longer_wp_moves_rp_and_q_en_by_the_same_amount():
    short = column.read_timing(figures(), 0.5)
    long = column.read_timing(figures(), 1.1)
    assert short["wp_close"] == pytest.approx(1.6)
    assert short["rp_close"] == pytest.approx(2.6)
    assert long["rp_close"] - short["rp_close"] == pytest.approx(0.6)
    assert long["q_en_open"] - short["q_en_open"] == pytest.approx(0.6)
    assert long["oppose_close"] == pytest.approx(2.3 + 0.6)


def test_every_corner_reads_with_the_wp_of_its_own_drivers_run():
    assert sorted(column.READ_WP) == sorted(column.DRIVERS)
    for corner, wp in column.READ_WP.items():
        figures = column.DRIVERS[corner]
        # Both are rounded to 10 ps from the same run.
        assert wp == pytest.approx(figures["read_wp_close_ns"] - figures["read_wp_open_ns"], abs=0.015)
        assert column.read_timing(figures, wp)["rp_close"] == pytest.approx(figures["read_rp_close_ns"], abs=0.015)


def test_missing_or_incomplete_figures_fail():
    with pytest.raises(column.BenchError):
        column.figures_of("xx_1v00_0c")
    saved = column.DRIVERS.get("tt_1v80_25c")
    try:
        column.DRIVERS["tt_1v80_25c"] = {"source_ohm": 500.0}
        with pytest.raises(column.BenchError):
            column.figures_of("tt_1v80_25c")
    finally:
        column.DRIVERS["tt_1v80_25c"] = saved


# SCHEDULE

def test_the_search_reads_each_value_against_the_opposing_path():
    schedule = column.Schedule(figures(), 0.8)
    schedule.search()
    assert [(phase, row, value) for phase, _, row, value in schedule.reads] == [("search", 0, 0), ("search", 0, 1)]
    # Each write's copy and each read's copy is opposed.
    assert pulses(schedule.oppose) == 4
    first_read = column.FIRST_EDGE + column.PERIOD
    second_read = first_read + 2 * column.PERIOD
    # The preset takes the code's value from din, then din turns against the value read.
    assert levels_at_din(schedule, first_read - 2.0) == "{preset*vdd}"
    assert levels_at_din(schedule, first_read + 0.9) == "{vdd}"
    assert levels_at_din(schedule, second_read - 2.0) == "{preset*vdd}"
    assert levels_at_din(schedule, second_read + 0.9) == "0"


def levels_at_din(schedule, time):
    before = [level for when, level in schedule.din if when <= time]
    return before[-1]


def test_the_preset_ends_before_the_copy_starts():
    schedule = column.Schedule(figures(preset_close_ns=0.5), 0.8)
    schedule.search()
    read_edge = column.FIRST_EDGE + column.PERIOD
    assert levels_at(schedule.io_we, read_edge + 0.7) == "0"
    assert levels_at(schedule.lines[0], read_edge + 0.7) == "0"
    assert levels_at(schedule.lines[0], read_edge + 1.5) == "{vr}"


def test_every_cell_is_read_twice_in_each_pass_with_both_values():
    schedule = column.Schedule(figures(), 0.8)
    schedule.data()
    reads = [(row, value) for phase, _, row, value in schedule.reads]
    assert len(reads) == 4 * column.ROWS
    for row in range(column.ROWS):
        assert sorted(value for read_row, value in reads if read_row == row) == [0, 0, 1, 1]
    # Pass A alternates values, so the first read of each cell flips the IOcell.
    assert reads[0:4] == [(0, 0), (0, 0), (1, 1), (1, 1)]
    assert pulses(schedule.oppose) == 0


def test_the_deck_names_an_extracted_column_by_its_flat_nodes():
    text, reads = column.deck("* header", ".subckt sram_column\nX1 xcell0_t a b c\n.ends", figures(), 0.8, 1.8)
    assert reads == 4 * column.ROWS
    assert "v(xcol.xcell0_t)=" in text and "v(xcol.xio_t)=" in text
    text, _ = column.deck("* header", ".subckt sram_column\nXcell0 a b\n.ends", figures(), 0.8, 1.8)
    assert "v(xcol.xcell0.t)=" in text
    assert len(re.findall(r"^  meas tran search\d", text, re.M)) == 2
    assert len(re.findall(r"^meas tran data\d", text, re.M)) == 4 * column.ROWS


def test_only_the_reads_that_change_dout_are_timed():
    text, _ = column.deck("* header", ".subckt sram_column\nXcell0 a b\n.ends", figures(), 0.8, 1.8)
    timed = [int(index) for index in re.findall(r"^meas tran access(\d+) WHEN", text, re.M)]
    # The first read of each cell changes dout in both passes, but for the first read of
    # the transient and row 0 after its write, which follows a read of the same value.
    assert timed == [2 * row for row in range(1, column.ROWS)] + [2 * column.ROWS + 2 * row for row in range(1, column.ROWS)]
    assert "v(dout)=0.9 CROSS=1" in text


# RESULTS

GOOD_LOG = ("reads = 64\ntrim_code = 3\ntrim_fail = 0\nbit_errors = 0\nmeasure_failures = 0\n"
            "read_access_ns = 2.71\nread_access_written_ns = 2.65\n")


def test_the_printed_figures_are_read_back():
    values = column.figures_printed(GOOD_LOG, 64)
    assert values["trim_code"] == 3 and values["bit_errors"] == 0
    assert values["read_access_ns"] == pytest.approx(2.71)


def test_missing_garbled_or_failed_results_fail():
    with pytest.raises(column.BenchError):
        column.figures_printed(GOOD_LOG.replace("bit_errors = 0\n", ""), 64)
    with pytest.raises(column.BenchError):
        column.figures_printed(GOOD_LOG.replace("bit_errors = 0", "bit_errors = x"), 64)
    with pytest.raises(column.BenchError):
        column.figures_printed(GOOD_LOG.replace("measure_failures = 0", "measure_failures = 2"), 64)
    with pytest.raises(column.BenchError):
        column.figures_printed(GOOD_LOG, 32)
    with pytest.raises(column.BenchError):
        column.figures_printed(GOOD_LOG.replace("read_access_ns = 2.71\n", ""), 64)
    with pytest.raises(column.BenchError):
        column.figures_printed(GOOD_LOG.replace("trim_code = 3", "trim_code = 9"), 64)


# COMMAND

def test_missing_environment_fails_the_bench():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, SCRIPT], env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "environment" in result.stderr
