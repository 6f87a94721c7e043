"""Model bench: block runs at the corner, the fit, and the model's figures."""

import json
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import decks  # noqa: E402
import sar  # noqa: E402
from array_caps import NetlistError, read_lines  # noqa: E402
from measure import LSB, MeasureError, as_code, figures, named, record_length, series  # noqa: E402

ROOT = decks.ROOT
DRAWS = 30
RECORD = 4096


def values(text, names):
    """Named figures of a block log, each present and finite."""
    found = named(text, names)
    for name, value in found.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} = {value} is not finite")
    return found


# the real comparator, held in reset, in place of the deck's load estimate; its tail is off,
# because with the tail on in reset the pair's input capacitance follows the residue, which no
# decision sees
COMPARATOR = """xen comp_en digital_source vhigh={vdd} delay=0 width=1 period=2
vclk clk 0 0
vsample sample 0 0
vtail_off tail_off 0 0
xclockgen avdd avss clk comp_en sample clkc s_top_idle s_in_idle clockgen
xw_clkc clkc avss cparasitic c=15f
xcmp avdd avss clkc topn topp cmpp cmpn tail_off comparator
xcmp_buf cmp cmpp dvdd avss sg13g2_buf_1
xcmpn_load cmpn_load cmpn dvdd avss sg13g2_buf_1
"""


def dac_deck(differential):
    text = decks.body(ROOT / "bench/dac_dnl.spice")
    text = decks.replace(text, "xcomp_p topp avss cparasitic c=10f\nxcomp_n topn avss cparasitic c=10f\n", COMPARATOR)
    text = decks.replace(text, "vinp_source vinp_board 0 0.8", f"vinp_source vinp_board 0 {0.5 + differential / 2:g}")
    text = decks.replace(text, "vinn_source vinn_board 0 0.2", f"vinn_source vinn_board 0 {0.5 - differential / 2:g}")
    return text


def block_runs(folder):
    """Each block deck once at this corner; {name: log text}."""
    jobs = {
        "noise": ("comparator noise estimate", decks.body(ROOT / "bench/comparator_noise.spice")),
        "offset": ("comparator offset", decks.body(ROOT / "bench/comparator_offset.spice")),
        "dac_plus": ("split_dac weights after sampling +0.6 V", dac_deck(0.6)),
        "dac_minus": ("split_dac weights after sampling -0.6 V", dac_deck(-0.6)),
        "settle": ("split_dac settling and tracking", decks.body(ROOT / "bench/dac_settle.spice")),
        "static": ("whole circuit at the eight static levels", decks.body(ROOT / "model/static_levels.spice")),
    }
    logs = {}
    for name, (title, text) in jobs.items():
        logs[name] = decks.run(decks.write(folder, name, f"sabsar model: {title}", text))
    return logs


def fit(logs, array, cap_corner, temp_c):
    """Model parameters of the corner from the block logs."""
    if cap_corner not in sar.AREA_FF:
        raise MeasureError(f"unknown capacitor corner {cap_corner}")
    area_ff = sar.AREA_FF[cap_corner]

    # top step per volt of input and the pedestal left by sampling
    needed = ["top_hold", "vin_sampled"] + [f"w{k}" for k in range(9)]
    plus, minus = values(logs["dac_plus"], needed), values(logs["dac_minus"], needed)
    gain = (plus["top_hold"] - minus["top_hold"]) / (plus["vin_sampled"] - minus["vin_sampled"])
    if gain >= 0:
        raise MeasureError(f"top step per input volt is {gain:.4g}; the top nodes must fall as the input rises")
    pedestal = (plus["top_hold"] + minus["top_hold"]) / 2 - gain * (plus["vin_sampled"] + minus["vin_sampled"]) / 2
    superposition = [plus[f"w{k}"] / -gain / LSB for k in range(9)]

    # the comparator takes topn on its positive input
    offset = values(logs["offset"], ["offset_mv"])["offset_mv"] / 1e3
    noise = values(logs["noise"], ["noise_estimate_mv", "integration_ns"])
    settle = values(logs["settle"], ["settle_error_lsb", "track_error_lsb"])

    weights = sar.weights_lsb(array, area_ff)
    # capacitance of T with the comparator's input, from the array alone scaled to the measured gain
    unloaded = [sar.top_gains(array, side, area_ff) for side in sar.SIDES]
    sampled = sum(side[group] for side in unloaded for group in sar.INPUT_GROUPS) / 2
    top_ff = sum(side["total_ff"] for side in unloaded) / 2 * sampled / abs(gain)
    kelvin = temp_c + 273.15

    # weight settling from the msb legs, scaled to the others by their drawn time constants
    msb_error = settle["settle_error_lsb"] / 256
    if msb_error > 0:
        tau_msb = sar.SETTLE_NS / -math.log(msb_error)
        settle_error = [math.exp(-sar.SETTLE_NS / (tau_msb * sar.TAU_RATIO[k])) for k in range(9)]
    else:
        tau_msb, settle_error = 0.0, [0.0] * 9

    # static run: levels, codes and vref at each decision
    count = record_length(logs["static"], "levels_expected")
    levels = series(logs["static"], "level", count)
    codes = [as_code(value) for value in series(logs["static"], "code", count)]
    deltas = figures(logs["static"], "vref_delta")
    missing = [cycle for cycle in range(4, 14) if cycle not in deltas]
    if missing:
        raise MeasureError(f"vref_delta{missing[0]} is missing from the log")
    vref_board = values(logs["static"], ["vref_board"])["vref_board"]

    return {
        "cap_corner": cap_corner,
        "temp_c": temp_c,
        "area_ff_um2": area_ff,
        "array": array.to_json(),
        "weights_lsb": list(weights),
        "weights_superposition_lsb": superposition,
        "top_gain": gain,
        "pedestal_v": pedestal,
        "comparator_offset_v": offset,
        "shift_v": (pedestal + offset) / gain,
        "comparator_noise_top_v": noise["noise_estimate_mv"] / 1e3,
        "comparator_integration_ns": noise["integration_ns"],
        "comparator_noise_v": noise["noise_estimate_mv"] / 1e3 / abs(gain),
        "top_capacitance_ff": top_ff,
        "sampling_noise_v": math.sqrt(2 * sar.BOLTZMANN * kelvin / (top_ff * 1e-15)) / abs(gain),
        "settle_error_msb_lsb": settle["settle_error_lsb"],
        "tau_msb_ns": tau_msb,
        "settle_error": settle_error,
        "track_error_lsb": settle["track_error_lsb"],
        "track_error": settle["track_error_lsb"] / 1024,
        "vref_board_v": vref_board,
        "vref_error": [deltas[cycle] / vref_board for cycle in range(4, 14)],
        "static_levels_v": levels,
        "static_codes": codes,
    }


