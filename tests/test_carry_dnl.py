import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "bench", "carry_dnl.py")
sys.path.insert(0, os.path.dirname(SCRIPT))

import carry_dnl  # noqa: E402
LSB = 2.0 / 1024

# top step per input volt, as the deck measures it (negative: the top nodes fall as the input rises)
GAIN = -0.52 / 0.6
VIN_SAMPLED = 0.6


def write_log(folder, errors=None, win_factor=1.0, drop=None, garble=None):
    """run.log as ngspice prints it for weights 2^k + errors[k] LSB."""
    errors = errors or {}
    weights = {k: 2.0 ** k + errors.get(k, 0.0) for k in range(9)}
    figures = {f"w{k}": -weights[k] * LSB * GAIN for k in range(9)}
    figures["win"] = VIN_SAMPLED * GAIN * win_factor
    figures["vin_sampled"] = VIN_SAMPLED
    figures["carry_mid"] = -(weights[8] - sum(weights[k] for k in range(8))) * LSB * GAIN
    lines = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
    for name, value in figures.items():
        if name == drop:
            continue
        text = "1.2x3e-02" if name == garble else f"{value:.9e}"
        lines.append(f"{name:<20}=  {text}")
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def run(folder):
    result = subprocess.run([sys.executable, SCRIPT], cwd=ROOT, capture_output=True, text=True,
                            env={**os.environ, "SIGNOFF_DIR": str(folder)})
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, figures, result.stderr


def corrected(width_error, total_error):
    """DNL of a code whose width is off by width_error when the weights sum to 511 + total_error."""
    average = (1022 + 2 * total_error) / 1022
    return (1 + width_error) / average - 1


def test_ideal_weights(tmp_path):
    write_log(tmp_path)
    code, figures, _ = run(tmp_path)
    assert code == 0
    assert figures["max_carry_dnl_lsb"] == pytest.approx(0, abs=1e-4)
    assert figures["max_dnl_lsb"] == pytest.approx(0, abs=1e-4)
    assert figures["carry_mid_check_lsb"] == pytest.approx(0, abs=1e-4)
    assert figures["mean_code_width_lsb"] == pytest.approx(1, abs=1e-4)


@pytest.mark.parametrize("sign", [1, -1])
def test_msb_error_lands_at_mid_scale(tmp_path, sign):
    write_log(tmp_path, {8: sign * 1.0})
    code, figures, _ = run(tmp_path)
    assert code == 0
    expected = corrected(sign * 1.0, sign * 1.0)
    assert figures["carry_mid_check_lsb"] == pytest.approx(expected, abs=1e-4)
    assert figures["carry_mid_error_lsb"] == pytest.approx(abs(expected), abs=1e-4)
    assert figures["max_carry_dnl_lsb"] == pytest.approx(abs(expected), abs=1e-4)
    weights = [2.0 ** k for k in range(9)]
    weights[8] += sign
    errors, _ = carry_dnl.dnl(carry_dnl.transition_levels(weights))
    assert errors[512] == pytest.approx(expected, abs=1e-9)
    assert errors[256] == pytest.approx(corrected(0, sign), abs=1e-9)


def test_half_input_weight_doubles_code_width(tmp_path):
    write_log(tmp_path, win_factor=0.5)
    code, figures, _ = run(tmp_path)
    assert code == 0
    assert figures["mean_code_width_lsb"] == pytest.approx(2, abs=1e-3)


@pytest.mark.parametrize("msb_error, next_error, worst", [(1.0, 0.3, 0.7), (1.0, 0.7, 0.7)])
def test_worst_of_two_carries(tmp_path, msb_error, next_error, worst):
    # W_8 and W_7 errors a and b put a - b at code 512 and b at codes 256 and 768
    write_log(tmp_path, {8: msb_error, 7: next_error})
    code, figures, _ = run(tmp_path)
    assert code == 0
    assert figures["max_carry_dnl_lsb"] == pytest.approx(corrected(worst, msb_error + next_error), abs=1e-4)


def test_missing_log_fails(tmp_path):
    code, _, message = run(tmp_path)
    assert code != 0
    assert "missing" in message


def test_missing_weight_fails(tmp_path):
    write_log(tmp_path, drop="w3")
    code, _, message = run(tmp_path)
    assert code != 0
    assert "w3" in message


def test_garbled_number_fails(tmp_path):
    write_log(tmp_path, garble="w5")
    code, _, message = run(tmp_path)
    assert code != 0
    assert "w5" in message


def test_zero_input_weight_fails(tmp_path):
    write_log(tmp_path, win_factor=0.0)
    code, _, message = run(tmp_path)
    assert code != 0
    assert "win" in message
