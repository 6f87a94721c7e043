"""Parasitics of one extracted cap_cmim unit with a wire under it.

The top plate must carry only its small fringe: at most 2% of the unit's own capacitance to
everything but its bottom plate, and less than a tenth of the bottom plate's coupling to the wire,
which the bottom plate shields.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from array_caps import NetlistError, mim, number, read_lines  # noqa: E402

TOP_SHARE = 0.02
SHIELD = 0.1


def unit_figures(lines, wire="wire"):
    units = []
    couplings = {}
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*") or words[0].startswith("."):
            continue
        head = words[0].lower()
        if head.startswith("x") and "cap_cmim" in words:
            values = dict(word.split("=", 1) for word in words if "=" in word)
            if "w" not in values or "l" not in values:
                raise NetlistError(f"cap_cmim without w or l: {line}")
            units.append((words[1], words[2], mim(number(values["w"]) / 1e-6, number(values["l"]) / 1e-6)))
        elif head.startswith("c"):
            if len(words) < 4:
                raise NetlistError(f"short capacitor line: {line}")
            key = frozenset((words[1], words[2]))
            couplings[key] = couplings.get(key, 0.0) + number(words[3]) / 1e-15
    if len(units) != 1:
        raise NetlistError(f"expected one cap_cmim, found {len(units)}")
    top, bottom, unit = units[0]
    nodes = {node for key in couplings for node in key}
    if wire not in nodes:
        raise NetlistError(f"no capacitance on the wire net {wire}")
    top_parasitic = sum(value for key, value in couplings.items() if top in key and bottom not in key)
    return {
        "unit_ff": unit,
        "top_parasitic_ff": top_parasitic,
        "top_wire_ff": couplings.get(frozenset((top, wire)), 0.0),
        "bottom_wire_ff": couplings.get(frozenset((bottom, wire)), 0.0),
    }


def judge(values):
    misses = []
    if values["top_parasitic_ff"] > TOP_SHARE * values["unit_ff"]:
        misses.append(f"top plate parasitic {values['top_parasitic_ff']:.3f} fF above "
                      f"{TOP_SHARE:.0%} of the unit")
    if values["top_wire_ff"] >= SHIELD * values["bottom_wire_ff"]:
        misses.append(f"top plate to wire {values['top_wire_ff']:.3f} fF, not shielded by the bottom "
                      f"plate ({values['bottom_wire_ff']:.3f} fF)")
    return misses


def main():
    if len(sys.argv) != 2 or not Path(sys.argv[1]).is_file():
        print("unit_fringe: give the extracted netlist of the unit", file=sys.stderr)
        return 1
    try:
        values = unit_figures(read_lines(sys.argv[1]))
    except NetlistError as error:
        print(f"unit_fringe: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4g}")
    misses = judge(values)
    for miss in misses:
        print(f"unit_fringe: {miss}", file=sys.stderr)
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