def converter(parameters, weights=None, noise=True):
    return sar.Converter(
        weights=np.asarray(parameters["weights_lsb"] if weights is None else weights),
        shift_v=parameters["shift_v"],
        comparator_noise_v=parameters["comparator_noise_v"] if noise else 0.0,
        sampling_noise_v=parameters["sampling_noise_v"] if noise else 0.0,
        settle_error=np.asarray(parameters["settle_error"]),
        track_error=parameters["track_error"],

        vref_error=np.asarray(parameters["vref_error"]),
    )


def draws(parameters, count=DRAWS):
    """Weights of each fixed-seed mismatch draw of the array."""
    array = sar.Array.from_json(parameters["array"])
    scales = sar.mismatch_scales(array, count)
    return [sar.weights_lsb(array, parameters["area_ff_um2"], scale) for scale in scales]


def worst_difference(model_codes, codes):
    if len(model_codes) != len(codes):
        raise MeasureError(f"{len(model_codes)} model codes against {len(codes)} transistor codes")
    return int(np.max(np.abs(np.asarray(model_codes) - np.asarray(codes))))


def model_figures(parameters):
    inputs, frequency = sar.tone(RECORD)
    enobs, dnl_max, inl_max = [], [], []
    for index, weights in enumerate(draws(parameters)):
        codes = converter(parameters, weights).convert(inputs, seed=index + 1)
        enobs.append(sar.enob(codes))
        dnl, inl = sar.linearity(weights)
        dnl_max.append(np.abs(dnl).max())
        inl_max.append(np.abs(inl).max())

    nominal = converter(parameters, noise=False)
    levels = np.asarray(parameters["static_levels_v"])
    model_codes = nominal.convert(levels)
    agreement = worst_difference(model_codes, parameters["static_codes"])

    return {
        "enob_bits": min(enobs),
        "enob_median_bits": float(np.median(enobs)),
        "tone_mhz": frequency / 1e6,
        "agreement_lsb": agreement,
        "max_dnl_lsb": max(dnl_max),
        "max_inl_lsb": max(inl_max),
        "comparator_noise_mv": parameters["comparator_noise_v"] * 1e3,
        "sampling_noise_mv": parameters["sampling_noise_v"] * 1e3,
        "offset_lsb": parameters["shift_v"] / LSB,
        "weight_check_lsb": max(abs(a - b) for a, b in zip(parameters["weights_lsb"],
                                                           parameters["weights_superposition_lsb"])),
    }, [int(code) for code in model_codes]


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        netlist = os.environ["SIGNOFF_NETLIST"]
        cap_corner = os.environ.get("SIGNOFF_CAP", "typ")
        temp_c = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        print(f"model: signoff environment incomplete: {error}", file=sys.stderr)
        return 1
    try:
        array = sar.Array.from_netlist(read_lines(netlist))
        logs = block_runs(folder)
        parameters = fit(logs, array, cap_corner, temp_c)
        parameters["corner"] = os.environ.get("SIGNOFF_CORNER", "")
        values, model_codes = model_figures(parameters)
        parameters["model_codes"] = model_codes
        parameters["figures"] = values
        (folder / "model.json").write_text(json.dumps(parameters, indent=1))
    except (decks.RunError, MeasureError, NetlistError, OSError, np.linalg.LinAlgError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for level, code, model_code in zip(parameters["static_levels_v"], parameters["static_codes"], model_codes):
        print(f"# {level:9.5f} V  transistors {code:4d}  model {model_code:4d}")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
