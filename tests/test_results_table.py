# ----------------------------------------------------------------------------
# test_results_table.py  worst figure and margin of the README table
# ----------------------------------------------------------------------------

import pytest

from scripts import results_table

LIMITS = """
[[spec]]
name  = "memory_error"
about = "Memory"
unit  = "mV"
min   = -1.0
max   = 1.0

[[spec]]
name  = "power"
about = "Power"
unit  = "mW"
max   = 3.6
"""


def files(tmp_path, rows):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS)
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\n" + "".join(f"{row}\n" for row in rows))
    return limits, values


def test_worst_is_nearest_either_limit_in_both_orders(tmp_path):
    rows = ["memory_error,typical,0.2,mV,layout", "memory_error,fast_hot,-0.7,mV,layout"]
    for order in (rows, rows[::-1]):
        limits, values = files(tmp_path, order)
        text = results_table.table(results_table.read_limits(limits), results_table.read_values(values))
        assert "| Memory | at least -1, at most 1 | -0.7 | mV | fast_hot | 0.3 | layout |" in text


def test_one_sided_limit_and_unmeasured_row(tmp_path):
    limits, values = files(tmp_path, ["power,typical,3.1,mW,schematic"])
    text = results_table.table(results_table.read_limits(limits), results_table.read_values(values))
    assert "| Power | at most 3.6 | 3.1 | mW | typical | 0.5 | schematic |" in text
    assert "| Memory | at least -1, at most 1 | | mV | | | not measured |" in text


def test_missed_row_has_negative_margin(tmp_path):
    limits, values = files(tmp_path, ["power,typical,4.0,mW,schematic"])
    text = results_table.table(results_table.read_limits(limits), results_table.read_values(values))
    assert "| 4 | mW | typical | -0.4 |" in text


def test_garbled_value_fails(tmp_path, capsys):
    limits, values = files(tmp_path, ["power,typical,abc,mW,schematic"])
    assert results_table.main([str(limits), str(values)]) == 2
    assert "not a number" in capsys.readouterr().err


def test_missing_file_fails(tmp_path, capsys):
    assert results_table.main([str(tmp_path / "absent.toml"), str(tmp_path / "absent.csv")]) == 2
    assert "no such file" in capsys.readouterr().err


def test_rows_of_several_limits_files_in_order(tmp_path, capsys):
    limits, values = files(tmp_path, ["power,typical,3.1,mW,schematic", "coupling,typical,12,ppm,layout"])
    own = tmp_path / "own.toml"
    own.write_text('[[spec]]\nname = "coupling"\nabout = "Coupling"\nunit = "ppm"\nmax = 50\n')
    assert results_table.main([str(limits), str(own), str(values)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" | ")[0] for line in lines[2:]] == ["| Memory", "| Power", "| Coupling"]
    assert lines[4].split(" | ")[5] == "38"
