"""Top-node capacitances of the extracted split array and the bridges that they imply.

B1 = C_X1/7 - C_TX1, where C_X1 is everything on X1 except B1, the T-X1 coupling and
the X2 branch, plus that branch as seen through B2. B2 = C_X2/7 - C_X1X2 alike.
C_pX1 is the part of C_X1 that is not a capacitor unit: wiring and the top-node switches.
"""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parents[1] / "xschem"))
from split_dac import SWITCH_X, mim  # noqa: E402

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18, "k": 1e3}


class NetlistError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumak])?[a-z]*", text.lower())
    if not match:
        raise NetlistError(f"not a number: {text}")
    scale = 1e6 if match.group(2) == "meg" else SUFFIX.get(match.group(2), 1.0)
    return float(match.group(1)) * scale


def read_lines(path, seen=None):
    seen = set() if seen is None else seen
    path = Path(path)
    if path in seen:
        return []
    seen.add(path)
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
            continue
        words = line.split()
        if words and words[0].lower() in (".include", ".inc"):
            lines += read_lines(path.parent / words[1].strip("'\""), seen)
            continue
        lines.append(line)
    return lines


def split_dac_elements(lines):
    """Wiring capacitors {(a, b): fF} and MIM devices [(top, bottom, fF)] of split_dac."""
    inside = False
    found = False
    wires = {}
    mims = []
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = words[1] == "split_dac"
            found = found or inside
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside:
            continue
        if head.startswith("c"):
            if len(words) < 4:
                raise NetlistError(f"short capacitor line: {line}")
            key = tuple(sorted((words[1], words[2])))
            wires[key] = wires.get(key, 0.0) + number(words[3]) / 1e-15
        elif head.startswith("x") and "cap_cmim" in words:
            values = dict(word.split("=", 1) for word in words if "=" in word)
            if "w" not in values or "l" not in values:
                raise NetlistError(f"cap_cmim without w or l: {line}")
            w = number(values["w"]) / 1e-6
            l = number(values["l"]) / 1e-6
            mims.append((words[1], words[2], mim(w, l)))
    if not found:
        raise NetlistError("no subcircuit split_dac")
    if not mims:
        raise NetlistError("split_dac has no cap_cmim")
    return wires, mims


def coupling(wires, a, b):
    return wires.get(tuple(sorted((a, b))), 0.0)


def wiring_except(wires, node, others):
    return sum(value for (a, b), value in wires.items()
               if node in (a, b) and a != b and not ({a, b} & set(others)))


def side_figures(wires, mims, side):
    top, x1, x2 = f"top{side}", f"x1{side}", f"x2{side}"
    units_x1 = [c for t, b, c in mims if t == x1 and b not in (top, x2)]
    units_x2 = [c for t, b, c in mims if t == x2 and b != x1]
    bridge1 = [c for t, b, c in mims if t == x1 and b == top]
    bridge2 = [c for t, b, c in mims if t == x1 and b == x2]
    if len(units_x1) != 7 or len(units_x2) != 8 or len(bridge1) != 1 or len(bridge2) != 1:
        raise NetlistError(f"side {side}: {len(units_x1)} units on x1, {len(units_x2)} on x2, "
                           f"{len(bridge1)} b1, {len(bridge2)} b2; expected 7, 8, 1, 1")

    c_x1x2 = coupling(wires, x1, x2)
    c_tx1 = coupling(wires, top, x1)
    c_px2 = wiring_except(wires, x2, (x1,)) + SWITCH_X
    c_x2 = sum(units_x2) + c_px2
    b2 = c_x2 / 7 - c_x1x2

    branch = (bridge2[0] + c_x1x2) * c_x2 / (bridge2[0] + c_x1x2 + c_x2)
    c_px1 = wiring_except(wires, x1, (top, x2)) + SWITCH_X
    c_x1 = sum(units_x1) + c_px1 + branch
    b1 = c_x1 / 7 - c_tx1
    return {
        "c_x1_ff": c_x1, "c_px1_ff": c_px1, "c_tx1_ff": c_tx1,
        "c_x2_ff": c_x2, "c_px2_ff": c_px2, "c_x1x2_ff": c_x1x2,
        "b1_ff": b1, "b2_ff": b2,
        "b1_error_ff": abs(bridge1[0] - b1), "b2_error_ff": abs(bridge2[0] - b2),
    }


def figures(text_lines):
    """Each figure as the larger of the two sides."""
    wires, mims = split_dac_elements(text_lines)
    sides = [side_figures(wires, mims, side) for side in ("p", "n")]
    return {name: max(side[name] for side in sides) for name in sides[0]}


def main():
    path = os.environ.get("SIGNOFF_NETLIST") or (sys.argv[1] if len(sys.argv) > 1 else "")
    if not path or not Path(path).is_file():
        print(f"array_caps: no netlist ({path or 'SIGNOFF_NETLIST unset'})", file=sys.stderr)
        return 1
    try:
        values = figures(read_lines(path))
    except NetlistError as error:
        print(f"array_caps: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
