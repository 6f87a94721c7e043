import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "bench"))
import measure  # noqa: E402
import sine_enob  # noqa: E402
import static_error  # noqa: E402

LSB = 2 / 1024


def log_of(levels, codes):
    lines = [f"level{k} = {level:.6e}" for k, level in enumerate(levels)]
    lines += [f"code{k}                =  {code:.6e}" for k, code in enumerate(codes)]
    return "\n".join(lines) + "\n"


def test_ideal_code_known_points():
    assert measure.ideal_code(0.0) == 512
    assert measure.ideal_code(LSB * 1.5) == 513
    assert measure.ideal_code(-LSB * 0.5) == 511
    assert measure.ideal_code(-1.0) == 0
    assert measure.ideal_code(0.9999) == 1023
    assert measure.ideal_code(-2.0) == 0 and measure.ideal_code(2.0) == 1023


def test_static_error_zero_for_ideal_codes():
    levels = [-0.9375, -0.4, 0.1339, 0.9375]
    text = log_of(levels, [measure.ideal_code(level) for level in levels])
    assert static_error.static_errors(text)["max_error_lsb"] == 0


@pytest.mark.parametrize("first, second", [(2, -3), (-3, 2)])
def test_static_error_picks_the_worst_in_either_order(first, second):
    levels = [-0.5, 0.5, 0.1]
    codes = [measure.ideal_code(levels[0]) + first, measure.ideal_code(levels[1]) + second, measure.ideal_code(levels[2])]
    assert static_error.static_errors(log_of(levels, codes))["max_error_lsb"] == 3


def test_overrange_fold_back_is_an_error():
    levels = [0.5, 1.05, -1.05]
    good = static_error.static_errors(log_of(levels, [measure.ideal_code(0.5), 1023, 0]))
    assert good["overrange_error_lsb"] == 0
    folded = static_error.static_errors(log_of(levels, [measure.ideal_code(0.5), 0, 1023]))
    assert folded["overrange_error_lsb"] == 1023


def test_static_error_refuses_bad_logs(tmp_path):
    with pytest.raises(measure.MeasureError):
        static_error.static_errors(log_of([0.1, 0.2], [measure.ideal_code(0.1)]))
    with pytest.raises(measure.MeasureError):
        static_error.static_errors("level0 = 0.1\ncode0 = 5x12\n")
    with pytest.raises(measure.MeasureError):
        static_error.static_errors(log_of([0.1], [512.4]))
    with pytest.raises(measure.MeasureError):
        measure.read_log(tmp_path)


def quantised_tone(amplitude_volts, cycles=15, count=32, noise_lsb=0.0, phase=0.3):
    rng = np.random.default_rng(7)
    index = np.arange(count)
    volts = amplitude_volts * np.sin(2 * math.pi * cycles * index / count + phase)
    volts = volts + rng.normal(0, noise_lsb * LSB, count)
    return [measure.ideal_code(value) for value in volts]


def test_enob_of_an_ideal_quantiser_is_ten_bits():
    result = sine_enob.enob(quantised_tone(0.944, count=512, cycles=239))
    assert 9.8 < result["enob_bits"] < 10.2
    assert abs(result["amplitude_codes"] - 0.944 / LSB) < 2


def test_enob_of_a_long_coherent_record_is_ten_bits():
    result = sine_enob.enob(quantised_tone(0.944, count=8192, cycles=3823))
    assert abs(result["enob_bits"] - 10.0) < 0.05


def test_enob_of_a_short_record_counts_the_fitted_parameters():
    # residual of a coherent fit at the known frequency, over 32 - 4 degrees of freedom;
    # taken over 32 samples it would read 7% lower
    samples = np.array(quantised_tone(0.944), dtype=float)
    phase = 2 * math.pi * 15 * np.arange(32) / 32
    basis = np.column_stack([np.cos(phase), np.sin(phase), np.ones(32)])
    residual = samples - basis @ np.linalg.lstsq(basis, samples, rcond=None)[0]
    expected = math.sqrt(np.sum(residual**2) / 28)
    assert abs(sine_enob.enob(samples)["noise_codes"] / expected - 1) < 0.01


def test_enob_of_a_short_record_stays_near_ten_bits():
    assert 9.5 < sine_enob.enob(quantised_tone(0.944))["enob_bits"] < 10.5


def test_enob_falls_with_added_noise():
    # two LSB of rms noise on top of quantisation: log2(1024 / (sqrt(1/12 + 4) * sqrt(12))) = 7.19
    result = sine_enob.enob(quantised_tone(0.944, count=512, cycles=239, noise_lsb=2.0))
    assert abs(result["enob_bits"] - 7.19) < 0.15


def test_enob_is_against_full_scale_not_the_tone():
    # a tone at half amplitude keeps the noise floor, so ENOB against full scale stays near 10
    result = sine_enob.enob(quantised_tone(0.472, count=512, cycles=239))
    assert 9.7 < result["enob_bits"] < 10.3


def test_enob_refuses_bad_records():
    with pytest.raises(measure.MeasureError):
        sine_enob.record_enob("code0 = 1\ncode2 = 3\n")
    with pytest.raises(measure.MeasureError):
        sine_enob.record_enob("code0 = 512\ncode1 = nan\n")
    with pytest.raises(measure.MeasureError):
        sine_enob.record_enob("\n".join(f"code{k} = 512" for k in range(4)))


def record_of(codes):
    return "\n".join(f"code{k} = {code:.6e}" for k, code in enumerate(codes)) + "\n"


def test_residuals_find_the_one_wrong_conversion():
    # a clean record holds every residual within one code; a conversion 3 codes high, then 3 low,
    # stands out at its own index with its own sign
    clean = quantised_tone(0.944, cycles=31, count=64)
    result = sine_enob.record_residuals(record_of(clean))
    assert result["worst_residual_lsb"] < 1.0
    for index, shift in ((20, 3), (41, -3)):
        codes = list(clean)
        codes[index] += shift
        result = sine_enob.record_residuals(record_of(codes))
        assert result["worst_conversion"] == index
        assert 2.5 < result["worst_residual_lsb"] < 3.5
        assert result[f"residual{index}"] * shift > 0
        assert len([name for name in result if name.startswith("residual")]) == 64


def test_residuals_refuse_bad_records():
    with pytest.raises(measure.MeasureError):
        sine_enob.record_residuals(record_of([512] * 10).replace("code4 ", "cod4 "))
    with pytest.raises(measure.MeasureError):
        sine_enob.record_residuals(record_of([512] * 10).replace("code3 = 5.120000e+02", "code3 = 5.125000e+02"))


def test_first_code_error():
    import first_code

    assert first_code.first_code_error(log_of([0.93], [measure.ideal_code(0.93)]))["first_code_error_lsb"] == 0
    assert first_code.first_code_error(log_of([0.93], [measure.ideal_code(0.93) - 4]))["first_code_error_lsb"] == 4
    assert first_code.first_code_error(log_of([-0.93], [measure.ideal_code(-0.93) + 5]))["first_code_error_lsb"] == 5
    with pytest.raises(measure.MeasureError):
        first_code.first_code_error("level0 = 0.93\n")
