import csv
import os
import shutil
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import collect_runs  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
RUN = os.path.join(CASES, "collect_run")
LIMITS = os.path.join(CASES, "collect_limits")
MODEL = os.path.join(CASES, "collect_standin_model")
SCRIPT = os.path.join(os.path.dirname(__file__), "..", "scripts", "collect_runs.py")
MACRO_SPEC = os.path.join("portless_sram", "spec")


@pytest.fixture
def run(tmp_path):
    copy = tmp_path / "run"
    shutil.copytree(RUN, copy)
    return copy


def collect(run, tmp_path):
    return collect_runs.collect(str(run), str(tmp_path / "out"), "test_run", LIMITS)


def rows_of(tables, row, corner):
    found = [entry for entry in tables["spec_rows.csv"] if entry["row"] == row and entry["corner"] == corner]
    assert len(found) == 1
    return found[0]


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


# KNOWN ANSWERS

def test_spec_rows_known_answer(run, tmp_path):
    tables = collect(run, tmp_path)
    access = rows_of(tables, "read_access", "ss_1v62_m40c")
    assert access["worst"] == pytest.approx(5.8)
    assert access["status"] == "met"
    energy = rows_of(tables, "read_energy", "tt_1v80_25c")
    assert energy["worst"] == pytest.approx(7.2)
    assert energy["status"] == "missed"
    model = rows_of(tables, "model_read_access", "tt_1v80_25c")
    assert (model["worst"], model["status"], model["count"]) == ("", "not measured", 0)
    assert rows_of(tables, "retention_stretch", "tt_1v80_25c")["stretch"] == 1
    assert rows_of(tables, "read_access", "tt_1v80_25c")["netlist"] == \
        "extracted sram_column; schematic row_decoder vaxs_generator"
    assert rows_of(tables, "vaxs_stability", "tt_1v80_25c")["netlist"] == "schematic vaxs_generator row_driver"
    assert rows_of(tables, "column_function", "ss_1v62_m40c")["config"] == "sram_column"
    # a row judged at one corner gets no line at the others
    assert not [entry for entry in tables["spec_rows.csv"]
                if entry["row"] == "hold_margin" and entry["corner"] == "tt_1v80_25c"]


def test_configuration_row_beside_the_limits(run, tmp_path):
    # a row of the configuration itself, as the step row of signoff/portless_sram.toml
    limits = tmp_path / "limits"
    shutil.copytree(LIMITS, limits)
    (limits / "portless_sram.toml").write_text(
        '[[spec]]\nname = "read_access_step"\nfigure = "step.read_access_change_pct"\nmax = 1.0\n'
        'corners = ["ss_1v62_m40c"]\nunit = "%"\n')
    values = run / MACRO_SPEC / "values.csv"
    with open(values, "a") as handle:
        handle.write("read_access_step,ss_1v62_m40c,1.5,%,schematic\n")
    tables = collect_runs.collect(str(run), str(tmp_path / "out"), "test_run", str(limits))
    step = rows_of(tables, "read_access_step", "ss_1v62_m40c")
    assert (step["worst"], step["status"], step["bench"]) == (1.5, "missed", "step")
    # without the configuration the row is refused
    with pytest.raises(collect_runs.CollectError):
        collect(run, tmp_path)


def test_command_bench_keeps_the_table_netlist(run, tmp_path):
    slack = rows_of(collect(run, tmp_path), "flow_slack_slow", "tt_1v80_25c")
    assert (slack["worst"], slack["status"], slack["netlist"]) == (0.854, "met", "configured")


def test_worst_of_samples_follows_the_bound(run, tmp_path):
    tables = collect(run, tmp_path)
    hold = rows_of(tables, "hold_margin", "ss_1v62_m40c")
    assert hold["worst"] == pytest.approx(430.0)
    assert hold["where"] == "ss_1v62_m40c temp=-40 sample 2"
    assert hold["count"] == 4
    mismatch = rows_of(tables, "critical_column_mismatch", "tt_1v80_25c")
    assert mismatch["worst"] == 1.0
    assert mismatch["status"] == "missed"


def test_macro_figures_and_write_code(run, tmp_path):
    macro = {entry["corner"]: entry for entry in collect(run, tmp_path)["macro.csv"]}
    assert macro["tt_1v80_25c"]["trim_code"] == 1
    assert macro["ss_1v62_m40c"]["trim_code"] == 3
    assert macro["ss_1v62_m40c"]["bit_errors_untrimmed"] == 3
    assert macro["tt_1v80_25c"]["read_energy_vddp_pj"] == pytest.approx(5.0)
    # code_write0 low, 1 and 2 high: 6, and 3 if the bits were read in the wrong order
    assert macro["tt_1v80_25c"]["code_write"] == 7
    assert macro["ss_1v62_m40c"]["code_write"] == 6


