"""Behavioural model of the converter, decision by decision."""

import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
from array_caps import AREA_FF, INPUT_GROUPS, SIDES, Array, top_gains, weights_lsb  # noqa: E402,F401
from carry_dnl import transition_levels  # noqa: E402
from measure import BITS, CODES, LSB  # noqa: E402
from sine_enob import sine_fit  # noqa: E402
from split_dac import BITS as LEGS  # noqa: E402

BOLTZMANN = 1.380649e-23

# cap_cmim mismatch from the kit (capacitors_mod_mismatch.lib): a scale of 1 + N(0, 0.01)/sqrt(area in um2)
MISMATCH = 0.01

# settling time constants of the legs as sized, relative to the msb legs
TAU_RATIO = {k: tau / LEGS[8][2] for k, (_, _, tau) in LEGS.items()}
SETTLE_NS = 5.5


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
