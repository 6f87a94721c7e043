import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).parents[1]
CASES = ROOT / "tests" / "cases" / "measure"
sys.path.insert(0, str(ROOT / "bench"))
import measure  # noqa: E402
import sine_enob  # noqa: E402
import static_error  # noqa: E402

LSB = 2 / 1024


def log_of(levels, codes):
    lines = [f"levels_expected = {len(levels)}"]
    lines += [f"level{k} = {level:.6e}" for k, level in enumerate(levels)]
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
        static_error.static_errors("levels_expected = 1\nlevel0 = 0.1\ncode0 = 5x12\n")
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
        sine_enob.record_enob("codes_expected = 3\ncode0 = 1\ncode2 = 3\n")
    with pytest.raises(measure.MeasureError):
        sine_enob.record_enob("codes_expected = 2\ncode0 = 512\ncode1 = nan\n")
    with pytest.raises(measure.MeasureError):
        sine_enob.record_enob("codes_expected = 4\n" + "\n".join(f"code{k} = 512" for k in range(4)))


def record_of(codes):
    lines = [f"codes_expected = {len(codes)}"] + [f"code{k} = {code:.6e}" for k, code in enumerate(codes)]
    return "\n".join(lines) + "\n"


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


# one figure a line

@pytest.mark.parametrize("following", ["trip_edge = 30", "  5.120000e+02", "offset_abs_mv=0.8"])
def test_empty_figure_fails_for_named(following):
    text = f"offset_mv =\n{following}\n"
    with pytest.raises(measure.MeasureError, match="offset_mv has no value") as error:
        measure.named(text, ["offset_mv"])
    assert following.split("=")[0].strip() not in str(error.value)


def test_empty_figure_leaves_the_next_line_its_own():
    text = "offset_mv =\ntrip_edge = 30\n"
    assert measure.named(text, ["trip_edge"]) == {"trip_edge": 30}


@pytest.mark.parametrize("empty", ["code1 =", "code1 =   ", "code1\t=\t"])
def test_empty_figure_fails_for_figures_and_series(empty):
    text = f"codes_expected = 3\ncode0 = 1\n{empty}\ncode2 = 3\n"
    with pytest.raises(measure.MeasureError, match="code1 has no value") as error:
        measure.figures(text, "code")
    assert "code2" not in str(error.value)
    with pytest.raises(measure.MeasureError, match="code1 has no value"):
        measure.series(text, "code", 3)
    with pytest.raises(measure.MeasureError):
        sine_enob.record_codes(text)


def test_empty_count_fails():
    with pytest.raises(measure.MeasureError, match="codes_expected has no value"):
        measure.record_length("codes_expected =\n32\n", "codes_expected")


def test_empty_figure_nobody_asks_for_is_ignored():
    text = "note =\ncode0 = 7\nDoing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
    assert measure.figures(text, "code") == {0: 7}
    assert measure.named(text, ["code0"]) == {"code0": 7}


def test_wide_ngspice_spacing_parses():
    text = ("code0               =  5.120000e+02\n"
            "w0                  =  1.67275e-03\n"
            "top_hold            =  -5.144556e-01\n"
            "\tlevel0\t=\t-9.375000e-01\r\n"
            "rise_ns = 1.2e-09 targ= 3e-09 trig= 1.8e-09\n")
    assert measure.series(text, "code", 1) == [512]
    assert measure.named(text, ["w0", "top_hold", "level0", "rise_ns"]) == {
        "w0": 1.67275e-03, "top_hold": -5.144556e-01, "level0": -0.9375, "rise_ns": 1.2e-09}


# records as long as their decks state

def case(name):
    return (CASES / f"{name}.log").read_text()


def drop(text, name):
    kept = [line for line in text.splitlines() if line.split("=")[0].strip() != name]
    assert len(kept) == len(text.splitlines()) - 1
    return "\n".join(kept) + "\n"


def test_static_record_of_the_stated_length_passes():
    text = case("static")
    levels, codes = static_error.record(text)
    assert len(levels) == len(codes) == 10
    assert static_error.static_errors(text) == {"max_error_lsb": 2, "overrange_error_lsb": 0}


@pytest.mark.parametrize("name", ["level9", "code9", "level4"])
def test_static_record_short_of_a_level_fails(name):
    with pytest.raises(measure.MeasureError, match=name):
        static_error.static_errors(drop(case("static"), name))


def test_static_record_without_its_count_fails():
    with pytest.raises(measure.MeasureError, match="levels_expected"):
        static_error.static_errors(drop(case("static"), "levels_expected"))


def test_dynamic_record_of_the_stated_length_passes():
    codes = quantised_tone(10 ** (-0.5 / 20))
    assert sine_enob.record_codes(case("dynamic")) == codes
    assert sine_enob.record_enob(case("dynamic")) == sine_enob.enob(codes)


def test_dynamic_record_short_of_a_code_fails():
    with pytest.raises(measure.MeasureError, match="code31 is missing"):
        sine_enob.record_enob(drop(case("dynamic"), "code31"))


def test_dynamic_record_with_an_extra_code_fails():
    with pytest.raises(measure.MeasureError, match="code32 is beyond"):
        sine_enob.record_enob(case("dynamic") + "code32              =  5.120000e+02\n")


def test_dynamic_record_missing_an_index_fails():
    # 32 entries, but code17 is gone and code32 stands in its place
    text = drop(case("dynamic"), "code17") + "code32              =  5.120000e+02\n"
    assert len(measure.figures(text, "code")) == 32
    with pytest.raises(measure.MeasureError, match="code17 is missing"):
        sine_enob.record_enob(text)


@pytest.mark.parametrize("count", ["31.5", "0", "-32", "many"])
def test_count_that_is_not_a_count_fails(count):
    text = case("dynamic").replace("codes_expected = 32", f"codes_expected = {count}")
    with pytest.raises(measure.MeasureError, match="codes_expected"):
        sine_enob.record_enob(text)


def test_first_code_record_longer_than_stated_fails():
    import first_code

    text = log_of([0.93], [measure.ideal_code(0.93)]) + "level1 = 0.5\ncode1 = 768\n"
    with pytest.raises(measure.MeasureError, match="beyond"):
        first_code.first_code_error(text)


@pytest.mark.parametrize("deck, name", [
    ("bench/static.spice", "levels_expected"),
    ("bench/wake.spice", "levels_expected"),
    ("bench/dynamic.spice", "codes_expected"),
    ("bench/long_record.spice", "codes_expected"),
    ("model/static_levels.spice", "levels_expected"),
])
def test_decks_state_the_records_they_measure(deck, name):
    text = (ROOT / deck).read_text()
    printed = re.findall(rf"^echo ({name} = .*)$", text, re.M)
    assert len(printed) == 1
    stated = measure.record_length(printed[0], name)

    # unrolled decks measure codeN by name, the others echo code$&frame in a loop over frames
    unrolled = set(re.findall(r"^meas tran code(\d+) ", text, re.M))
    looped = set(re.findall(r"^while frame < (\d+)$", text, re.M))
    if unrolled:
        assert unrolled == {str(index) for index in range(stated)}
    else:
        assert re.search(r"^\s*echo code\$&frame = ", text, re.M)
        assert looped == {str(stated)}
