import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))

from model import blocks, copy, decks, tables  # noqa: E402
from model.predict import Corner  # noqa: E402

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


def test_regeneration_fit_with_its_drive():
    release = decks.RELEASE_NS * 1e-9
    times = np.linspace(0, release + 6e-9, 6001)
    after = np.clip(times - release, 0, None)
    tau, drive = 400e-12, 0.010
    splits = (0.002 + drive) * np.exp(after / tau) - drive
    fitted_tau, fitted_drive = blocks.regeneration_fit(times, splits, 0.003, 0.45)
    assert fitted_tau == pytest.approx(tau, rel=0.05)
    assert fitted_drive == pytest.approx(drive, rel=0.1)
    # a log fit alone would read this as a much slower latch
    assert blocks.regeneration_tau(times, splits, 0.003, 0.45) < 1.2 * tau


def test_regeneration_fit_of_a_split_that_decays_fails():
    release = decks.RELEASE_NS * 1e-9
    times = np.linspace(0, release + 4e-9, 2001)
    splits = 0.4 * np.exp(-np.clip(times - release, 0, None) / 300e-12)
    with pytest.raises(tables.SimulationError):
        blocks.regeneration_fit(times, splits, 0.003, 0.45)


# ONE CORNER

def corner_parameters(**changes):
    """A corner with round numbers: flat rails, a steady collapsed gain of 0.1,
    no preset left at wp closing."""
    trace = {"time": [0.0, 10e-9], "ohm": [800.0, 800.0]}
    split = {"time": [0.0, 10e-9], "split": [0.0, 0.0]}
    levels = [1.2 + 0.04 * code for code in range(8)]
    parameters = {
        "vdd": 1.8, "read_levels": levels, "write_levels_code": [1.5 + 0.04 * code for code in range(8)],
        "rails": {"r_p": 3e3, "r_n": 5e3, "tau_p": 1e-12, "tau_n": 1e-12,
                  "source_level": [0.0, 1.8], "read_signal": [0.0, 0.180], "iocell_signal": [0.300, 0.300],
                  "read_drop_p": [0.0, 0.05], "load_current": [0.0, 60e-6], "load_drop_p": [0.0, 0.18],
                  "opposing_signal": 0.090},
        "destination": {"write_levels": [1.5, 1.8], "transimpedance": [trace, trace], "collapse": [split, split],
                        "gain": [0.1, 0.1], "tau_regeneration": 100e-12, "drive_gain": 0.3},
        "offset": {"offset_mean": 0.002, "offset_sigma": 0.009},
        "noise": {"noise_sigma": 0.012, "transimpedance": 800.0, "write_level": 1.8},
        "periphery": {"t_enable": 0.9e-9, "t_wp_open": 0.7e-9, "t_wp_close": 1.25e-9,
                      "t_line": [1.05e-9] * 8, "t_detect": 0.4e-9, "t_latch": 0.25e-9},
    }
    for key, value in changes.items():
        parameters[key] = value
    return parameters


def test_decision_signal_on_settled_rails():
    corner = Corner(corner_parameters())
    level = 1.2
    # rails settled at once: 120 mV of source signal, 90 mV against it
    state = corner.copy_state(level, 1.8, 0.090)
    assert state["signal"] == pytest.approx(0.030, abs=1e-4)
    assert corner.decision_signal(state) == pytest.approx(0.030, abs=1e-4)
    assert corner.decision_signal(corner.copy_state(level, 1.8)) == pytest.approx(0.120, abs=1e-4)


def test_opposing_path_leads_a_slow_line():
    rails = dict(corner_parameters()["rails"], tau_p=600e-12, tau_n=600e-12)
    corner = Corner(corner_parameters(rails=rails))
    state = corner.copy_state(1.2, 1.8, 0.090)
    # the source has 0.2 ns before wp closes, the opposing path 0.35 ns
    source = 0.120 * (1 - math.exp(-0.2 / 0.6))
    opposing = 0.090 * (1 - math.exp(-0.35 / 0.6))
    assert state["signal"] == pytest.approx(source - opposing, abs=1e-4)
    assert state["signal"] < 0
    late = math.exp(-0.2 / 0.6) * 0.6 / 0.7, math.exp(-0.35 / 0.6) * 0.6 / 0.7
    assert corner.held_signal(state) == pytest.approx(0.120 * (1 - late[0]) - 0.090 * (1 - late[1]), abs=1e-4)


def test_preset_against_the_copy_lowers_the_decision():
    split = {"time": [0.0, 10e-9], "split": [-0.004, -0.004]}
    destination = dict(corner_parameters()["destination"], collapse=[split, split])
    corner = Corner(corner_parameters(destination=destination))
    state = corner.copy_state(1.2, 1.8, 0.090)
    assert corner.decision_signal(state) == pytest.approx(0.030 - 0.004 / 0.4, abs=1e-4)


def test_search_settles_one_guard_step_above_the_first_pass():
    # read signal 0.1 V/V of level: code 0 gives 120 mV, and each code 4 mV more
    rails = dict(corner_parameters()["rails"], opposing_signal=0.125)
    corner = Corner(corner_parameters(rails=rails))
    assert [corner.replica_passes(code) for code in range(4)] == [False, False, True, True]
    assert corner.settled_code() == (3, False)
    rails["opposing_signal"] = 0.5
    assert Corner(corner_parameters(rails=rails)).settled_code() == (7, True)


