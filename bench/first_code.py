"""Error of the first code after wake against the ideal transfer."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from measure import as_code, ideal_code, main, record_length, series  # noqa: E402


def first_code_error(text):
    count = record_length(text, "levels_expected")
    level = series(text, "level", count)[0]
    code = as_code(series(text, "code", count)[0])
    return {"first_code_error_lsb": abs(code - ideal_code(level))}


if __name__ == "__main__":
    main(first_code_error)
