"""ENOB of the dynamic record, and each comparator decision against the settled top-node difference before it."""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).parent))
from measure import BITS, LSB, MeasureError, main, named  # noqa: E402
from sine_enob import enob, record_codes  # noqa: E402

WAVEFORM = "dynamic_waveform.txt"
COLUMNS = ["time", "v(xadc.xcore.clkc)", "top_difference"]

# volts of top-node difference a volt of differential input; the model bench finds -0.82 to -0.84 over
# the corners, negative as the top nodes fall while the input rises, and only the size counts here
TOP_GAIN = 0.83

SETTLED_BEFORE_S = 0.15e-9
RESIDUE_FLOOR_LSB = 0.05

# a decision of 1 (cmpp high) is topn above topp; a record that mostly disagrees has its sign or its
# edges wrong, and is refused rather than turned round
AGREEMENT_FLOOR = 0.9


def read_waveform(path):
    """Time, clkc and topn - topp of the deck's wrdata file; a missing file, a wrong header or a garbled line fails."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    rows = path.read_text(errors="replace").splitlines()
    if not rows or rows[0].split() != COLUMNS:
        raise MeasureError(f"{path} does not start with the columns {' '.join(COLUMNS)}")
    values = []
    for number, row in enumerate(rows[1:], start=2):
        words = row.split()
        try:
            sample = [float(word) for word in words]
        except ValueError:
            sample = []
        if len(sample) != len(COLUMNS) or not all(math.isfinite(value) for value in sample):
            raise MeasureError(f"{path.name} line {number} is not {len(COLUMNS)} numbers: {row.strip()[:60]}")
        values.append(sample)
    if len(values) < 2:
        raise MeasureError(f"{path.name} holds {len(values)} time points")
    time, clkc, difference = np.array(values).T
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path.name} runs back in time at line {int(np.argmax(np.diff(time) < 0)) + 3}")
    return time, clkc, difference


def rising_edges(time, clock, threshold):
    """Times at which CLOCK rises through THRESHOLD, interpolated between time points."""
    crossing = np.flatnonzero((clock[:-1] < threshold) & (clock[1:] >= threshold))
    before, after = crossing, crossing + 1
    fraction = (threshold - clock[before]) / (clock[after] - clock[before])
    return time[before] + fraction * (time[after] - time[before])


def conversion_edges(edges, start, frame, count):
    """Evaluate edges of each recorded conversion, (count, BITS), in decision order.

    Conversion k is the frame from start + k frame, whose code the deck reads half a clock into the next
    frame; edges before the record or past its last frame belong to no recorded code."""
    frames = np.floor((edges - start) / frame).astype(int)
    recorded = (frames >= 0) & (frames < count)
    if np.count_nonzero(recorded) != count * BITS:
        raise MeasureError(f"{np.count_nonzero(recorded)} evaluate edges in the {count} recorded frames, "
                           f"{count * BITS} expected")
    per_frame = np.bincount(frames[recorded], minlength=count)
    uneven = np.flatnonzero(per_frame != BITS)
    if uneven.size:
        raise MeasureError(f"conversion {uneven[0]} has {per_frame[uneven[0]]} evaluate edges, {BITS} expected")
    return np.sort(edges[recorded]).reshape(count, BITS)


def decision_figures(text, codes, waveform):
    timing = named(text, ["record_start_ns", "frame_ns", "avdd_mean"])
    time, clkc, difference = read_waveform(waveform)

    edges = rising_edges(time, clkc, timing["avdd_mean"] / 2)
    edges = conversion_edges(edges, timing["record_start_ns"] * 1e-9, timing["frame_ns"] * 1e-9, len(codes))
    settled = edges - SETTLED_BEFORE_S
    if settled.min() < time[0]:
        raise MeasureError(f"{Path(waveform).name} starts after the first settled point")
    residue = np.interp(settled, time, difference) / TOP_GAIN / LSB

    # decision n of a conversion is bit BITS - 1 - n of its code
    shifts = np.arange(BITS - 1, -1, -1)
    decision = (np.array(codes)[:, None] >> shifts) & 1
    agrees = np.sign(residue) == 2 * decision - 1
    against = np.sign(residue) == 1 - 2 * decision

    agreement = np.count_nonzero(agrees) / agrees.size
    if agreement < AGREEMENT_FLOOR:
        raise MeasureError(f"only {agreement:.0%} of the decisions agree with the sign of topn - topp, "
                           f"{AGREEMENT_FLOOR:.0%} at least expected")
    wrong = np.abs(residue[against])
    return {
        "decision_sign_agreement": agreement,
        "decisions_against_residue": int(np.count_nonzero(wrong > RESIDUE_FLOOR_LSB)),
        "largest_wrong_residue_lsb": float(wrong.max()) if wrong.size else 0.0,
    }


def dynamic_figures(text, waveform):
    codes = record_codes(text)
    return {**enob(codes), **decision_figures(text, codes, waveform)}


def run_figures(text):
    return dynamic_figures(text, Path(os.environ["SIGNOFF_DIR"]) / WAVEFORM)


if __name__ == "__main__":
    main(run_figures)
