"""Behavioural model of the converter, decision by decision."""

import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
from array_caps import NetlistError, number  # noqa: E402
from carry_dnl import transition_levels  # noqa: E402
from measure import BITS, CODES, LSB  # noqa: E402
from sine_enob import sine_fit  # noqa: E402
from split_dac import BITS as LEGS  # noqa: E402

BOLTZMANN = 1.380649e-23

# cap_cmim from the kit (cornerCAP.lib, capacitors_mod_mismatch.lib): area capacitance in fF/um2
# at each capacitor corner, 40 aF/um of edge, and a mismatch scale of 1 + N(0, 0.01)/sqrt(area in um2)
AREA_FF = {"typ": 1.5, "wcs": 1.65, "bcs": 1.35}
EDGE_FF = 0.04
MISMATCH = 0.01

# bottom-plate group of each weight; the input is sampled on the msb groups and cs
GROUPS = {8: "b8", 7: "b7", 6: "b6", 5: "b5", 4: "b4", 3: "b3", 2: "b2", 1: "b1", 0: "b0"}
INPUT_GROUPS = ("b8", "b7", "b6", "bs")
SIDES = ("p", "n")

# settling time constants of the legs as sized, relative to the msb legs
TAU_RATIO = {k: tau / LEGS[8][2] for k, (_, _, tau) in LEGS.items()}
SETTLE_NS = 5.5


@dataclass
class Capacitor:
    plus: str
    minus: str
    width_um: float
    length_um: float

    def value_ff(self, area_ff, scale=1.0):
        area = self.width_um * self.length_um
        return (area_ff * area + 2 * EDGE_FF * (self.width_um + self.length_um)) * scale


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
        return array

    def to_json(self):
        return {"capacitors": [[c.plus, c.minus, c.width_um, c.length_um] for c in self.capacitors],
                "wires": [[a, b, value] for (a, b), value in self.wires.items()]}

    @classmethod
    def from_json(cls, data):
        return cls([Capacitor(*item) for item in data["capacitors"]],
                   {(a, b): value for a, b, value in data["wires"]})


def top_gains(array, side, area_ff, scales=None, load_ff=0.0):
    """Top-node step per volt on each bottom-plate group of one side, from charge conservation
    on the three floating nodes T, X1 and X2."""
    nodes = [f"top{side}", f"x1{side}", f"x2{side}"]
    elements = [((c.plus, c.minus), c.value_ff(area_ff, 1.0 if scales is None else scales[i]))
                for i, c in enumerate(array.capacitors)]
    elements += list(array.wires.items())
    matrix = np.zeros((3, 3))
    matrix[0, 0] += load_ff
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
    gains = {}
    for group in list(GROUPS.values()) + ["bs"]:
        rhs = drive.get(group + side)
        if rhs is None:
            raise NetlistError(f"{group}{side} drives no top node")
        gains[group] = np.linalg.solve(matrix, rhs)[0]
    gains["total_ff"] = matrix[0, 0] - matrix[0, 1:] @ np.linalg.solve(matrix[1:, 1:], matrix[1:, 0])
    return gains


def weights_lsb(array, area_ff, scales=None, vref=1.0):
    """The nine weights in input LSB: the top step of a weight switched to VREF on one side and
    VSS on the other, against the top step of the input leaving the msb groups and cs."""
    gains = [top_gains(array, side, area_ff, scales) for side in SIDES]
    sampled = sum(gain[group] for gain in gains for group in INPUT_GROUPS)
    return np.array([vref * sum(gain[GROUPS[k]] for gain in gains) / sampled / LSB for k in range(9)])


def mismatch_scales(array, draws, seed=1):
    """Scale of every capacitor in each draw, from the kit's area mismatch."""
    generator = np.random.default_rng(seed)
    sigma = np.array([MISMATCH / math.sqrt(c.width_um * c.length_um) for c in array.capacitors])
    return 1 + sigma * generator.standard_normal((draws, len(array.capacitors)))


@dataclass
class Converter:
    """Fitted parameters of one corner, all input-referred in volts of differential input."""
    weights: np.ndarray
    shift_v: float = 0.0
    comparator_noise_v: float = 0.0
    sampling_noise_v: float = 0.0
    settle_error: np.ndarray = field(default_factory=lambda: np.zeros(9))
    track_error: float = 0.0
    vref_error: np.ndarray = field(default_factory=lambda: np.zeros(BITS))

    def convert(self, inputs, seed=None):
        """Codes of a record of sampled inputs, one conversion each."""
        inputs = np.asarray(inputs, dtype=float)
        generator = np.random.default_rng(seed)
        previous = np.concatenate([inputs[:1], inputs[:-1]])
        sampled = inputs + self.track_error * (previous - inputs)
        residue = (sampled + self.shift_v) / LSB
        if self.sampling_noise_v:
            residue = residue + generator.standard_normal(len(inputs)) * self.sampling_noise_v / LSB
        codes = np.zeros(len(inputs), dtype=int)
        switched = np.zeros(len(inputs))
        unsettled = np.zeros(len(inputs))

        # decision n comes after weight 9 - n has switched, with vref off by vref_error[n]
        for n in range(BITS):
            decision = residue - switched * (1 + self.vref_error[n]) + unsettled
            if self.comparator_noise_v:
                decision = decision + generator.standard_normal(len(inputs)) * self.comparator_noise_v / LSB
            bit = decision >= 0
            codes |= bit.astype(int) << (BITS - 1 - n)
            if n < BITS - 1:
                k = BITS - 2 - n
                step = np.where(bit, 1.0, -1.0) * self.weights[k]
                switched = switched + step
                unsettled = step * self.settle_error[k]
        return codes


def tone(count=4096, rate=5e6, frequency=2.4e6, dbfs=-0.5):
    """Coherent tone nearest the frequency, with an odd number of cycles in the record."""
    cycles = round(frequency / rate * count)
    cycles += 1 - cycles % 2
    amplitude = 10 ** (dbfs / 20) * CODES / 2 * LSB
    index = np.arange(count)
    return amplitude * np.sin(2 * math.pi * cycles * index / count + 0.3), cycles * rate / count


def enob(codes):
    """IEEE 1241 ENOB against full scale, from the four-parameter sine fit."""
    amplitude, offset, frequency, noise, _ = sine_fit(codes)
    return math.log2(CODES / (noise * math.sqrt(12)))


def linearity(weights):
    """DNL and INL in LSB over codes 1 to 1022, end-point fit, from the transition levels."""
    levels = np.array(transition_levels(list(weights)))
    width = (levels[CODES - 1] - levels[1]) / (CODES - 2)
    dnl = np.diff(levels[1:]) / width - 1
    inl = (levels[1:] - levels[1]) / width - np.arange(CODES - 1)
    return dnl, inl