def test_generator_levels_and_hold_by_temperature(run, tmp_path):
    tables = collect(run, tmp_path)
    levels = {(entry["corner"], entry["code"]): entry for entry in tables["generator_levels.csv"]}
    assert len(levels) == 16
    assert levels[("ss_1v62_m40c", 3)]["v_read_v"] == pytest.approx(1.2393)
    assert levels[("tt_1v80_25c", 7)]["v_write_v"] == pytest.approx(1.746)
    hold = {entry["temp"]: entry for entry in tables["hold.csv"]}
    assert hold[-40]["worst_margin_mv"] == pytest.approx(430.0)
    assert hold[-40]["worst_sample"] == 2
    assert (hold[85]["read_code_min"], hold[85]["read_code_max"]) == (6, 7)
    column = {entry["corner"]: entry for entry in tables["column.csv"]}
    assert (column["ss_1v62_m40c"]["trim_code"], column["ss_1v62_m40c"]["trim_fail"]) == (7, 1)
    layout = tables["layout.csv"][0]
    assert layout["area_um2"] == pytest.approx(334.1256)
    assert (layout["drc"], layout["lvs"]) == ("pass", "pass")


def test_tables_are_written_with_their_run(run, tmp_path):
    collect(run, tmp_path)
    path = tmp_path / "out" / "macro.csv"
    assert path.read_text().splitlines()[0] == "# written by scripts/collect_runs.py from run test_run"
    rows = collect_runs.read_table(str(path))
    assert rows[1]["corner"] == "ss_1v62_m40c"
    assert float(rows[1]["read_access_ns"]) == pytest.approx(5.8)


# WORST IN BOTH ORDERS

@pytest.mark.parametrize("values", [[3.0, 5.0], [5.0, 3.0]])
def test_worst_in_either_order(values):
    entries = [{"value": value, "where": str(value)} for value in values]
    assert collect_runs.worst(entries, "max")["value"] == 5.0
    assert collect_runs.worst(entries, "min")["value"] == 3.0


def test_worst_of_a_table_in_reverse_order(run, tmp_path):
    path = run / MACRO_SPEC / "values.csv"
    lines = path.read_text().splitlines()
    path.write_text("\n".join([lines[0]] + lines[1:][::-1]) + "\n")
    tables = collect(run, tmp_path)
    assert rows_of(tables, "hold_margin", "ss_1v62_m40c")["worst"] == pytest.approx(430.0)
    assert rows_of(tables, "critical_column_mismatch", "tt_1v80_25c")["worst"] == 1.0


def test_hold_worst_in_either_sample_order(run, tmp_path):
    low = run / MACRO_SPEC / "hold" / "ss_1v62_m40c_temp_-40_sample_1" / "post.log"
    edit(low, "450.0", "420.0")
    hold = {entry["temp"]: entry for entry in collect(run, tmp_path)["hold.csv"]}
    assert hold[-40]["worst_margin_mv"] == pytest.approx(420.0)
    assert hold[-40]["worst_sample"] == 1


# MISSING OR GARBLED INPUT

def test_missing_values_table_fails(run, tmp_path):
    os.remove(run / MACRO_SPEC / "values.csv")
    with pytest.raises(collect_runs.CollectError, match="values.csv is missing"):
        collect(run, tmp_path)


@pytest.mark.parametrize("old, new", [
    ("read_access,ss_1v62_m40c,5.8,ns", "read_access,ss_1v62_m40c,5.8x,ns"),
    ("read_access,ss_1v62_m40c,5.8,ns,schematic", "read_access,ss_1v62_m40c,5.8,ns"),
    ("row,where,value", "row,corner,value"),
    ("read_access,ss_1v62_m40c", "read_acess,ss_1v62_m40c"),
    ("read_access,ss_1v62_m40c", "read_access,xx_1v62_m40c"),
])
def test_garbled_values_table_fails(run, tmp_path, old, new):
    edit(run / MACRO_SPEC / "values.csv", old, new)
    with pytest.raises(collect_runs.CollectError):
        collect(run, tmp_path)


def test_header_alone_fails(run, tmp_path):
    (run / MACRO_SPEC / "values.csv").write_text("row,where,value,unit,netlist\n")
    with pytest.raises(collect_runs.CollectError, match="no figure"):
        collect(run, tmp_path)


def test_missing_printed_figure_fails(run, tmp_path):
    edit(run / MACRO_SPEC / "macro" / "ss_1v62_m40c" / "post.log", "bit_errors_untrimmed = 3\n", "")
    with pytest.raises(collect_runs.CollectError, match="printed no bit_errors_untrimmed"):
        collect(run, tmp_path)


@pytest.mark.parametrize("old, new", [
    ("read_access_ns = 5.8", "read_access_ns = 5.8ns"),
    ("read_access_ns = 5.8", "read_access_ns = nan"),
    ("trim_cycles = 17", "trim_cycles = 17.5"),
])
def test_garbled_printed_figure_fails(run, tmp_path, old, new):
    edit(run / MACRO_SPEC / "macro" / "ss_1v62_m40c" / "post.log", old, new)
    with pytest.raises(collect_runs.CollectError):
        collect(run, tmp_path)


