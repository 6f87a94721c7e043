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

FIGURE = re.compile(r"[ \t]*([A-Za-z_]\w*)[ \t]*=(.*)")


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


def lines(text):
    """(name, first word after the '=' or None) of each 'name = value' line, one figure a line."""
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            words = match[2].split()
            yield match[1], words[0] if words else None


def number(name, word):
    if word is None:
        raise MeasureError(f"{name} has no value on its line")
    try:
        value = float(word)
    except ValueError:
        raise MeasureError(f"{name} = {word} is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{name} = {word} is not finite")
    return value


def figures(text, prefix):
    """{index: value} of every 'PREFIXn = number' line; an empty or garbled number fails."""
    found = {}
    for name, word in lines(text):
        match = re.fullmatch(rf"{prefix}(\d+)", name)
        if match:
            found[int(match[1])] = number(name, word)
    return found


def named(text, names):
    """{name: value} of each 'name = number' line asked for; a missing, empty or garbled number fails."""
    wanted = set(names)
    found = {}
    for name, word in lines(text):
        if name in wanted:
            found[name] = number(name, word)
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{missing[0]} is missing from the log")
    return {name: found[name] for name in names}


def record_length(text, name):
    """Entries of the record as its deck states them in the figure NAME."""
    value = named(text, [name])[name]
    if value != round(value) or value < 1:
        raise MeasureError(f"{name} = {value:g} is not a count")
    return int(value)


def series(text, prefix, count):
    """PREFIX0 .. PREFIX(count - 1), each present, and no index beyond them."""
    found = figures(text, prefix)
    missing = [index for index in range(count) if index not in found]
    if missing:
        raise MeasureError(f"{prefix}{missing[0]} is missing from the log, {len(found)} of {count} found")
    beyond = sorted(index for index in found if index >= count)
    if beyond:
        raise MeasureError(f"{prefix}{beyond[0]} is beyond the {count} entries the deck states")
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
