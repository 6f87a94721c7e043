"""Carry DNL of the converter from the split_dac weights that dac_dnl.spice prints.

With VM-based switching the decision for code bit m compares the input against
sum over j > m of (2 c_j - 1) W_(j-1), so each transition level is a signed sum
of the nine measured weights, normalised to input LSB through the input weight.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from measure import BITS, CODES, LSB, MeasureError, main, named  # noqa: E402

NEEDED = [f"w{k}" for k in range(9)] + ["win", "vin_sampled", "carry_mid"]


def read_figures(text):
    values = named(text, NEEDED)
    if values["win"] == 0:
        raise MeasureError("win is zero")
    return values


def scale_to_lsb(values):
    """Volts of differential top step to input LSB, signed so that W_8 is positive."""
    scale = values["vin_sampled"] / values["win"] / LSB
    if values["w8"] * scale < 0:
        scale = -scale
    return scale


def transition_levels(weights):
    """T[c], the input level of the transition into code c, for c = 1 .. 1023."""
    levels = [0.0] * CODES
    for code in range(1, CODES):
        lowest = (code & -code).bit_length() - 1
        levels[code] = sum((2 * ((code >> j) & 1) - 1) * weights[j - 1]
                           for j in range(lowest + 1, BITS))
    return levels


def dnl(levels):
    """DNL[c] for c = 1 .. 1022 against the average code width, and that width."""
    width = (levels[CODES - 1] - levels[1]) / (CODES - 2)
    return {code: (levels[code + 1] - levels[code]) / width - 1 for code in range(1, CODES - 1)}, width


def analyse(values):
    scale = scale_to_lsb(values)
    weights = [values[f"w{k}"] * scale for k in range(9)]
    errors, width = dnl(transition_levels(weights))
    carries = [code for code in errors if code % 8 == 0]
    carry_mid = values["carry_mid"] * scale / width - 1
    return {
        "max_carry_dnl_lsb": max(abs(errors[code]) for code in carries),
        "max_dnl_lsb": max(abs(value) for value in errors.values()),
        "carry_mid_check_lsb": carry_mid,
        "carry_mid_error_lsb": abs(carry_mid),
        "mean_code_width_lsb": width,
    }


if __name__ == "__main__":
    main(lambda text: analyse(read_figures(text)))
