import os
import re
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import hold_post  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
SCRIPT = os.path.join(os.path.dirname(__file__), "..", "benches", "hold_post.py")
VDD = 1.8
LEVELS = [index * 1e-3 for index in range(1801)]


def ramp(low, high):
    """Inverter falling linearly from VDD at low to 0 at high."""
    def transfer(level):
        if level <= low:
            return VDD
        if level >= high:
            return 0.0
        return VDD * (high - level) / (high - low)
    return transfer


def step(threshold):
    return lambda level: VDD if level < threshold else 0.0


def butterfly(f_inverter, t_inverter):
    """Arguments of lobes(): t forced with f following, then f forced with t following."""
    return LEVELS, [f_inverter(level) for level in LEVELS], LEVELS, [t_inverter(level) for level in LEVELS]


# KNOWN ANSWERS

def test_ideal_inverters_give_half_the_supply():
    low, high = hold_post.lobes(*butterfly(step(0.9), step(0.9)))
    assert low == pytest.approx(0.9, abs=2e-3)
    assert high == pytest.approx(0.9, abs=2e-3)


def test_linear_transition_from_0v6_to_1v2():
    # The square sits between the foot of one transition (1.2 V, 0) and the flat top of the other.
    low, high = hold_post.lobes(*butterfly(ramp(0.6, 1.2), ramp(0.6, 1.2)))
    assert low == pytest.approx(0.6, abs=2e-3)
    assert high == pytest.approx(0.6, abs=2e-3)


def test_unequal_lobes_keep_their_sides():
    # F inverter ramps from 0.6 to 1.2 V, T inverter switches at f = 0.6 V.
    # T low: corner (0, 0.6) to (s, 0.6 + s) under 3 (1.2 - s), so s = 0.75.
    # T high: corner (1.2, 0) to (1.2 + s, s) under f = 0.6, so s = 0.6.
    low, high = hold_post.lobes(*butterfly(ramp(0.6, 1.2), step(0.6)))
    assert low == pytest.approx(0.75, abs=3e-3)
    assert high == pytest.approx(0.6, abs=3e-3)


def test_swapping_the_inverters_swaps_the_lobes():
    low, high = hold_post.lobes(*butterfly(step(0.6), ramp(0.6, 1.2)))
    assert low == pytest.approx(0.6, abs=3e-3)
    assert high == pytest.approx(0.75, abs=3e-3)


def test_gain_below_one_has_no_margin():
    def weak(level):
        return min(VDD, max(0.0, 0.9 - 0.5 * (level - 0.9)))
    assert hold_post.lobes(*butterfly(weak, weak)) == (0.0, 0.0)


# WORST CELL

def test_smallest_in_both_orders():
    assert hold_post.smallest({1: 0.31, 2: 0.22, 3: 0.40}) == (2, 0.22)
    assert hold_post.smallest({1: 0.22, 2: 0.31, 3: 0.40}) == (1, 0.22)
    assert hold_post.smallest({1: 0.40, 2: 0.31, 3: 0.22}) == (3, 0.22)


# WHOLE RUN

def write_columns(path, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for values in zip(*columns.values()):
            handle.write(" ".join(f"{value:.6e}" for value in values) + "\n")


def write_run(folder, weak_row=7, follow_slip=0.0, weak_copy="write"):
    times = [index * 1e-9 for index in range(20)]
    for state in hold_post.STATES:
        copy = {"time": times, "vdda": [VDD] * 20, "axs0": [1.5] * 20, "io_axs": [VDD] * 20, "idle": [0.0] * 20,
                "xcol.bltp": [1.78] * 20, "xcol.bltn": [0.02] * 20, "xcol.blfp": [1.79] * 20, "xcol.blfn": [0.01] * 20}
        for row in range(16):
            high, low = (VDD, 0.0) if row % 2 == 0 else (0.0, VDD)
            copy[f"xcol.xcell{row}.t"] = [high] * 20
            copy[f"xcol.xcell{row}.f"] = [low] * 20
        if state == "read":
            copy["xcol.xcell0.t"], copy["xcol.xcell0.f"] = [1.5] * 20, [0.3] * 20
        else:
            copy["xcol.xcell0.t"], copy["xcol.xcell0.f"] = [0.9] * 20, [0.9] * 20
        write_columns(os.path.join(folder, f"hold_{state}_copy.txt"), copy)

        levels = [0.0] * 5 + LEVELS[::10]
        times_ramp = [index * 1e-9 for index in range(len(levels))]
        for forced, following in (("t", "f"), ("f", "t")):
            columns = {"time": times_ramp, "force": levels}
            for row in hold_post.ROWS:
                weak = row == weak_row and state == weak_copy
                transfer = ramp(0.5, 1.3) if weak else ramp(0.6, 1.2)
                columns[f"xcol.xcell{row}.{forced}"] = [level + (follow_slip if row == 3 else 0.0) for level in levels]
                columns[f"xcol.xcell{row}.{following}"] = [transfer(level) for level in levels]
            write_columns(os.path.join(folder, f"hold_{state}_force_{forced}.txt"), columns)


def run_script(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD))
    return subprocess.run([sys.executable, SCRIPT], env=environment, capture_output=True, text=True)


