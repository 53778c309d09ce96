# Tests of the datasheet table

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

import datasheet_table  # noqa: E402


@pytest.mark.parametrize("values", [[15.3, 16.9, 15.1], [15.1, 16.9, 15.3]])
def test_worst_of_a_lower_bound_in_both_orders(values):
    assert datasheet_table.worst(values, low=11) == 15.1


@pytest.mark.parametrize("values", [[-11.5, -14.7], [-14.7, -11.5]])
def test_worst_of_an_upper_bound_in_both_orders(values):
    assert datasheet_table.worst(values, high=-7) == -11.5


@pytest.mark.parametrize("values", [[3.97, 4.03, 4.10], [4.10, 3.97, 4.03], [3.90, 4.10, 4.02]])
def test_worst_of_a_window_is_nearest_an_edge(values):
    expected = 3.90 if 3.90 in values else 4.10
    assert datasheet_table.worst(values, low=3.84, high=4.16) == expected


def test_worst_needs_values_and_a_bound():
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.worst([], low=1)
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.worst([1.0])


def test_values_by_row_and_corner(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n"
                    "s21,tt iref_scale=0.8,15.32,dB,schematic\n"
                    "s21,ss_cold iref_scale=1.2,16.97,dB,schematic\n"
                    "s21,ss_cold iref_scale=0.8,16.96,dB,schematic\n")
    values = datasheet_table.read_values(path)
    assert values["s21"]["tt"] == [15.32]
    assert sorted(values["s21"]["ss_cold"]) == [16.96, 16.97]


@pytest.mark.parametrize("text", ["row,where,value\ns21,tt,x\n", "row,where,value\ns21,tt,nan\n",
                                  "name,value\ns21,1\n", ""])
def test_values_refuse_a_garbled_file(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.read_values(path)


def test_values_refuse_a_missing_file(tmp_path):
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.read_values(tmp_path / "values.csv")


def test_table_refuses_a_row_without_figures():
    with pytest.raises(datasheet_table.TableError, match="no figure of"):
        datasheet_table.table([("signoff/lna_core.toml", {})])


def test_table_of_one_row():
    text = datasheet_table.table([("signoff/lna_core.toml",
                                   {"core_s11": {"tt": [-13.4], "ss_hot": [-14.1], "ss_cold": [-14.0],
                                                 "ff_cold": [-11.55, -11.6]}})])
    print(text)
    assert "at most -7 dB" in text
    assert "     - -11.55\n     - -11.55\n     - extracted core" in text
