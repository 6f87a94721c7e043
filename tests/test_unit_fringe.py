import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "bench"))
from array_caps import NetlistError, read_lines  # noqa: E402
from unit_fringe import judge, unit_figures  # noqa: E402

CASE = Path(__file__).parent / "cases" / "unit_check.spice"
SCRIPT = Path(__file__).parents[1] / "bench" / "unit_fringe.py"


def case_lines(replace=None):
    lines = read_lines(CASE)
    if replace:
        lines = [replace.get(line.split()[0], line) if line.split() else line for line in lines]
    return lines


def test_shielded_unit_passes():
    values = unit_figures(case_lines())
    assert values["top_parasitic_ff"] == pytest.approx(1.37378 + 0.07962)
    assert values["top_wire_ff"] == pytest.approx(0.07962)
    assert values["bottom_wire_ff"] == pytest.approx(0.99399)
    assert 140 < values["unit_ff"] < 165
    assert judge(values) == []


def test_top_plate_counted_again_to_substrate_fails():
    values = unit_figures(case_lines({"C4": "C4 cunit/C1 sub 152f"}))
    assert values["top_parasitic_ff"] > 150
    assert len(judge(values)) == 1


def test_swapped_plates_fail():
    # the bottom plate's couplings landing on the top node
    values = unit_figures(case_lines({"C0": "C0 wire cunit/C1 0.99399f",
                                      "C1": "C1 wire cunit/C2 0.07962f"}))
    assert values["top_wire_ff"] == pytest.approx(0.99399)
    assert any("not shielded" in miss for miss in judge(values))


def test_garbled_value_fails():
    with pytest.raises(NetlistError):
        unit_figures(case_lines({"C4": "C4 cunit/C1 sub one_femto"}))


def test_no_unit_fails():
    with pytest.raises(NetlistError):
        unit_figures([line for line in case_lines() if not line.startswith("X0")])


def test_missing_netlist_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0


def test_script_prints_figures():
    result = subprocess.run([sys.executable, str(SCRIPT), str(CASE)], capture_output=True, text=True)
    assert result.returncode == 0
    assert "top_wire_ff = 0.07962" in result.stdout