@pytest.mark.parametrize("weak_row", [1, 8, 15])
@pytest.mark.parametrize("weak_copy", ["read", "write"])
def test_run_reports_the_weakest_cell(tmp_path, weak_row, weak_copy):
    # A transition from 0.5 to 1.3 V leaves a square of 0.5 V against 0.6 V for the others.
    write_run(tmp_path, weak_row=weak_row, weak_copy=weak_copy)
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["hold_margin_mv"]) == pytest.approx(500, abs=2)
    assert figures["hold_worst_row"] == str(weak_row)
    assert figures["hold_worst_copy"] == str(hold_post.STATES.index(weak_copy))
    other = "read" if weak_copy == "write" else "write"
    assert float(figures[f"hold_{other}_margin_mv"]) == pytest.approx(600, abs=2)
    assert float(figures["read_rail_tp_drop_mv"]) == pytest.approx(20, abs=0.01)
    assert figures["hold_lost_rows"] == "0"


def test_read_source_that_lost_its_data_fails(tmp_path):
    write_run(tmp_path)
    copy = hold_post.load_columns(tmp_path / "hold_read_copy.txt")
    copy["xcol.xcell0.t"], copy["xcol.xcell0.f"] = [0.9] * 20, [0.9] * 20
    write_columns(tmp_path / "hold_read_copy.txt", copy)
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "read source" in result.stderr


def test_forced_node_that_does_not_follow_fails(tmp_path):
    write_run(tmp_path, follow_slip=5e-3)
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "row 3" in result.stderr


# BAD INPUT

def test_missing_run_folder_fails(tmp_path):
    result = run_script(tmp_path / "absent")
    assert result.returncode != 0
    assert "hold_margin_mv" not in result.stdout


def test_missing_sweep_fails(tmp_path):
    write_run(tmp_path)
    os.remove(tmp_path / "hold_write_force_f.txt")
    assert run_script(tmp_path).returncode != 0


@pytest.mark.parametrize("name", ["hold_sweep_garbled.txt", "hold_sweep_short_row.txt"])
def test_garbled_sweep_fails(name):
    with pytest.raises(hold_post.SweepError):
        hold_post.load_columns(os.path.join(CASES, name))


def test_garbled_copy_state_fails(tmp_path):
    write_run(tmp_path)
    with open(tmp_path / "hold_read_copy.txt", "a") as handle:
        handle.write("1e-8 1.8 oops\n")
    assert run_script(tmp_path).returncode != 0


def test_copy_that_has_not_settled_fails(tmp_path):
    write_run(tmp_path)
    copy = hold_post.load_columns(tmp_path / "hold_write_copy.txt")
    copy["xcol.bltn"] = [0.02 + 1e-3 * index for index in range(20)]
    write_columns(tmp_path / "hold_write_copy.txt", copy)
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "xcol.bltn" in result.stderr


def lose_row(folder, state, row):
    copy = hold_post.load_columns(folder / f"hold_{state}_copy.txt")
    copy[f"xcol.xcell{row}.t"] = [0.9] * 20
    copy[f"xcol.xcell{row}.f"] = [0.9] * 20
    write_columns(folder / f"hold_{state}_copy.txt", copy)


def test_cell_that_lost_its_value_has_no_margin(tmp_path):
    write_run(tmp_path, weak_row=7, weak_copy="write")
    lose_row(tmp_path, "read", 4)
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["hold_margin_mv"]) == 0
    assert figures["hold_lost_rows"] == "1"
    assert figures["hold_worst_row"] == "4"
    assert figures["hold_worst_copy"] == "0"
    assert figures["read_lost_rows"] == "1"
    assert figures["write_lost_rows"] == "0"
    assert float(figures["hold_write_margin_mv"]) == pytest.approx(500, abs=2)


@pytest.mark.parametrize("lost_copy, weak_copy", [("read", "write"), ("write", "read")])
def test_lost_row_outweighs_a_weak_one_in_either_copy(tmp_path, lost_copy, weak_copy):
    write_run(tmp_path, weak_row=2, weak_copy=weak_copy)
    lose_row(tmp_path, lost_copy, 11)
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["hold_margin_mv"]) == 0
    assert figures["hold_worst_row"] == "11"
    assert figures["hold_worst_copy"] == str(hold_post.STATES.index(lost_copy))
    assert float(figures[f"hold_{weak_copy}_margin_mv"]) == pytest.approx(500, abs=2)


def test_lost_rows_are_counted_once_across_the_copies(tmp_path):
    write_run(tmp_path)
    lose_row(tmp_path, "read", 4)
    lose_row(tmp_path, "write", 4)
    lose_row(tmp_path, "write", 9)
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert figures["hold_lost_rows"] == "2"
    assert figures["read_lost_rows"] == "1"
    assert figures["write_lost_rows"] == "2"
    assert figures["hold_worst_row"] == "4"


def test_lost_row_with_a_garbled_sweep_still_fails(tmp_path):
    write_run(tmp_path)
    lose_row(tmp_path, "read", 4)
    with open(tmp_path / "hold_read_force_t.txt", "a") as handle:
        handle.write("1e-6 0.5 oops\n")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "hold_margin_mv" not in result.stdout


def test_extracted_node_names_are_read(tmp_path):
    # An extracted column flattens xcol.xcell4.t to xcol.xcell4_t.
    write_run(tmp_path, weak_row=4)
    for path in tmp_path.iterdir():
        text = path.read_text()
        path.write_text(re.sub(r"(xcol\.x\w+?)\.(t|f)\b", r"\1_\2", text))
    assert "xcell4_t" in (tmp_path / "hold_read_force_t.txt").read_text()
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert figures["hold_worst_row"] == "4"
    assert float(figures["hold_margin_mv"]) == pytest.approx(500, abs=2)
