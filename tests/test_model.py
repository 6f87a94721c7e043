import math
import os
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "model"), str(ROOT / "bench")]

import bench  # noqa: E402
import decks  # noqa: E402
import sar  # noqa: E402
from array_caps import read_lines  # noqa: E402
from measure import LSB, MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model"
IDEAL = np.array([2.0 ** k for k in range(9)])
LOGS = ("dac_plus", "dac_minus", "settle", "noise", "offset", "static")


def ideal_array():
    return sar.Array.from_netlist(read_lines(CASES / "ideal_array.spice"))


def case_logs():
    return {name: (CASES / "logs" / f"{name}.log").read_text() for name in LOGS}


def long_enob(converter, count=16384):
    inputs, _ = sar.tone(count)
    return sar.enob(converter.convert(inputs, seed=1))


# ideal converter

def test_ideal_weights_give_ten_bits():
    assert long_enob(sar.Converter(IDEAL)) == pytest.approx(10.0, abs=0.05)


def test_ideal_array_gives_binary_weights():
    assert sar.weights_lsb(ideal_array(), 1.5, x_load_ff=0.0) == pytest.approx(IDEAL, abs=1e-9)


def test_switch_load_on_x1_narrows_its_weights():
    loaded = sar.weights_lsb(ideal_array(), 1.5, x_load_ff=10.0)
    assert all(loaded[k] < IDEAL[k] for k in range(6))
    assert loaded[8] == pytest.approx(256, abs=0.02)


def test_ideal_converter_matches_ideal_transfer():
    levels = np.linspace(-0.99, 0.99, 997)
    expected = np.clip(np.floor(levels / LSB) + 512, 0, 1023)
    assert np.array_equal(sar.Converter(IDEAL).convert(levels), expected)


# bridge error

def bridge_scaled(array, factor):
    """B1 of both sides scaled in capacitance, area and edge together."""
    for capacitor in array.capacitors:
        if capacitor.plus.startswith("x1") and capacitor.minus.startswith("top"):
            capacitor.width_um *= math.sqrt(factor)
            capacitor.length_um *= math.sqrt(factor)
    return array


def expected_carry_dnl(bridge_units):
    """Carry DNL at a T-to-X1 carry of the unloaded ladder: X1 and X2 weights scale by 8 b / (b + 8)."""
    scale = 8 * bridge_units / (bridge_units + 8)
    width = 2 * (448 + 63 * scale) / 1022
    return (64 - 63 * scale) / width - 1


@pytest.mark.parametrize("error, sign", [(0.005, -1), (-0.005, 1)])
def test_bridge_error_gives_carry_dnl(error, sign):
    array = ideal_array()
    unit = array.capacitors[0].value_ff(1.5)
    bridge = next(c for c in array.capacitors if c.plus == "x1p" and c.minus == "topp").value_ff(1.5)
    factor = 1 + error * unit * 8 / 7 / bridge
    weights = sar.weights_lsb(bridge_scaled(array, factor), 1.5, x_load_ff=0.0)
    dnl, _ = sar.linearity(weights)
    # code 128 is as wide as W6 less W5 to W0, the first carry from X1 to T
    carry = dnl[128 - 1]
    assert carry == pytest.approx(expected_carry_dnl(8 / 7 * (1 + error)), abs=2e-3)
    assert np.sign(carry) == sign
    assert abs(carry) > 0.2


# noise

def test_sampling_noise_gives_known_snr():
    sigma = 1.0
    expected = math.log2(1024 / (math.sqrt(12) * math.sqrt(1 / 12 + sigma ** 2)))
    converter = sar.Converter(IDEAL, sampling_noise_v=sigma * LSB)
    assert long_enob(converter) == pytest.approx(expected, abs=0.05)


def test_comparator_noise_acts_at_the_input():
    sigma = 1.0
    expected = math.log2(1024 / (math.sqrt(12) * math.sqrt(1 / 12 + sigma ** 2)))
    converter = sar.Converter(IDEAL, comparator_noise_v=sigma * LSB)
    # a wrong early decision costs little because its residue is near the threshold
    assert expected <= long_enob(converter) <= expected + 0.3


