import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import window  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "benches", "window.py")
LEVELS = [0.60, 0.65, 0.70, 0.75, 0.80, 0.85, 0.90]


# READ WINDOW

def test_window_starts_where_the_signal_is_enough():
    signal = [0.04, 0.06, 0.08, 0.10, 0.12, 0.14, 0.16]
    assert window.read_window(LEVELS, [True] * 7, signal, 0.09) == (0.75, 0.90)


def test_window_ends_where_a_copy_fails():
    passed = [True, True, True, True, True, False, False]
    signal = [0.10] * 7
    assert window.read_window(LEVELS, passed, signal, 0.05) == (0.60, 0.80)


def test_window_needs_a_pass_and_the_signal_together():
    # Enough signal only where copies fail, and passes only where the signal is short.
    passed = [True, True, True, False, False, False, False]
    signal = [0.01, 0.02, 0.03, 0.20, 0.20, 0.20, 0.20]
    assert window.read_window(LEVELS, passed, signal, 0.1) is None


def test_window_keeps_the_run_above_its_low_end():
    passed = [False, True, True, False, True, True, True]
    assert window.read_window(LEVELS, passed, [0.2] * 7, 0.1) == (0.65, 0.70)


def test_window_rejects_unequal_or_falling_inputs():
    with pytest.raises(window.BenchError):
        window.read_window(LEVELS, [True] * 6, [0.1] * 7, 0.05)
    with pytest.raises(window.BenchError):
        window.read_window(list(reversed(LEVELS)), [True] * 7, [0.1] * 7, 0.05)


# WRITE LEVEL

def test_lowest_write_level_of_the_top_run():
    passed = [False, True, False, True, True, True, True]
    assert window.lowest_passing_run(LEVELS, passed) == 0.75


def test_no_write_level_when_the_top_fails():
    assert window.lowest_passing_run(LEVELS, [True] * 6 + [False]) is None


# SEARCH

def test_lowest_passing_level():
    assert window.lowest_passing(LEVELS, [False, False, True, False, True, True, True]) == 0.70
    assert window.lowest_passing(LEVELS, [False] * 7) is None
    with pytest.raises(window.BenchError):
        window.lowest_passing(LEVELS, [True] * 6)


# COLUMN DECK

def source_points(text, name):
    line = next(line for line in text.splitlines() if line.startswith(name + " "))
    fields = line[line.index("PWL(") + 4:line.rindex(")")].split()
    return [(float(time.rstrip("n")), float(level)) for time, level in zip(fields[::2], fields[1::2])]


def level_at(points, time):
    return [level for when, level in points if when <= time][-1]


def test_each_read_presets_the_iocell_for_its_kind_then_opposes_the_value():
    text, checks, signals, _ = window.column_deck("* models", 1.8, 1.3, 1.8, 0.8)
    din = source_points(text, "Vdin")
    for step, (kind, _, value, preset) in enumerate(window.SEQUENCE):
        start = 1 + step * window.PERIOD
        if kind != "read":
            continue
        loaded = level_at(din, start + 0.5)
        assert loaded == pytest.approx(1.8 * (1 - value if preset == window.FLIP else value))
        assert level_at(din, start + window.LOAD_WIDTH + 0.4) == pytest.approx(1.8 * (1 - value))
    assert [preset for _, _, preset in signals] == [window.FLIP, window.SAME, window.FLIP, window.SAME]
    assert all(level == 0 for _, level in source_points(text, "Vopp"))


def test_opposed_decks_hold_the_reads_alone_with_the_path_on():
    text, checks, signals, written = window.column_deck("* models", 1.8, 1.3, 1.8, 0.8, opposed=True)
    assert len(checks) == 4 and not written
    oppose = source_points(text, "Vopp")
    for step in range(4):
        copy = 1 + step * window.PERIOD + window.LOAD_WIDTH + 0.5
        assert level_at(oppose, copy + 0.5) == pytest.approx(1.8)
        assert level_at(oppose, copy - 0.2) == 0


def test_a_longer_pulse_moves_the_signal_sample():
    _, _, short, _ = window.column_deck("* models", 1.8, 1.3, 1.8, 0.78)
    _, _, long, _ = window.column_deck("* models", 1.8, 1.3, 1.8, 1.13)
    assert long[0][0] - short[0][0] == pytest.approx(0.35)


# BISECTION AND OFFSET

def test_threshold_finds_a_known_crossing_of_either_sign():
    for crossing in (-0.0371, 0.0529):
        found = window.threshold(lambda value: value > crossing, -0.2, 0.2, 12)
        assert found == pytest.approx(crossing, abs=1e-4)


def test_threshold_refuses_a_decision_that_never_turns():
    with pytest.raises(window.BenchError):
        window.threshold(lambda value: True, -0.2, 0.2, 9)
    with pytest.raises(window.BenchError):
        window.threshold(lambda value: value < 0, -0.2, 0.2, 9)


def test_mean_and_sigma_of_known_samples():
    mean, sigma = window.mean_sigma([0.010, 0.014, 0.006, 0.010])
    assert mean == pytest.approx(0.010)
    assert sigma == pytest.approx(0.0032660, rel=1e-4)


def test_sigma_does_not_depend_on_the_order():
    values = [0.003, -0.021, 0.017, 0.008, -0.002]
    assert window.mean_sigma(values) == pytest.approx(window.mean_sigma(list(reversed(values))))


def test_too_few_or_broken_samples_fail():
    with pytest.raises(window.BenchError):
        window.mean_sigma([0.01, 0.02])
    with pytest.raises(window.BenchError):
        window.mean_sigma([0.01, float("nan"), 0.02])


# STATIC COLLAPSE

def test_collapse_where_the_nodes_meet():
    levels = [0.1 * step for step in range(19)]
    high = [1.8 - max(0.0, level - 1.2) * 3 for level in levels]
    low = [min(0.9, max(0.0, level - 1.2) * 2) for level in levels]
    # high - low = 1.8 - 5 (level - 1.2) drops below 0.18 at level 1.524
    assert window.collapse_level(levels, high, low, 1.8) == pytest.approx(1.6)


def test_a_cell_that_holds_has_no_collapse():
    levels = [0.1 * step for step in range(19)]
    assert window.collapse_level(levels, [1.8] * 19, [0.0] * 19, 1.8) is None


def test_collapse_rejects_garbled_sweeps():
    with pytest.raises(window.BenchError):
        window.collapse_level([0.0, 0.1], [1.8], [0.0, 0.0], 1.8)


# COMMAND

def test_missing_environment_fails_the_bench():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, SCRIPT], env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "environment" in result.stderr
