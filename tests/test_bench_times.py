import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import bench_times  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "scripts", "bench_times.py")
BIRTHS = {}
STAT_BIRTH_TIME = bench_times.birth_time


@pytest.fixture(autouse=True)
def known_births(monkeypatch):
    """Births as make_run sets them; a file system with no birth times gives None."""
    BIRTHS.clear()
    monkeypatch.setattr(bench_times, "birth_time", lambda path: BIRTHS.get(os.path.realpath(path)))


def make_run(folder, name, start, seconds, queued=0, birth=True):
    """A run whose .cmd file was written queued seconds before its log was made at start."""
    os.makedirs(folder, exist_ok=True)
    command = os.path.join(folder, name + ".log.cmd")
    log = os.path.join(folder, name + ".log")
    for path in (command, log):
        with open(path, "w") as handle:
            handle.write("x\n")
    os.utime(command, (start - queued, start - queued))
    os.utime(log, (start + seconds, start + seconds))
    if birth:
        BIRTHS[os.path.realpath(log)] = start


def test_known_times_add_up_by_bench(tmp_path):
    make_run(tmp_path / "spec" / "macro" / "tt", "run", 1000, 600)
    make_run(tmp_path / "spec" / "macro" / "ss", "run", 1000, 1500)
    make_run(tmp_path / "spec" / "hold" / "ss_sample_1", "run", 1000, 12)
    make_run(tmp_path / "faults" / "stability" / "spec" / "generator" / "fs", "run", 1000, 90)
    totals, queued = bench_times.collect(str(tmp_path))
    assert queued == 0
    assert totals["macro"] == (2, pytest.approx(2100), pytest.approx(1500))
    assert totals["hold"] == (1, pytest.approx(12), pytest.approx(12))
    assert totals["faults/stability/generator"][1] == pytest.approx(90)


def test_longest_run_in_either_order(tmp_path):
    make_run(tmp_path / "spec" / "macro" / "a", "run", 0, 300)
    make_run(tmp_path / "spec" / "macro" / "b", "run", 0, 100)
    make_run(tmp_path / "spec" / "hold" / "a", "run", 0, 100)
    make_run(tmp_path / "spec" / "hold" / "b", "run", 0, 300)
    totals, _ = bench_times.collect(str(tmp_path))
    assert totals["macro"][2] == pytest.approx(300)
    assert totals["hold"][2] == pytest.approx(300)


def test_checks_outside_spec_keep_their_folder(tmp_path):
    make_run(tmp_path / "drc", "magic_drc", 0, 30)
    make_run(tmp_path / "cells" / "sram_column", "netgen", 0, 4)
    totals, _ = bench_times.collect(str(tmp_path))
    assert set(totals) == {"drc", "cells/sram_column"}


def test_a_wait_for_a_core_is_left_out(tmp_path):
    make_run(tmp_path / "spec" / "critical_column" / "sample_1", "run", 1000, 250, queued=280)
    make_run(tmp_path / "spec" / "critical_column" / "sample_2", "run", 720, 280)
    totals, queued = bench_times.collect(str(tmp_path))
    assert totals["critical_column"] == (2, pytest.approx(530), pytest.approx(280))
    assert queued == 0


def test_without_birth_times_the_wait_counts_and_is_said(tmp_path, capsys):
    make_run(tmp_path / "spec" / "critical_column" / "sample_1", "run", 1000, 250, queued=280, birth=False)
    totals, queued = bench_times.collect(str(tmp_path))
    assert totals["critical_column"][1] == pytest.approx(530)
    assert queued == 1
    assert bench_times.main([str(tmp_path)]) == 0
    assert "1 runs are timed from their .cmd file" in capsys.readouterr().out


def test_birth_time_of_a_new_file(tmp_path):
    path = tmp_path / "new.log"
    path.write_text("x\n")
    birth = STAT_BIRTH_TIME(str(path))
    assert birth is None or abs(birth - os.path.getmtime(path)) < 5


def test_a_log_older_than_its_command_fails(tmp_path):
    make_run(tmp_path / "spec" / "macro" / "tt", "run", 1000, -5, birth=False)
    with pytest.raises(bench_times.TimesError):
        bench_times.collect(str(tmp_path))


def test_a_missing_log_fails(tmp_path):
    make_run(tmp_path / "spec" / "macro" / "tt", "run", 1000, 5)
    os.remove(tmp_path / "spec" / "macro" / "tt" / "run.log")
    with pytest.raises(bench_times.TimesError):
        bench_times.collect(str(tmp_path))


def test_missing_or_empty_folder_fails(tmp_path):
    result = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "absent")], capture_output=True, text=True)
    assert result.returncode != 0
    result = subprocess.run([sys.executable, SCRIPT, str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0


def test_summary_adds_user_and_system_time(tmp_path, capsys):
    steps = tmp_path / "times.txt"
    steps.write_text("tests 30.0 6.0 40.0\nportless_sram 5400.0 600.0 1500.0\n")
    assert bench_times.read_steps(str(steps)) == [("tests", pytest.approx(36.0), pytest.approx(40.0)),
                                                   ("portless_sram", pytest.approx(6000.0), pytest.approx(1500.0))]
    assert bench_times.main(["--summary", str(steps), "--wall", "1800"]) == 0
    lines = {line.split()[0]: line.split()[1:] for line in capsys.readouterr().out.splitlines()}
    assert lines["portless_sram"] == ["100.0", "25.0"]
    assert lines["total"] == ["100.6", "30.0"]


@pytest.mark.parametrize("text", ["tests 30.0 6.0\n", "tests 30.0 six 40.0\n", ""])
def test_garbled_or_empty_times_fail(tmp_path, text):
    steps = tmp_path / "times.txt"
    steps.write_text(text)
    with pytest.raises(bench_times.TimesError):
        bench_times.read_steps(str(steps))


def test_missing_times_fail(tmp_path):
    with pytest.raises(bench_times.TimesError):
        bench_times.main(["--summary", str(tmp_path / "absent.txt"), "--wall", "10"])
