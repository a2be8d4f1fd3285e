# ----------------------------------------------------------------------------
# test_results_table.py  the README's table of a run's figures
# ----------------------------------------------------------------------------
import pytest

import results_table

CSV = """row,where,value,unit,netlist
lock,typical,19.63,ppm,schematic
lock,slow,8.55,ppm,schematic
lock,fast,17.14,ppm,schematic
cal_refused_hot,fast temp=125,0.0,,schematic
pump_mismatch_mc,typical sample 1,1.626,uA,schematic
pump_mismatch_mc,typical sample 2,0.4239,uA,schematic
"""


def rows(text, tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return {line.split(" | ")[0].lstrip("| "): line for line in results_table.table(path).splitlines()[2:]}


def test_each_corner_lands_in_its_own_column(tmp_path):
    assert rows(CSV, tmp_path)["lock"] == "| lock | ppm, schematic | 19.63 | 8.55 | 17.14 |"


def test_a_row_at_other_conditions_keeps_them_beside_its_corner(tmp_path):
    assert rows(CSV, tmp_path)["cal_refused_hot"] == "| cal_refused_hot | schematic |  |  | 0 (temp=125) |"


def test_samples_give_their_range_in_either_order(tmp_path):
    line = "| pump_mismatch_mc | uA, schematic | 0.4239 to 1.626 (2 samples) |  |  |"
    assert rows(CSV, tmp_path)["pump_mismatch_mc"] == line
    swapped = CSV.replace("1,1.626", "1,0.4239").replace("2,0.4239", "2,1.626")
    assert rows(swapped, tmp_path)["pump_mismatch_mc"] == line


def test_a_garbled_file_fails(tmp_path):
    with pytest.raises((KeyError, ValueError)):
        rows("row,where\nlock,typical\n", tmp_path)
