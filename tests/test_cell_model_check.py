import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))

from model import check, decks  # noqa: E402
from model.tables import SimulationError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
TABLE = os.path.join(CASES, "cell_model_parameters.csv")
TT = {"rail_tau_p_ps": 600.0, "rail_tau_n_ps": 783.0, "regeneration_tau_ps": 108.4}


# RECORDED ROW

def test_recorded_row_of_each_corner():
    assert check.recorded(TABLE, "tt_1v80_25c") == TT
    assert check.recorded(TABLE, "ss_1v62_m40c") == {"rail_tau_p_ps": 748.0, "rail_tau_n_ps": 802.0,
                                                     "regeneration_tau_ps": 1160.0}


def test_recorded_row_missing_corner_fails():
    with pytest.raises(check.CheckError):
        check.recorded(TABLE, "sf_1v62_m40c")


def test_recorded_garbled_value_fails():
    with pytest.raises(check.CheckError):
        check.recorded(os.path.join(CASES, "cell_model_parameters_garbled.csv"), "tt_1v80_25c")


def test_recorded_short_row_fails():
    with pytest.raises(check.CheckError):
        check.recorded(os.path.join(CASES, "cell_model_parameters_short_row.csv"), "tt_1v80_25c")


def test_recorded_missing_file_fails():
    with pytest.raises(check.CheckError):
        check.recorded(os.path.join(CASES, "cell_model_no_such_file.csv"), "tt_1v80_25c")


# COMPARISON

def test_small_changes_pass():
    measured = {"rail_tau_p_ps": 599.7, "rail_tau_n_ps": 783.2, "regeneration_tau_ps": 108.5}
    assert check.moved(measured, TT) == {}
    assert check.moved({**measured, "rail_tau_n_ps": 783 * 1.09}, TT) == {}


def test_moves_either_way_are_caught():
    falling = check.moved({**TT, "rail_tau_p_ps": 240.0}, TT)
    assert falling == {"rail_tau_p_ps": pytest.approx(-0.6)}
    rising = check.moved({**TT, "regeneration_tau_ps": 130.08}, TT)
    assert rising == {"regeneration_tau_ps": pytest.approx(0.2)}
    both = check.moved({**TT, "rail_tau_p_ps": 300.0, "rail_tau_n_ps": 1566.0}, TT)
    assert both == {"rail_tau_p_ps": pytest.approx(-0.5), "rail_tau_n_ps": pytest.approx(1.0)}


def test_unmeasured_figure_fails():
    with pytest.raises(check.CheckError):
        check.moved({"rail_tau_p_ps": 600.0, "rail_tau_n_ps": 783.0}, TT)
    with pytest.raises(check.CheckError):
        check.moved({**TT, "regeneration_tau_ps": float("nan")}, TT)


# REDUCTION OF THE TRANSIENT

def traces(tau_p, tau_n, tau_regeneration, vdd=1.8):
    times = np.arange(0, decks.STOP_NS * 1e-9, 5e-12)
    start = decks.OPEN_NS * 1e-9
    after = np.clip(times - start, 0, None)
    release = decks.RELEASE_NS * 1e-9
    split = np.clip(1e-4 * np.exp(np.clip(times - release, 0, None) / tau_regeneration), None, vdd)
    return {"time": times,
            "v(step_bltp)": vdd - 0.03 * (1 - np.exp(-after / tau_p)),
            "v(step_blfn)": 0.05 * (1 - np.exp(-after / tau_n)),
            "v(xg_io.f)": vdd / 2 + split / 2,
            "v(xg_io.t)": vdd / 2 - split / 2}


def test_reduce_known_time_constants():
    figures = check.reduce(traces(600e-12, 780e-12, 100e-12), 1.8)
    assert figures["rail_tau_p_ps"] == pytest.approx(600, rel=0.02)
    assert figures["rail_tau_n_ps"] == pytest.approx(780, rel=0.02)
    assert figures["regeneration_tau_ps"] == pytest.approx(100, rel=0.02)


def test_reduce_missing_trace_fails():
    table = traces(600e-12, 780e-12, 100e-12)
    del table["v(step_blfn)"]
    with pytest.raises(SimulationError):
        check.reduce(table, 1.8)


def test_reduce_flat_rail_fails():
    table = traces(600e-12, 780e-12, 100e-12)
    table["v(step_bltp)"] = np.full_like(table["time"], 1.8)
    with pytest.raises(check.CheckError):
        check.reduce(table, 1.8)


# COMMAND

def test_missing_environment_fails_without_the_catch_line(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert check.main() == 2
    assert check.SAYS not in capsys.readouterr().out
