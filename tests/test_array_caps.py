import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "bench", "array_caps.py")
CASE = os.path.join(ROOT, "tests", "cases", "array_caps.spice")
sys.path.insert(0, os.path.dirname(SCRIPT))

import array_caps  # noqa: E402

CU = 1.5 * 100 + 0.04 * 2 * 20
SWITCH = 2.1
IDEAL = np.array([2.0 ** k for k in range(9)])


def case_lines(extra=(), drop=()):
    lines = [line for line in array_caps.read_lines(CASE) if not line.startswith(tuple(drop) or "\0")]
    return lines[:-1] + list(extra) + lines[-1:]


def case_array(extra=(), drop=()):
    return array_caps.Array.from_netlist(case_lines(extra, drop))


def ladder_bridges(x1_ground, t_x1, x1_x2, x2_ground):
    """B1 and B2 of a plain ladder, where each coupling between top nodes acts as bridge."""
    c_x2 = 8 * CU + x2_ground + SWITCH
    b2 = c_x2 / 7 - x1_x2
    c_x1 = 7 * CU + x1_ground + SWITCH + c_x2 / 8
    return c_x1 / 7 - t_x1, b2


def run(path):
    env = dict(os.environ, SIGNOFF_NETLIST=str(path))
    return subprocess.run([sys.executable, SCRIPT], env=env, capture_output=True, text=True)


def printed(output):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in output.splitlines()}


def write(tmp_path, lines):
    path = tmp_path / "case.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


# bridges

@pytest.mark.parametrize("side, wiring", [("p", (20, 1, 2, 10)), ("n", (10, 3, 1, 20))])
def test_solved_bridges_match_the_ladder(side, wiring):
    b1, b2 = array_caps.solve_bridges(case_array(), side)
    assert (b1, b2) == pytest.approx(ladder_bridges(*wiring), abs=1e-6)


def test_solved_bridges_make_the_weights_binary():
    array = case_array()
    b1, b2 = array_caps.solve_bridges(array, "p")
    gains = array_caps.top_gains(array, "p", 1.5, bridges={"b1": b1, "b2": b2})
    weights = array_caps.side_weights(gains)
    assert weights / weights[8] * 256 == pytest.approx(IDEAL, abs=1e-6)
    assert array_caps.carry_error(weights) < 1e-6


def test_known_answer_takes_the_larger_side():
    result = run(CASE)
    assert result.returncode == 0, result.stderr
    values = printed(result.stdout)
    p, n = ladder_bridges(20, 1, 2, 10), ladder_bridges(10, 3, 1, 20)
    drawn = 8 / 7 * CU
    assert values["b1_ff"] == pytest.approx(max(p[0], n[0]), rel=1e-3)
    assert values["b2_ff"] == pytest.approx(max(p[1], n[1]), rel=1e-3)
    assert values["b1_error_ff"] == pytest.approx(max(abs(drawn - p[0]), abs(drawn - n[0])), rel=1e-3)
    assert values["c_tx1_ff"] == pytest.approx(3.0, rel=1e-3)
    assert values["c_x1x2_ff"] == pytest.approx(2.0, rel=1e-3)
    assert values["c_px1_ff"] == pytest.approx(20 + SWITCH, rel=1e-3)
    assert values["c_px2_ff"] == pytest.approx(20 + SWITCH, rel=1e-3)


def test_grid_size_is_nearest_on_the_grid():
    w, l = array_caps.grid_size(173.6, 10.78)
    assert round(w * 100) == pytest.approx(w * 100) and round(l * 100) == pytest.approx(l * 100)
    assert abs(array_caps.mim(w, l) - 173.6) < 0.02
    assert abs(w - 10.78) <= 0.05


# carry error

# a code whose lowest set bit (or its successor's) is L is W(L-1) less the weights below it wide,
# so an error on W8 moves only the widest carry and one on W2 every carry, with the opposite sign above L = 3
@pytest.mark.parametrize("msb, w2, worst", [(0.8, 0.3, 0.5), (0.3, 0.6, 0.6), (-0.8, 0.3, 1.1)])
def test_carry_error_takes_the_worst_carry(msb, w2, worst):
    weights = IDEAL.copy()
    weights[8] += msb
    weights[2] += w2
    assert array_caps.carry_error(weights) == pytest.approx(worst, abs=0.01)


