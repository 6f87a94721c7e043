"""Shared pieces of the converter's measurement scripts."""

import math
import os
import re
import sys
from pathlib import Path

BITS = 10
CODES = 1 << BITS
FULL_SCALE = 2.0
LSB = FULL_SCALE / CODES

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)", re.M)


class MeasureError(Exception):
    pass


def ideal_code(volts):
    """Code of the ideal transfer: transitions at whole LSBs of differential input, code 512 from 0 V."""
    return min(CODES - 1, max(0, math.floor(volts / LSB) + CODES // 2))


def read_log(folder=None):
    folder = folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    path = Path(folder) / "run.log"
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    return path.read_text(errors="replace")


def figures(text, prefix):
    """{index: value} of every 'PREFIXn = number' line; a garbled number fails."""
    found = {}
    for name, word in FIGURE.findall(text):
        match = re.fullmatch(rf"{prefix}(\d+)", name)
        if not match:
            continue
        try:
            value = float(word)
        except ValueError:
            raise MeasureError(f"{name} = {word} is not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{name} = {word} is not finite")
        found[int(match[1])] = value
    return found


def named(text, names):
    """{name: value} of each 'name = number' line asked for; a missing name or a garbled number fails."""
    found = dict(FIGURE.findall(text))
    values = {}
    for name in names:
        if name not in found:
            raise MeasureError(f"{name} is missing from the log")
        try:
            values[name] = float(found[name])
        except ValueError:
            raise MeasureError(f"{name} = {found[name]} is not a number") from None
    return values


def series(text, prefix, count=None):
    """Values of PREFIX0, PREFIX1, ... with no index missing."""
    found = figures(text, prefix)
    if not found:
        raise MeasureError(f"no {prefix}N figures in the log")
    count = count or max(found) + 1
    missing = [index for index in range(count) if index not in found]
    if missing:
        raise MeasureError(f"{prefix}{missing[0]} is missing from the log")
    return [found[index] for index in range(count)]


def as_code(value):
    code = round(value)
    if abs(value - code) > 0.01 or not 0 <= code < CODES:
        raise MeasureError(f"{value} is not a {BITS}-bit code")
    return code


def main(function):
    try:
        for name, value in function(read_log()).items():
            print(f"{name} = {value:.6g}")
    except MeasureError as error:
        print(f"measure error: {error}", file=sys.stderr)
        sys.exit(1)