def test_figure_printed_twice_with_two_values_fails(run, tmp_path):
    with open(run / MACRO_SPEC / "macro" / "tt_1v80_25c" / "run.log", "a") as handle:
        handle.write("trim_code = 2\n")
    with pytest.raises(collect_runs.CollectError, match="printed as 1 and 2"):
        collect(run, tmp_path)


def test_missing_corner_fails(run, tmp_path):
    shutil.rmtree(run / MACRO_SPEC / "generator" / "ss_1v62_m40c")
    with pytest.raises(collect_runs.CollectError, match="generator has no run at ss_1v62_m40c"):
        collect(run, tmp_path)


def test_missing_level_fails(run, tmp_path):
    edit(run / MACRO_SPEC / "generator" / "tt_1v80_25c" / "run.log", "vw_code5_v", "vw_code5")
    with pytest.raises(collect_runs.CollectError, match="printed no vw_code5_v"):
        collect(run, tmp_path)


def test_write_code_not_set_fails(run, tmp_path):
    edit(run / MACRO_SPEC / "macro" / "tt_1v80_25c" / "run.sp", "Vcw1 code_write1 0 {vdd}\n", "")
    with pytest.raises(collect_runs.CollectError, match="code_write bits"):
        collect(run, tmp_path)


def test_deck_naming_no_cell_fails(run, tmp_path):
    (run / MACRO_SPEC / "macro" / "tt_1v80_25c" / "cells.spice").write_text(".subckt x a\n.ends\n")
    with pytest.raises(collect_runs.CollectError, match="names no cell"):
        collect(run, tmp_path)


def test_garbled_layout_report_fails(run, tmp_path):
    path = run / "sram_column" / "report.json"
    path.write_text(path.read_text()[:40])
    with pytest.raises(collect_runs.CollectError):
        collect(run, tmp_path)


def test_layout_report_without_lvs_fails(run, tmp_path):
    edit(run / "sram_column" / "report.json", '"lvs"', '"lef"')
    with pytest.raises(collect_runs.CollectError, match="no lvs result"):
        collect(run, tmp_path)


def test_command_fails_on_a_missing_run(tmp_path):
    result = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "absent"), "--out", str(tmp_path / "out"),
                             "--limits", LIMITS], capture_output=True, text=True)
    assert result.returncode != 0
    assert "is missing" in result.stderr
    assert not (tmp_path / "out").exists()


def test_table_without_its_comment_fails(tmp_path):
    path = tmp_path / "macro.csv"
    path.write_text("corner,trim_code\ntt_1v80_25c,1\n")
    with pytest.raises(collect_runs.CollectError, match="comment"):
        collect_runs.read_table(str(path))


# MODEL RESULTS

def test_model_stand_ins_read():
    levels = collect_runs.read_model(os.path.join(MODEL, "levels.csv"))
    assert levels[0] == {"corner": "tt_1v80_25c", "code": 0, "v_read_v": 1.25, "v_write_v": 1.50}
    access = collect_runs.read_model(os.path.join(MODEL, "access_vs_code.csv"))
    failing = [row for row in access if row["read_access_ns"] is None]
    assert [(row["corner"], row["code"]) for row in failing] == [("ss_1v62_m40c", 0)]
    failure = collect_runs.read_model(os.path.join(MODEL, "copy_failure.csv"))
    assert min(row["log10_p_fail"] for row in failure) == pytest.approx(-12.0)


@pytest.mark.parametrize("name, text", [
    ("levels.csv", "corner,code,v_write_v,v_read_v\ntt_1v80_25c,0,1.5,1.25\n"),
    ("levels.csv", "corner,code,v_read_v,v_write_v\ntt_1v80_25c,0.5,1.25,1.5\n"),
    ("levels.csv", "corner,code,v_read_v,v_write_v\n"),
    ("copy_failure.csv", "corner,v_read_v,v_write_v,log10_p_fail\ntt_1v80_25c,1.2,1.5,\n"),
    ("access_vs_code.csv", "corner,code,v_read_v,read_access_ns\ntt_1v80_25c,1,1.29\n"),
])
def test_garbled_model_result_fails(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    with pytest.raises(collect_runs.CollectError):
        collect_runs.read_model(str(path))


def test_missing_model_result_fails(tmp_path):
    with pytest.raises(collect_runs.CollectError, match="missing"):
        collect_runs.read_model(str(tmp_path / "levels.csv"))


def test_column_write_code_from_its_deck(tmp_path):
    (tmp_path / "column.sp").write_text(".param vr={vr_share*vdd} vw={vdd}\n")
    assert collect_runs.column_code_write(str(tmp_path)) == 7
    (tmp_path / "column.sp").write_text(".param vr={vr_share*vdd} vw={0.9*vdd}\n")
    with pytest.raises(collect_runs.CollectError, match="not the top write code"):
        collect_runs.column_code_write(str(tmp_path))
    (tmp_path / "column.sp").unlink()
    with pytest.raises(collect_runs.CollectError, match="is missing"):
        collect_runs.column_code_write(str(tmp_path))
