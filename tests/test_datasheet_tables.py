import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "doc"))
import datasheet_tables as tables  # noqa: E402

CASE = Path(__file__).parent / "cases" / "datasheet_values.csv"


def test_worst_and_margin_follow_the_bound():
    values = tables.read_values(CASE)
    low = {"name": "low_is_good", "max": 3}
    high = {"name": "high_is_good", "min": 7}
    assert tables.worst(low, values["low_is_good"]) == (2.5, "slow_cold")
    assert tables.worst(high, values["high_is_good"]) == (8.0, "slow_cold")
    assert tables.margin(low, 2.5) == pytest.approx(0.5)
    assert tables.margin(high, 8.0) == pytest.approx(1.0)


def test_worst_in_either_order():
    row = {"name": "x", "max": 1}
    assert tables.worst(row, {"a": 0.2, "b": 0.7})[0] == 0.7
    assert tables.worst(row, {"b": 0.7, "a": 0.2})[0] == 0.7


def test_samples_gather_under_their_corner(tmp_path):
    config = tmp_path / "rows.toml"
    config.write_text('[[spec]]\nname = "sampled"\nfigure = "dac_dnl.carry"\nmax = 1\nunit = "LSB"\n'
                      'corners = ["typical"]\n')
    lines = tables.row_table(config, tables.read_values(CASE))
    assert "     - 0.7 (worst of 3)" in lines
    assert lines.count("     - not run") == 2
    assert "     - transistors, drawn blocks extracted" in lines


def test_garbled_value_fails(tmp_path):
    garbled = tmp_path / "values.csv"
    garbled.write_text("row,where,value,unit,netlist\nlow_is_good,typical,1.5x,LSB,schematic\n")
    with pytest.raises(tables.RunError):
        tables.read_values(garbled)


def test_missing_values_fail(tmp_path):
    with pytest.raises(tables.RunError):
        tables.read_values(tmp_path / "none.csv")


def test_run_log_without_a_figure_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("avdd_current_ua = 120.5\n")
    assert tables.run_figures(log, ("avdd_current_ua",)) == {"avdd_current_ua": 120.5}
    with pytest.raises(tables.RunError):
        tables.run_figures(log, ("avdd_current_ua", "vref_current_ua"))
