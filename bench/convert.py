#!/usr/bin/env python3
"""Converts DC levels on transistors, one level a signoff sim run on the free cores, and prints
each code as its run lands."""

import argparse
import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from measure import FULL_SCALE, MeasureError, as_code, ideal_code  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/sabsar.toml"

# the eight static levels inside the input range
LEVELS = [-0.9375, -0.669643, -0.401786, -0.133929, 0.133929, 0.401786, 0.669643, 0.9375]

RESULT = re.compile(r"^convert (\S+) level=(\S+): (.*)$")


class ConvertError(Exception):
    pass


def corners(config=ROOT / CONFIG):
    """Corner names of the configuration and the files that it includes."""
    names, pending = [], [Path(config)]
    while pending:
        path = pending.pop()
        data = tomllib.loads(path.read_text())
        names += [corner["name"] for corner in data.get("corner", [])]
        included = data.get("include", [])
        pending += [ROOT / item for item in ([included] if isinstance(included, str) else included)]
    return names


def levels(words):
    """Levels in volts of differential input; each must lie inside the input range."""
    values = []
    for word in words:
        try:
            value = float(word)
        except ValueError:
            raise ConvertError(f"level {word!r} is not a number in volts") from None
        if not -FULL_SCALE / 2 <= value < FULL_SCALE / 2:
            raise ConvertError(f"level {word} V is outside the input range of -1 to +1 V")
        values.append(value)
    if not values:
        raise ConvertError("no level to convert")
    return values


def result(line):
    """(level, code) of a run's result line, or None for any other line."""
    match = RESULT.match(line)
    if not match:
        return None
    figures = dict(item.split("=", 1) for item in match[3].split(", ") if "=" in item)
    if "code0" not in figures:
        raise ConvertError(f"level {match[2]}: {match[3]}")
    try:
        return float(match[2]), as_code(float(figures["code0"]))
    except (ValueError, MeasureError) as error:
        raise ConvertError(f"level {match[2]}: {error}") from None


def row(level, code, elapsed):
    ideal = ideal_code(level)
    return f"{level:>10.6f} {code:>6d} {ideal:>6d} {code - ideal:>+6d} {elapsed:>8.1f}"


def main():
    parser = argparse.ArgumentParser(description="convert DC levels on transistors")
    parser.add_argument("levels", nargs="*", help="levels in volts of differential input")
    parser.add_argument("--corner", default="typical")
    parser.add_argument("-j", "--cores", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--out", default="build/convert")
    args = parser.parse_args()
    try:
        values = levels(args.levels) if args.levels else LEVELS
        known = corners()
        if args.corner not in known:
            raise ConvertError(f"unknown corner {args.corner}; the corners are {', '.join(known)}")
    except ConvertError as error:
        print(f"convert: {error}", file=sys.stderr)
        return 2

    print(f"{'input (V)':>10} {'code':>6} {'ideal':>6} {'error':>6} {'seconds':>8}", flush=True)
    start = time.monotonic()

    def convert(index, value):
        command = [os.environ.get("SIGNOFF", "signoff"), "sim", CONFIG, "convert", "--corner", args.corner,
                   "--at", f"level={value:g}", "-j", "1", "--out", f"{args.out}/level{index}"]
        return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)

    failures = 0
    with ThreadPoolExecutor(max_workers=max(1, min(args.cores, len(values)))) as pool:
        runs = {pool.submit(convert, index, value): value for index, value in enumerate(values)}
        for run in as_completed(runs):
            process = run.result()
            found = None
            try:
                for line in process.stdout.splitlines():
                    found = result(line) or found
                if found is None:
                    raise ConvertError(f"level {runs[run]:g}: no code in the output of signoff sim")
            except ConvertError as error:
                print(f"convert: {error}", flush=True)
                failures += 1
                continue
            if process.returncode:
                print(f"convert: level {runs[run]:g}: signoff sim exited with {process.returncode}", flush=True)
                failures += 1
                continue
            print(row(*found, time.monotonic() - start), flush=True)
    if failures:
        print(f"convert: {len(values) - failures} of {len(values)} levels converted; logs in {args.out}",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
