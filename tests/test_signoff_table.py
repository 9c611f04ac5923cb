"""Amplifier sign-off table written for the guide"""

import importlib.util

import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("signoff_table", ROOT / "doc" / "signoff_table.py")
signoff_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(signoff_table)

HEADER = "row,where,value,unit,netlist\n"
LOW = {"name": "gain", "min": 12}
HIGH = {"name": "vce", "max": 1.4}
BOTH = {"name": "ratio", "min": 0.98, "max": 1.02}


@pytest.mark.parametrize("row, numbers, expected", [
    (LOW, [13.0, 12.5], 12.5), (LOW, [12.5, 13.0], 12.5),
    (HIGH, [1.2, 1.3], 1.3), (HIGH, [1.3, 1.2], 1.3),
    (BOTH, [1.0, 1.015, 0.99], 1.015), (BOTH, [0.99, 1.015, 1.0], 1.015), (BOTH, [1.001, 0.975], 0.975),
])
def test_worst_in_either_order(row, numbers, expected):
    print(f"{row['name']}: worst of {numbers} is {expected}")
    assert signoff_table.worst(row, numbers) == expected


def test_just_past_a_limit_is_marked():
    assert signoff_table.cell_text(HIGH, [(1.4, "schematic")]) == "1.4"
    assert signoff_table.cell_text(HIGH, [(1.4001, "schematic")]) == "**1.4**"
    assert signoff_table.cell_text(LOW, [(11.999, "schematic")]) == "**12**"
    assert signoff_table.cell_text(LOW, [(12.0, "schematic"), (13.0, "schematic")]) == "12 (worst of 2)"


def test_table_of_a_run(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text(HEADER + "s21_1g,tt,13.9,dB,schematic\ns21_1g,wcs_cold,11.5,dB,schematic\n"
                      "supply_current,tt sample 1,11.3,mA,schematic\nsupply_current,tt sample 2,11.6,mA,schematic\n")
    text = signoff_table.table(signoff_table.CONFIG, signoff_table.read_values(values), "a test run")
    print(text)
    assert "a test run" in text
    assert "**11.5**" in text and "11.6 (worst of 2)" in text
    assert "not run" in text


@pytest.mark.parametrize("content", [
    None, "", "row,where,value\ns21_1g,tt,1\n", HEADER + "s21_1g,tt,twelve,dB,schematic\n",
    HEADER + "s21_1g,tt,nan,dB,schematic\n",
])
def test_garbled_values_fail(tmp_path, content):
    values = tmp_path / "values.csv"
    if content is not None:
        values.write_text(content)
    with pytest.raises(signoff_table.TableError) as error:
        signoff_table.read_values(values)
    print(f"refused: {error.value}")


def test_values_without_amplifier_rows_fail(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text(HEADER + "comparator_delay,tt,300,ps,schematic\n")
    assert signoff_table.main(["--run", "x", "--values", str(values), "--out", str(tmp_path / "t.rst")]) == 2
