"""Writes doc/datasheet_tables.rst from the values that a signoff run left under build/signoff."""

import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).parents[1]
CORNERS = ("typical", "slow_cold", "fast_hot")

# benches that simulate one or more drawn blocks from their extraction
EXTRACTED = {"static", "dynamic", "wake", "powerdown", "powerdown_cells", "dac_dnl", "dac_settle", "array_caps",
             "comparator", "comparator_edge", "comparator_kickback", "comparator_offset", "decision_chain",
             "clockgen", "bootstrap_turn_off"}
SOURCE = {"model": "model", "logic": "Icarus", "flow": "routed netlist"}


class RunError(Exception):
    pass


def rows_of(config):
    """[[spec]] rows of a configuration and the files that it includes, in order."""
    data = tomllib.loads(config.read_text())
    rows = []
    if "include" in data:
        rows += rows_of(ROOT / data["include"])
    return rows + data.get("spec", [])


def read_values(path):
    """{row: {where: value}} from a values.csv; a value that is not a number fails."""
    if not path.is_file():
        raise RunError(f"no values file {path}")
    values = {}
    with path.open() as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise RunError(f"{path} lacks the columns row, where and value")
        for record in reader:
            if record["value"] == "":
                continue
            try:
                number = float(record["value"])
            except ValueError:
                raise RunError(f"{path}: not a number for {record['row']}: {record['value']}") from None
            values.setdefault(record["row"], {})[record["where"]] = number
    return values


def corner_of(where):
    return where.split(" sample ")[0]


def worst(row, found):
    """The worst value and where it was, by the row's bound."""
    if not found:
        return None, None
    pick = max if "max" in row else min
    where = pick(found, key=found.get)
    return found[where], where


def margin(row, value):
    if value is None:
        return None
    if "max" in row:
        return row["max"] - value
    return value - row["min"]


def number(value):
    if value is None:
        return ""
    if value == 0 or 0.01 <= abs(value) < 1e4:
        return f"{value:.4g}"
    return f"{value:.3g}"


def source(row):
    bench = row["figure"].split(".")[0]
    if bench in SOURCE:
        return SOURCE[bench]
    return "transistors, drawn blocks extracted" if bench in EXTRACTED else "schematic"


def row_table(config, values):
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - row", "     - limit", *[f"     - {corner}" for corner in CORNERS],
             "     - margin", "     - source"]
    for row in rows_of(config):
        if row.get("stretch"):
            continue
        found = values.get(row["name"], {})
        unit = row.get("unit", "")
        bound = f"<= {number(row['max'])}" if "max" in row else f">= {number(row['min'])}"
        cells = []
        for corner in CORNERS:
            at_corner = {where: value for where, value in found.items() if corner_of(where) == corner}
            value, where = worst(row, at_corner)
            if value is None:
                cells.append("not measured" if corner in row.get("corners", CORNERS) else "not run")
            elif len(at_corner) > 1:
                cells.append(f"{number(value)} (worst of {len(at_corner)})")
            else:
                cells.append(number(value))
        value, _ = worst(row, found)
        lines += [f"   * - {row['name']}", f"     - {bound} {unit}".rstrip(),
                  *[f"     - {cell}" for cell in cells],
                  f"     - {number(margin(row, value))}" if value is not None else "     - not measured",
                  f"     - {source(row)}"]
    return lines


FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


def run_figures(run_log, names):
    """Named 'name = number' lines of a run log; every name must be there."""
    if not run_log.is_file():
        raise RunError(f"no run log {run_log}")
    found = {}
    for line in run_log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise RunError(f"{run_log} lacks {', '.join(missing)}")
    return found


def current_table(spec_dir):
    names = ("avdd_current_ua", "dvdd_current_ua", "vref_current_ua")
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - corner", "     - AVDD (uA)", "     - DVDD (uA)", "     - VREF (uA)"]
    for corner in CORNERS:
        found = run_figures(spec_dir / "static" / corner / "run.log", names)
        lines += [f"   * - {corner}", *[f"     - {found[name]:.1f}" for name in names]]
    return lines


def block_tables(build):
    """Rows of the configurations of the other drawn blocks, each from its own run."""
    lines = []
    for block in ("comparator", "bootstrap", "clockgen"):
        values = read_values(build / "signoff" / block / "spec" / "values.csv")
        title = f"Rows of signoff/{block}.toml"
        lines += [title, "^" * len(title), "", *row_table(ROOT / "signoff" / f"{block}.toml", values), ""]
    return lines


def main():
    build = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build"
    run = sys.argv[2] if len(sys.argv) > 2 else "the last whole signoff run in build/signoff"
    out = ROOT / "doc" / "datasheet_tables.rst"
    try:
        spec_dir = build / "signoff" / "sabsar" / "spec"
        values = read_values(spec_dir / "values.csv")
        array_values = read_values(build / "signoff" / "split_dac" / "spec" / "values.csv")
        text = [f".. generated by doc/datasheet_tables.py from the values of {run}; do not edit", "",
                "Rows at each corner", "===================", "",
                f"Generated by doc/datasheet_tables.py from the values of {run}. A row with several samples "
                "shows the worst, and the margin is that of the worst corner.", "",
                ".. _rows:", "", "Rows of signoff/sabsar.toml", "^^^^^^^^^^^^^^^^^^^^^^^^^^^^", "",
                *row_table(ROOT / "signoff" / "sabsar.toml", values), "",
                "Rows of signoff/split_dac.toml", "^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^", "",
                *row_table(ROOT / "signoff" / "split_dac.toml", array_values), "",
                *block_tables(build),
                ".. _currents:", "", "Supply currents while converting", "^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^", "",
                *current_table(spec_dir), ""]
    except (RunError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet_tables: {error}", file=sys.stderr)
        return 1
    out.write_text("\n".join(text))
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
