import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))

from model import copy, decks, tables  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
RAILS = {"r_p": 3e3, "r_n": 5e3, "tau_p": 1e-9, "tau_n": 1e-9}


# RAILS

def test_rail_signal_from_current_and_load():
    static = 10e-6 * (RAILS["r_p"] + RAILS["r_n"])
    assert static == pytest.approx(0.080)
    assert copy.rail_signal(static, RAILS, 1e-9) == pytest.approx(0.080 * (1 - math.exp(-1)), rel=1e-9)
    assert copy.rail_signal(static, RAILS, 50e-9) == pytest.approx(0.080, rel=1e-6)
    assert copy.rail_signal(static, RAILS, -1e-9) == 0.0


def test_rail_signal_weights_each_rail_by_its_load():
    rails = {"r_p": 3e3, "r_n": 5e3, "tau_p": 1e-12, "tau_n": 1.0}
    assert copy.rail_signal(0.080, rails, 1e-9) == pytest.approx(0.030, rel=1e-3)


def test_rail_resistance_and_read_current():
    currents = np.array([1e-6, 2e-6, 4e-6])
    drops = currents * 2900
    assert copy.rail_resistance(currents, drops) == pytest.approx(2900)
    assert copy.read_current(2900 * 3e-6, currents, drops) == pytest.approx(3e-6)
    with pytest.raises(ValueError):
        copy.rail_resistance(currents, -drops)


def test_rail_time_constant_of_a_step():
    times = np.linspace(0, 10e-9, 2001)
    start = 1e-9
    voltages = 1.8 - 0.03 * (1 - np.exp(-np.clip(times - start, 0, None) / 0.6e-9))
    assert copy.rail_time_constant(times, voltages, start) == pytest.approx(0.6e-9, rel=0.01)
    with pytest.raises(ValueError):
        copy.rail_time_constant(times, np.full_like(times, 1.8), start)


# DESTINATION

def test_regeneration_time_from_gm_and_c():
    tau = copy.latch_time_constant(10e-15, 100e-6)
    assert tau == pytest.approx(100e-12)
    time, sign = copy.regeneration_time(tau, 10e-3, 0.9)
    assert time == pytest.approx(100e-12 * math.log(90))
    assert sign == 1
    time, sign = copy.regeneration_time(tau, -10e-3, 0.9)
    assert sign == -1


def test_regeneration_with_a_steady_drive():
    tau, gain, signal = 100e-12, 0.1, 0.05
    time, sign = copy.regeneration_time(tau, -2e-3, 0.9, gain, lambda t: signal)
    expected = tau * math.log((0.9 + gain * signal) / (-2e-3 + gain * signal))
    assert sign == 1
    assert time == pytest.approx(expected, rel=0.02)
    time, sign = copy.regeneration_time(tau, -8e-3, 0.9, gain, lambda t: signal)
    assert sign == -1


def test_preset_remainder_keeps_its_sign():
    times = [0.0, 0.2e-9, 0.4e-9]
    splits = [-1.8, -0.1, 0.02]
    assert copy.preset_remainder(times, splits, 0.1e-9) == pytest.approx(-0.95)
    assert copy.preset_remainder(times, splits, 0.4e-9) == pytest.approx(0.02)
    assert copy.split_at_release(0.1, 0.05, -0.002) == pytest.approx(0.003)
    with pytest.raises(ValueError):
        copy.preset_remainder(times, splits, 1e-9)


# STATISTICS

def test_failure_at_six_sigma():
    assert copy.log10_copy_failure(0.060, 0.0, 0.010) == pytest.approx(math.log10(9.8659e-10), abs=1e-3)


def test_failure_keeps_the_worse_value_in_both_orders():
    expected = math.log10(0.5 * math.erfc(5.5 / math.sqrt(2)))
    assert copy.log10_copy_failure(0.060, 0.005, 0.010) == pytest.approx(expected, abs=1e-6)
    assert copy.log10_copy_failure(0.060, -0.005, 0.010) == pytest.approx(expected, abs=1e-6)


def test_failure_far_tail_and_bad_sigma():
    assert copy.log10_normal_tail(35) == pytest.approx(-267.95, abs=0.05)
    assert copy.log10_normal_tail(29.99) == pytest.approx(copy.log10_normal_tail(30.01), abs=0.3)
    assert copy.log10_normal_tail(0) == pytest.approx(math.log10(0.5))
    with pytest.raises(ValueError):
        copy.log10_copy_failure(0.06, 0.0, 0.0)


def test_six_sigma_signal_and_opposing_current():
    sigma = copy.combined_sigma(0.006, 0.008)
    assert sigma == pytest.approx(0.010)
    signal = copy.six_sigma_signal(-0.003, sigma)
    assert signal == pytest.approx(0.063)
    assert copy.opposing_current(signal, RAILS) == pytest.approx(7.875e-6)


# SIMULATION OUTPUTS

def test_wiring_is_read_from_the_column_alone():
    with open(os.path.join(CASES, "model_column.spice")) as handle:
        wires = decks.wire_capacitance(handle.read())
    assert wires["bltp"] == pytest.approx(13.5e-15)
    assert wires["blfp"] == pytest.approx(2.5e-15)
    assert wires["xio_t"] == pytest.approx(7e-15)
    assert wires["bltn"] == 0.0
    with pytest.raises(ValueError):
        decks.wire_capacitance(".subckt other a b\n.ends other\n")


def test_garbled_table_fails():
    with pytest.raises(tables.SimulationError):
        tables.load_table(os.path.join(CASES, "model_table_garbled.txt"))


def test_short_row_fails():
    with pytest.raises(tables.SimulationError):
        tables.load_table(os.path.join(CASES, "model_table_short_row.txt"))


def test_missing_table_fails():
    with pytest.raises(tables.SimulationError):
        tables.load_table(os.path.join(CASES, "model_no_such_file.txt"))


def test_missing_figure_fails():
    with open(os.path.join(CASES, "model_log_missing.log")) as handle:
        values = tables.echoed(handle.read())
    assert tables.figure(values, "vr0") == pytest.approx(1.26)
    with pytest.raises(tables.SimulationError):
        tables.figure(values, "vr1")
    with pytest.raises(tables.SimulationError):
        tables.figure(values, "vr2")