def test_carry_error_of_binary_weights_is_zero():
    assert array_caps.carry_error(IDEAL) == pytest.approx(0.0, abs=1e-12)


def test_switch_load_lightens_the_lower_sub_arrays():
    array = case_array(drop=("C",))
    assert array_caps.carry_error(array_caps.weights_lsb(array, 1.5, x_load_ff=0.0)) < 1e-6
    loaded = array_caps.group_errors(array_caps.weights_lsb(array, 1.5, x_load_ff=10.0))
    assert loaded[0] < 0 and loaded[1] < 0


# sides

@pytest.mark.parametrize("side", ["p", "n"])
def test_pn_weight_of_a_coupling_on_one_side(side):
    lines = case_lines(extra=[f"C99 top{side} b5{side} 1f"], drop=("C",))
    result = array_caps.figures(array_caps.Array.from_netlist(lines))
    # 1 fF straight onto T adds 512 / 8 Cu of input LSB to W5
    assert result["pn_weight_lsb"] == pytest.approx(64 / CU, rel=0.02)


@pytest.mark.parametrize("p, n", [(0.3, 0.1), (0.1, 0.3)])
def test_pn_coupling_is_the_largest_difference(p, n):
    lines = case_lines(extra=[f"C98 topp vinp {p}f", f"C99 topn vinn {n}f"], drop=("C",))
    assert array_caps.pn_coupling(array_caps.Array.from_netlist(lines).wires) == pytest.approx(0.2)


@pytest.mark.parametrize("p, n", [(0.3, 0.1), (0.1, 0.3)])
def test_pn_coupling_lsb_of_an_input_step(p, n):
    lines = case_lines(extra=[f"C98 topp vinp {p}f", f"C99 topn vinn {n}f"], drop=("C",))
    # 0.2 fF onto T stepping by 1 V is 0.2 x 512 / 8 Cu of input LSB
    result = array_caps.pn_coupling_lsb(array_caps.Array.from_netlist(lines), step_v=1.0)
    assert result == pytest.approx(0.2 * 64 / CU, rel=0.02)


def test_pn_coupling_lsb_counts_x1_through_its_bridge():
    lines = case_lines(extra=["C98 x1p vinp 0.8f"], drop=("C",))
    on_t = array_caps.pn_coupling_lsb(array_caps.Array.from_netlist(case_lines(extra=["C98 topp vinp 0.1f"],
                                                                                drop=("C",))), step_v=1.0)
    # eight times the charge on X1 moves T as much as the charge on T
    assert array_caps.pn_coupling_lsb(array_caps.Array.from_netlist(lines), step_v=1.0) == pytest.approx(on_t, rel=0.05)


def test_pn_coupling_lsb_leaves_out_the_weights():
    lines = case_lines(extra=["C99 topp b5p 1f"], drop=("C",))
    assert array_caps.pn_coupling_lsb(array_caps.Array.from_netlist(lines)) == pytest.approx(0.0, abs=1e-12)


def test_mirrored_names_match():
    assert array_caps.mirror("up_ref_b8") == "dn_ref_b8"
    assert array_caps.mirror("dn_vss3") == "up_vss3"
    assert array_caps.mirror("bsp") == "bsn"
    assert array_caps.mirror("vm_gate4") == "vm_gate4"
    lines = case_lines(extra=["C98 topp up_ref_b8 0.05f", "C99 topn dn_ref_b8 0.05f"], drop=("C",))
    assert array_caps.pn_coupling(array_caps.Array.from_netlist(lines).wires) == pytest.approx(0.0, abs=1e-12)


# inputs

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


def test_missing_group_fails(tmp_path):
    result = run(write(tmp_path, case_lines(drop=("X14 ",))))
    assert result.returncode != 0
    assert "b3p" in result.stderr


def test_missing_bridge_fails(tmp_path):
    result = run(write(tmp_path, case_lines(drop=("XB2n ",))))
    assert result.returncode != 0
    assert "bridge b2" in result.stderr
