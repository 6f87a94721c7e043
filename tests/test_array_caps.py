import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "bench", "array_caps.py")
CASE = os.path.join(ROOT, "tests", "cases", "array_caps.spice")
sys.path.insert(0, os.path.dirname(SCRIPT))

import array_caps  # noqa: E402

CU = 1.5 * 100 + 0.04 * 2 * 20
SWITCH = 2.1


def expected_side(x1_ground, t_x1, x1_x2, x2_ground):
    c_x2 = 8 * CU + x2_ground + SWITCH
    bridge2 = c_x2 / 7 - x1_x2
    branch = (CU + x1_x2) * c_x2 / (CU + x1_x2 + c_x2)
    c_x1 = 7 * CU + x1_ground + SWITCH + branch
    return {"c_x1_ff": c_x1, "c_px1_ff": x1_ground + SWITCH, "c_tx1_ff": t_x1,
            "c_x2_ff": c_x2, "c_x1x2_ff": x1_x2, "b1_ff": c_x1 / 7 - t_x1, "b2_ff": bridge2}


def run(path):
    env = dict(os.environ, SIGNOFF_NETLIST=str(path))
    return subprocess.run([sys.executable, SCRIPT], env=env, capture_output=True, text=True)


def printed(output):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in output.splitlines()}


def test_known_answer_takes_the_larger_side():
    p = expected_side(20, 1, 2, 10)
    n = expected_side(10, 3, 1, 20)
    result = run(CASE)
    assert result.returncode == 0, result.stderr
    values = printed(result.stdout)

    # p is larger in c_px1, c_x1x2 and b1, n in c_tx1, c_x2 and b2
    for name in p:
        assert values[name] == pytest.approx(max(p[name], n[name]), rel=1e-3), name
    assert values["c_tx1_ff"] == pytest.approx(3.0, rel=1e-3)
    assert values["c_x1x2_ff"] == pytest.approx(2.0, rel=1e-3)
    assert values["b1_error_ff"] == pytest.approx(abs(CU - p["b1_ff"]), rel=1e-3)


def test_t_coupling_comes_off_b1_and_not_from_x1():
    lines = array_caps.read_lines(CASE)
    base = array_caps.side_figures(*array_caps.split_dac_elements(lines), "p")
    more = array_caps.side_figures(*array_caps.split_dac_elements(lines[:-1] + ["C999 topp x1p 2f", ".ends"]), "p")
    assert more["c_tx1_ff"] == pytest.approx(base["c_tx1_ff"] + 2.0)
    assert more["c_x1_ff"] == pytest.approx(base["c_x1_ff"])
    assert more["b1_ff"] == pytest.approx(base["b1_ff"] - 2.0)


def test_suffixes():
    assert array_caps.number("2.5f") == pytest.approx(2.5e-15)
    assert array_caps.number("3e-15") == pytest.approx(3e-15)
    assert array_caps.number("10.68u") == pytest.approx(10.68e-6)
    with pytest.raises(array_caps.NetlistError):
        array_caps.number("x2")


def test_missing_netlist_fails(tmp_path):
    assert run(tmp_path / "none.spice").returncode != 0


def test_netlist_without_split_dac_fails(tmp_path):
    path = tmp_path / "other.spice"
    path.write_text(open(CASE).read().replace("split_dac", "other_cell"))
    result = run(path)
    assert result.returncode != 0
    assert "no subcircuit split_dac" in result.stderr


def test_garbled_capacitor_fails(tmp_path):
    path = tmp_path / "garbled.spice"
    path.write_text(open(CASE).read().replace("20f", "twentyf"))
    assert run(path).returncode != 0


def test_missing_unit_fails(tmp_path):
    lines = open(CASE).read().splitlines()
    path = tmp_path / "short.spice"
    path.write_text("\n".join(line for line in lines if not line.startswith("X1 ")) + "\n")
    result = run(path)
    assert result.returncode != 0
    assert "units on x1" in result.stderr
