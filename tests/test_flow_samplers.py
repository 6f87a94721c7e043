import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "flow", "samplers.py")
CASES = os.path.join(ROOT, "tests", "cases", "flow")
sys.path.insert(0, os.path.dirname(SCRIPT))

import samplers  # noqa: E402
from samplers import NetlistError  # noqa: E402


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def found(netlist=None, liberty=None, port="cmp"):
    cells = samplers.library(liberty if liberty is not None else case("samplers.lib"))
    parts = samplers.netlist(netlist if netlist is not None else case("samplers.v"), "small")
    return samplers.samplers(cells, *parts, port)


def run(tmp_path, netlist=None, decisions=3):
    path = tmp_path / "case.v"
    path.write_text(netlist if netlist is not None else case("samplers.v"))
    return subprocess.run([sys.executable, SCRIPT, "--netlist", str(path), "--liberty",
                           os.path.join(CASES, "samplers.lib"), "--module", "small", "--port", "cmp",
                           "--decisions", str(decisions)], capture_output=True, text=True)


def test_known_samplers():
    # through a buffer, through a gate and straight in; a register a cycle later, one whose
    # reset cmp drives and one on another input are not samplers
    assert found() == ["\\first$_DFF_", "second", "third"]


def test_figures(tmp_path):
    result = run(tmp_path)
    assert result.returncode == 0
    assert "cmp_samplers = 3" in result.stdout
    assert "cmp_samplers_per_decision = 1" in result.stdout
    assert "cmp_samplers_per_decision = 0.5" in run(tmp_path, decisions=6).stdout


def test_other_port():
    assert found(port="other") == ["second", "unrelated"]


def test_no_sampler_fails(tmp_path):
    netlist = case("samplers.v").replace(".D(cmp_buffered)", ".D(other[1])")
    netlist = netlist.replace(".A(cmp_buffered)", ".A(other[1])").replace(".D(cmp)", ".D(other[0])")
    result = run(tmp_path, netlist)
    assert result.returncode != 0
    assert "no register or latch samples cmp" in result.stderr


def test_cell_missing_from_the_liberty_fails():
    with pytest.raises(NetlistError, match="does not hold"):
        found(liberty=case("samplers.lib").replace("cell (latch)", "cell (latch_other)"))


def test_pin_without_direction_fails():
    with pytest.raises(NetlistError, match="no direction"):
        found(liberty=case("samplers.lib").replace('pin (B) { direction : "input"; }', "pin (B) { }"))


def test_missing_module_fails():
    with pytest.raises(NetlistError, match="no module"):
        found(netlist=case("samplers.v").replace("module small", "module large"))


def test_missing_port_fails():
    with pytest.raises(NetlistError, match="not an input"):
        found(port="compare")


def test_two_drivers_fail():
    netlist = case("samplers.v").replace(".Q(out[2])", ".Q(held)")
    with pytest.raises(NetlistError, match="two drivers"):
        found(netlist=netlist)


def test_loop_fails():
    netlist = case("samplers.v").replace("and2 gate (.A(cmp_buffered)", "and2 gate (.A(\\gated[0] )")
    with pytest.raises(NetlistError, match="loop"):
        found(netlist=netlist)


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, SCRIPT, "--netlist", str(tmp_path / "none.v"), "--liberty",
                             os.path.join(CASES, "samplers.lib"), "--module", "small", "--port", "cmp",
                             "--decisions", "1"], capture_output=True, text=True)
    assert result.returncode != 0
    assert "missing file" in result.stderr
