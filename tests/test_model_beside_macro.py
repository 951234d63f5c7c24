import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import model_beside_macro as beside  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
SCRIPT = os.path.join(os.path.dirname(__file__), "..", "scripts", "model_beside_macro.py")
VALUES = os.path.join(CASES, "beside_values.csv")
PARAMETERS = os.path.join(CASES, "beside_parameters.csv")


def test_known_differences():
    lines = beside.table(beside.macro_access(VALUES), beside.model_access(PARAMETERS))
    tt = next(line for line in lines if line.startswith("tt_1v80_25c")).split()
    ss = next(line for line in lines if line.startswith("ss_1v62_m40c")).split()
    assert tt[1:5] == ["2.500", "2.250", "3", "-10.0%"]
    assert ss[1:5] == ["5.000", "7.500", "3", "+50.0%"]


def test_untimed_macro_and_failed_model_give_no_difference():
    lines = beside.table(beside.macro_access(VALUES), beside.model_access(PARAMETERS))
    fs = next(line for line in lines if line.startswith("fs_1v62_85c"))
    assert fs.split()[1:] == ["20.000", "none", "7", "fail", "n/a"]


def test_worst_of_two_values_at_a_corner_in_either_order(tmp_path):
    for first, second in (("3.1", "2.9"), ("2.9", "3.1")):
        path = tmp_path / "values.csv"
        path.write_text("row,where,value,unit,netlist\n"
                        f"read_access,tt_1v80_25c sample 1,{first},ns,schematic\n"
                        f"read_access,tt_1v80_25c sample 2,{second},ns,schematic\n")
        assert beside.macro_access(str(path)) == {"tt_1v80_25c": 3.1}


def test_corner_missing_from_the_model(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nread_access,sf_1v62_m40c,4.0,ns,schematic\n")
    with pytest.raises(beside.TableError, match="no corner sf_1v62_m40c"):
        beside.table(beside.macro_access(str(path)), beside.model_access(PARAMETERS))


@pytest.mark.parametrize("values", ["beside_values_garbled.csv", "no_such_values.csv"])
def test_garbled_or_missing_input_fails(values):
    done = subprocess.run([sys.executable, SCRIPT, os.path.join(CASES, values), PARAMETERS],
                          capture_output=True, text=True)
    assert done.returncode == 2
    assert "model_beside_macro:" in done.stderr


def test_no_read_access_row_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nfunction,tt_1v80_25c,0,bits,schematic\n")
    with pytest.raises(beside.TableError, match="no read_access row"):
        beside.macro_access(str(path))