def test_shift_moves_codes_up():
    converter = sar.Converter(IDEAL, shift_v=3 * LSB)
    assert list(converter.convert([0.1 * LSB, -0.9 * LSB])) == [515, 514]


# fit from block logs

def test_fit_from_case_logs():
    parameters = bench.fit(case_logs(), ideal_array(), "typ", 27.0)
    assert parameters["top_gain"] == pytest.approx(-0.8)
    assert parameters["pedestal_v"] == pytest.approx(0.0004, abs=1e-9)
    assert parameters["shift_v"] == pytest.approx((0.0004 + 0.0008) / -0.8)
    assert parameters["comparator_noise_v"] == pytest.approx(0.2e-3 / 0.8)
    assert parameters["track_error"] == pytest.approx(1e-3 / 1024)
    assert parameters["vref_error"][1] == pytest.approx(-2e-5)
    assert parameters["weights_superposition_lsb"] == pytest.approx(list(IDEAL), rel=1e-5)

    # kT/C at 300.15 K on T: 9 units unloaded, where the input weight would be 8/9, loaded to a gain of 0.8
    top_ff = 9 * 151.6 * (8 / 9) / 0.8
    kt_c = math.sqrt(2 * 1.380649e-23 * 300.15 / (top_ff * 1e-15)) / 0.8
    assert parameters["sampling_noise_v"] == pytest.approx(kt_c, rel=1e-3)


def test_agreement_of_case_logs():
    parameters = bench.fit(case_logs(), ideal_array(), "typ", 27.0)
    codes = bench.converter(parameters, noise=False).convert(parameters["static_levels_v"])
    assert bench.worst_difference(codes, parameters["static_codes"]) <= 1


@pytest.mark.parametrize("order", [1, -1])
def test_worst_difference_either_order(order):
    model, transistors = [510, 700, 12][::order], [512, 703, 12][::order]
    assert bench.worst_difference(model, transistors) == 3
    assert bench.worst_difference(transistors, model) == 3


@pytest.mark.parametrize("log, old, new", [
    ("offset", "offset_mv = 0.8", "offset_mv = below_ramp"),
    ("offset", "offset_mv = 0.8", ""),
    ("static", "code3 = 443", "code3 = 443.5"),
    ("static", "vref_delta9", "vref_deltax"),
    ("dac_plus", "top_hold", "top_held"),
    ("dac_minus", "vin_sampled", "vin_held"),
    ("noise", "noise_estimate_mv = 0.2", "noise_estimate_mv = nan"),
])
def test_garbled_or_missing_result_fails(log, old, new):
    logs = case_logs()
    assert old in logs[log]
    logs[log] = logs[log].replace(old, new)
    with pytest.raises(MeasureError):
        bench.fit(logs, ideal_array(), "typ", 27.0)


def test_unknown_capacitor_corner_fails():
    with pytest.raises(MeasureError):
        bench.fit(case_logs(), ideal_array(), "nokit", 27.0)


def test_missing_header_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "ideal_array.spice"))
    with pytest.raises(decks.RunError):
        decks.write(tmp_path, "deck", "title", "")


def test_failed_simulation_fails(tmp_path):
    deck = tmp_path / "broken.spice"
    deck.write_text("* broken deck\nr1 a 0 1k\nxmissing a 0 nosuchcell\n.op\n.end\n")
    with pytest.raises(decks.RunError):
        decks.run(deck)


def test_bench_without_netlist_exits_non_zero(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    assert bench.main() == 1


@pytest.mark.parametrize("line, fatal", [
    ("settle_error_lsb    =  1.09e-03", False),
    ("track_error_lsb = 0.2", False),
    ("Error: no such vector code_now", True),
    ("doAnalyses: TRAN:  Timestep too small; time = 1e-09", True),
    ("ngspice.c: Simulation(s) aborted", True),
])
def test_log_errors(line, fatal):
    assert bool(decks.FATAL.search(f"Circuit: * deck\n{line}\n")) == fatal
