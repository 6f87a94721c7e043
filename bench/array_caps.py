"""Capacitance network of the extracted split array: the weights that it gives, the bridges
that make them binary, and the difference between its sides.

A weight is the top-node step of one bottom-plate group, solved by charge conservation on the
three floating nodes T, X1 and X2 of a side, against the step of the input leaving the msb
groups and cs. The off switches on X1 and X2 load them by SWITCH_X each.
"""

import math
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

sys.path[:0] = [str(Path(__file__).resolve().parent), str(Path(__file__).resolve().parents[1] / "xschem")]
from carry_dnl import dnl, transition_levels  # noqa: E402
from measure import LSB  # noqa: E402
from split_dac import B1_L, B1_W, B2_L, B2_W, CAREA, CEDGE, SWITCH_X, mim  # noqa: E402

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18, "k": 1e3}

# cap_cmim from the kit (cornerCAP.lib): area capacitance in fF/um2 at each capacitor corner
AREA_FF = {"typ": CAREA, "wcs": 1.65, "bcs": 1.35}
EDGE_FF = CEDGE

# bottom-plate group of each weight; the input is sampled on the msb groups and cs
GROUPS = {8: "b8", 7: "b7", 6: "b6", 5: "b5", 4: "b4", 3: "b3", 2: "b2", 1: "b1", 0: "b0"}
INPUT_GROUPS = ("b8", "b7", "b6", "bs")
SIDES = ("p", "n")

# largest step of a net that the top nodes meet during a conversion: the controls at dvdd of
# fast_hot; a full-scale input step is 1 V
STEP_V = 1.32

# groups of each sub-array, msb first
SUB_ARRAYS = ((8, 7, 6), (5, 4, 3), (2, 1, 0))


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


@dataclass
class Capacitor:
    plus: str
    minus: str
    width_um: float
    length_um: float

    def value_ff(self, area_ff, scale=1.0):
        return mim(self.width_um, self.length_um, area_ff) * scale


@dataclass
class Array:
    """Capacitors and wiring of split_dac, as extracted."""
    capacitors: list
    wires: dict = field(default_factory=dict)

    @classmethod
    def from_netlist(cls, lines):
        inside = found = False
        capacitors, wires = [], {}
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
            if not inside:
                continue
            if head.startswith("c"):
                if len(words) < 4:
                    raise NetlistError(f"short capacitor line: {line}")
                key = tuple(sorted(words[1:3]))
                wires[key] = wires.get(key, 0.0) + number(words[3]) / 1e-15
            elif head.startswith("x") and "cap_cmim" in words:
                values = dict(word.split("=", 1) for word in words if "=" in word)
                if "w" not in values or "l" not in values:
                    raise NetlistError(f"cap_cmim without w or l: {line}")
                capacitors.append(Capacitor(words[1], words[2], number(values["w"]) / 1e-6,
                                            number(values["l"]) / 1e-6))
        if not found:
            raise NetlistError("no subcircuit split_dac")
        array = cls(capacitors, wires)
        for side in SIDES:
            for group in list(GROUPS.values()) + ["bs"]:
                if not any(cap.minus == group + side for cap in capacitors):
                    raise NetlistError(f"no capacitor on {group}{side}")
            for name in ("b1", "b2"):
                count = sum(1 for cap in capacitors if array.bridge(cap, side) == name)
                if count != 1:
                    raise NetlistError(f"{count} capacitors for bridge {name} on side {side}, expected 1")
        return array

    @staticmethod
    def bridge(capacitor, side):
        """'b1' or 'b2' where the capacitor is that bridge of the side."""
        pair = (capacitor.plus, capacitor.minus)
        return {(f"x1{side}", f"top{side}"): "b1", (f"x1{side}", f"x2{side}"): "b2"}.get(pair)

    def to_json(self):
        return {"capacitors": [[c.plus, c.minus, c.width_um, c.length_um] for c in self.capacitors],
                "wires": [[a, b, value] for (a, b), value in self.wires.items()]}

    @classmethod
    def from_json(cls, data):
        return cls([Capacitor(*item) for item in data["capacitors"]],
                   {(a, b): value for a, b, value in data["wires"]})


