"""Worst code error of the static bench against the ideal transfer."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from measure import (CODES, FULL_SCALE, MeasureError, as_code, ideal_code, main, read_log,  # noqa: E402
                     record_length, series)


def record(text):
    """Levels and codes of the record, as many of each as the deck states."""
    count = record_length(text, "levels_expected")
    return series(text, "level", count), [as_code(value) for value in series(text, "code", count)]


def static_errors(text):
    levels, codes = record(text)
    inside = [(level, code) for level, code in zip(levels, codes) if abs(level) < FULL_SCALE / 2]
    beyond = [(level, code) for level, code in zip(levels, codes) if abs(level) >= FULL_SCALE / 2]
    if not inside:
        raise MeasureError("no level inside the input range")
    result = {"max_error_lsb": max(abs(code - ideal_code(level)) for level, code in inside)}
    if beyond:
        # past full scale the code must clip, never fold back
        result["overrange_error_lsb"] = max(abs(code - (CODES - 1 if level > 0 else 0)) for level, code in beyond)
    return result


def table(folder):
    text = read_log(folder)
    levels, codes = record(text)
    print(f"{'input (V)':>10} {'code':>6} {'ideal':>6} {'error':>6}")
    for level, code in zip(levels, codes):
        ideal = ideal_code(level)
        print(f"{level:10.4f} {code:6d} {ideal:6d} {code - ideal:6d}")
    for name, value in static_errors(text).items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    if sys.argv[1:2] == ["--table"]:
        try:
            table(sys.argv[2])
        except (IndexError, MeasureError) as error:
            sys.exit(f"measure error: {error}")
    else:
        main(static_errors)