def test_noise_referred_through_the_decision_gain_at_the_top_level():
    # collapsed gain 0.1 and drive gain 0.3: 2 mV of split is 5 mV of rail signal
    top = {"noise_sigma": 0.300, "noise_split": 0.002, "transimpedance": 10.0, "write_level": 1.8}
    low = {"noise_sigma": 0.015, "noise_split": 0.020, "transimpedance": 700.0, "write_level": 1.6}
    for runs in ([top, low], [low, top]):
        corner = Corner(corner_parameters(noise=dict(top, levels=runs)))
        assert corner.noise_run is top
        assert corner.noise_sigma == pytest.approx(0.005)
        assert corner.sigma == pytest.approx(math.hypot(0.009, 0.005))


def test_noise_left_out_without_a_split_or_a_gain():
    old = {"noise_sigma": 0.012, "transimpedance": 800.0, "write_level": 1.8}
    corner = Corner(corner_parameters(noise=old))
    assert not corner.noise_used
    assert corner.sigma == pytest.approx(0.009)
    destination = dict(corner_parameters()["destination"], gain=[0.0, 0.0], drive_gain=0.0,
                       transimpedance=[{"time": [0.0, 10e-9], "ohm": [0.0, 0.0]}] * 2)
    noise = dict(old, noise_split=0.002)
    corner = Corner(corner_parameters(destination=destination, noise=noise))
    assert not corner.noise_used


def test_corner_without_the_enable_time_fails():
    periphery = dict(corner_parameters()["periphery"])
    del periphery["t_enable"]
    corner = Corner(corner_parameters(periphery=periphery))
    with pytest.raises(KeyError):
        corner.copy_state(1.2, 1.8, 0.090)


def test_read_access_adds_its_parts():
    corner = Corner(corner_parameters())
    state = corner.copy_state(1.2, 1.8)
    # split at release 12 mV, drive 0.3 * 120 mV: tau ln((0.9 + 0.036) / (0.012 + 0.036))
    regeneration = 100e-12 * math.log(0.936 / 0.048)
    assert corner.decided_time(state) == pytest.approx(regeneration, rel=0.03)
    expected = 1.25e-9 + regeneration + 0.4e-9 + 0.25e-9
    assert corner.read_access(1.2, 1.8) == pytest.approx(expected, rel=0.03)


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


# TWO KINDS OF READ

def pushed_corner(push_mv, remainder_mv):
    """A corner whose destination keeps remainder_mv of split at wp closing and
    pushes its rails by push_mv, both towards the value it did not hold."""
    split = {"time": [0.0, 10e-9], "split": [remainder_mv * 1e-3] * 2}
    push = {"time": [0.0, 10e-9], "signal": [push_mv * 1e-3] * 2}
    destination = dict(corner_parameters()["destination"], collapse=[split, split], push=[push, push])
    return Corner(corner_parameters(destination=destination))


def test_unchanged_read_mirrors_the_flipping_read():
    corner = pushed_corner(40.0, 4.0)
    flip = corner.copy_state(1.2, 1.8, kind="flip")
    same = corner.copy_state(1.2, 1.8, kind="unchanged")
    assert flip["preset"] == pytest.approx(0.004) and same["preset"] == pytest.approx(-0.004)
    assert flip["push"] == pytest.approx(0.040) and same["push"] == pytest.approx(-0.040)
    # rails of 1 ps: the push has gone a picosecond after release
    assert corner.drive(same, 0.0) == pytest.approx(0.120 - 0.040, abs=1e-6)
    assert corner.drive(same, 50e-12) == pytest.approx(0.120, abs=1e-6)
    assert corner.decision_signal(flip) > corner.decision_signal(same)
    with pytest.raises(KeyError):
        corner.copy_state(1.2, 1.8, kind="both")


def test_push_late_share_with_slow_rails():
    rails = dict(corner_parameters()["rails"], tau_p=600e-12, tau_n=600e-12)
    push = {"time": [0.0, 10e-9], "signal": [0.050, 0.050]}
    destination = dict(corner_parameters()["destination"], push=[push, push])
    corner = Corner(corner_parameters(rails=rails, destination=destination))
    same = corner.copy_state(1.2, 1.8, kind="unchanged")
    # the push's whole weight after release is tau_rail / (tau_rail + tau)
    without = dict(same, push=0.0)
    assert corner.held_signal(same) - corner.held_signal(without) == pytest.approx(-0.050 * 0.6 / 0.7, abs=1e-5)


def test_search_needs_both_kinds():
    # 120 mV of source against 90 mV opposing, and each code 4 mV more. A remainder
    # of 20 mV at release is 50 mV of signal through g_w + g_h = 0.4: it helps the
    # flipping read and costs the unchanged one 50 mV, so that one first passes at
    # code 6 (30 + 24 - 50 = 4 mV, above the 2 mV mean offset).
    rails = dict(corner_parameters()["rails"], opposing_signal=0.090)
    corner = pushed_corner(0.0, 20.0)
    corner.rails.update(rails)
    flips = [corner.replica_passes(code, "flip") for code in range(8)]
    sames = [corner.replica_passes(code, "unchanged") for code in range(8)]
    assert flips == [True] * 8
    assert sames == [False] * 6 + [True] * 2
    assert corner.settled_code() == (7, False)
    assert corner.read_access(1.2, 1.8) >= corner.read_access(1.2, 1.8, kinds=("flip",))