def network(array, side, area_ff, scales=None, load_ff=0.0, x_load_ff=SWITCH_X, bridges=None):
    """Capacitance matrix of T, X1 and X2 of one side, and the charge that one volt on each
    other net puts on them."""
    nodes = [f"top{side}", f"x1{side}", f"x2{side}"]
    elements = []
    for i, capacitor in enumerate(array.capacitors):
        name = array.bridge(capacitor, side)
        if bridges and name in bridges:
            value = bridges[name]
        else:
            value = capacitor.value_ff(area_ff, 1.0 if scales is None else scales[i])
        elements.append(((capacitor.plus, capacitor.minus), value))
    elements += list(array.wires.items())
    matrix = np.diag([load_ff, x_load_ff, x_load_ff])
    drive = {}
    for (a, b), value in elements:
        if a == b:
            continue
        for node, other in ((a, b), (b, a)):
            if node not in nodes:
                continue
            i = nodes.index(node)
            matrix[i, i] += value
            if other in nodes:
                matrix[i, nodes.index(other)] -= value
            else:
                drive.setdefault(other, np.zeros(3))[i] += value
    return matrix, drive


def top_gains(array, side, area_ff, scales=None, load_ff=0.0, x_load_ff=SWITCH_X, bridges=None):
    """Top-node step per volt on each bottom-plate group of one side, from charge conservation
    on the three floating nodes T, X1 and X2; bridges = {'b1': fF, 'b2': fF} replaces the drawn ones."""
    matrix, drive = network(array, side, area_ff, scales, load_ff, x_load_ff, bridges)
    gains = {}
    for group in list(GROUPS.values()) + ["bs"]:
        rhs = drive.get(group + side)
        if rhs is None:
            raise NetlistError(f"{group}{side} drives no top node")
        gains[group] = np.linalg.solve(matrix, rhs)[0]
    gains["total_ff"] = matrix[0, 0] - matrix[0, 1:] @ np.linalg.solve(matrix[1:, 1:], matrix[1:, 0])
    return gains


def side_weights(gains, vref=1.0):
    """The nine weights of one side in input LSB, against that side's own input step."""
    sampled = sum(gains[group] for group in INPUT_GROUPS)
    return np.array([vref * gains[GROUPS[k]] / sampled / LSB for k in range(9)])


def weights_lsb(array, area_ff, scales=None, vref=1.0, x_load_ff=SWITCH_X):
    """The nine weights in input LSB: the top step of a weight switched to VREF on one side and
    VSS on the other, against the top step of the input leaving the msb groups and cs."""
    gains = [top_gains(array, side, area_ff, scales, x_load_ff=x_load_ff) for side in SIDES]
    sampled = sum(gain[group] for gain in gains for group in INPUT_GROUPS)
    return np.array([vref * sum(gain[GROUPS[k]] for gain in gains) / sampled / LSB for k in range(9)])


def group_errors(weights):
    """Relative error of the X1 and X2 sub-arrays: eight times their summed weights against the
    sub-array above, zero when the bridges make the weights binary."""
    sums = [sum(weights[k] for k in group) for group in SUB_ARRAYS]
    return np.array([8 * sums[1] / sums[0] - 1, 8 * sums[2] / sums[1] - 1])


def solve_bridges(array, side, area_ff=CAREA, iterations=8):
    """B1 and B2 in fF that make the weights of the side binary, by Newton's method."""
    bridges = np.array([mim(B1_W, B1_L, area_ff), mim(B2_W, B2_L, area_ff)])

    def errors(values):
        gains = top_gains(array, side, area_ff, bridges={"b1": values[0], "b2": values[1]})
        return group_errors(side_weights(gains))

    for _ in range(iterations):
        error = errors(bridges)
        jacobian = np.empty((2, 2))
        for j in range(2):
            step = np.zeros(2)
            step[j] = 0.01
            jacobian[:, j] = (errors(bridges + step) - error) / 0.01
        bridges = bridges - np.linalg.solve(jacobian, error)
    if np.abs(errors(bridges)).max() > 1e-9:
        raise NetlistError(f"side {side}: the bridge solution did not converge")
    return bridges


def grid_size(target_ff, width_um, step_um=0.01, reach=5):
    """Width and length on the generator's grid, within a few steps of the width, nearest the target."""
    best = None
    for i in range(-reach, reach + 1):
        w = round(width_um / step_um + i) * step_um
        l = round((target_ff - 2 * EDGE_FF * w) / (CAREA * w + 2 * EDGE_FF) / step_um) * step_um
        error = abs(mim(w, l) - target_ff)
        if best is None or error < best[2] - 1e-12:
            best = (round(w, 3), round(l, 3), error)
    return best[:2]


def carry_error(weights):
    """Largest DNL magnitude at a code that carries into the X1 or T sub-array."""
    errors, _ = dnl(transition_levels(list(weights)))
    return max(abs(errors[code]) for code in errors if code % 8 == 0)


def mirror(net):
    """The n-side name of a p-side net and the reverse; shared nets are their own mirror."""
    match = re.fullmatch(r"(top|x1|x2|b[0-9s]|vin|vg)([pn])", net)
    if match:
        return match[1] + {"p": "n", "n": "p"}[match[2]]
    match = re.fullmatch(r"(up|dn)_(ref_b[0-9]|vss[0-9])", net)
    if match:
        return {"up": "dn", "dn": "up"}[match[1]] + "_" + match[2]
    return net


def pn_coupling(wires):
    """Largest difference between a p-side top node's wiring to any net and its mirror's."""
    largest = 0.0
    for node in ("top", "x1", "x2"):
        p, n = f"{node}p", f"{node}n"
        to_p = {b if a == p else a: value for (a, b), value in wires.items() if p in (a, b) and a != b}
        to_n = {mirror(b if a == n else a): value for (a, b), value in wires.items() if n in (a, b) and a != b}
        for net in set(to_p) | set(to_n):
            largest = max(largest, abs(to_p.get(net, 0.0) - to_n.get(net, 0.0)))
    return largest


def pn_coupling_lsb(array, step_v=STEP_V):
    """Largest difference between the sides' top-node steps for one wiring net stepping by
    step_v, against the input LSB; the bottom-plate groups are the weights and are left out."""
    groups = {group + side for group in list(GROUPS.values()) + ["bs"] for side in SIDES}
    steps = []
    for side in SIDES:
        matrix, drive = network(array, side, CAREA)
        sampled = sum(np.linalg.solve(matrix, drive[group + side])[0] for group in INPUT_GROUPS)
        steps.append({mirror(net) if side == "n" else net: np.linalg.solve(matrix, rhs)[0] / sampled
                      for net, rhs in drive.items() if net not in groups})
    p, n = steps
    return max((abs(p.get(net, 0.0) - n.get(net, 0.0)) * step_v / LSB for net in set(p) | set(n)),
               default=0.0)


def side_figures(array, side):
    """Top-node capacitances of one side and its bridges against the solved ones."""
    top, x1, x2 = f"top{side}", f"x1{side}", f"x2{side}"

    def wiring(node, others=()):
        return sum(value for (a, b), value in array.wires.items()
                   if node in (a, b) and a != b and not ({a, b} & set(others)))

    drawn = {array.bridge(c, side): c.value_ff(CAREA) for c in array.capacitors if array.bridge(c, side)}
    b1, b2 = solve_bridges(array, side)
    return {
        "c_px1_ff": wiring(x1, (top, x2)) + SWITCH_X,
        "c_tx1_ff": array.wires.get(tuple(sorted((top, x1))), 0.0),
        "c_px2_ff": wiring(x2, (x1,)) + SWITCH_X,
        "c_x1x2_ff": array.wires.get(tuple(sorted((x1, x2))), 0.0),
        "c_tx2_ff": array.wires.get(tuple(sorted((top, x2))), 0.0),
        "b1_ff": b1, "b2_ff": b2,
        "b1_error_ff": abs(drawn["b1"] - b1), "b2_error_ff": abs(drawn["b2"] - b2),
    }


def figures(array):
    """Each side figure as the larger of the two sides, the carry error at the worst capacitor
    corner, and the differences between the sides."""
    sides = [side_figures(array, side) for side in SIDES]
    values = {name: max(side[name] for side in sides) for name in sides[0]}
    values["carry_error_lsb"] = max(carry_error(weights_lsb(array, area)) for area in AREA_FF.values())
    p, n = (side_weights(top_gains(array, side, CAREA)) for side in SIDES)
    values["pn_weight_lsb"] = float(np.abs(p - n).max())
    values["pn_coupling_ff"] = pn_coupling(array.wires)
    values["pn_coupling_lsb"] = pn_coupling_lsb(array)
    return values


def main():
    arguments = [word for word in sys.argv[1:] if word != "--sizes"]
    path = os.environ.get("SIGNOFF_NETLIST") or (arguments[0] if arguments else "")
    if not path or not Path(path).is_file():
        print(f"array_caps: no netlist ({path or 'SIGNOFF_NETLIST unset'})", file=sys.stderr)
        return 1
    try:
        array = Array.from_netlist(read_lines(path))
        values = figures(array)
    except (NetlistError, np.linalg.LinAlgError) as error:
        print(f"array_caps: {error}", file=sys.stderr)
        return 1
    if "--sizes" in sys.argv[1:]:
        for name, width, index in (("b1", B1_W, 0), ("b2", B2_W, 1)):
            target = np.mean([solve_bridges(array, side)[index] for side in SIDES])
            w, l = grid_size(target, width)
            print(f"{name}: {target:.3f} fF, draw {w:g} x {l:g} um ({mim(w, l):.3f} fF)")
    for name, value in values.items():
        if not math.isfinite(value):
            print(f"array_caps: {name} is {value}", file=sys.stderr)
            return 1
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
