"""Datasheet plots and figures from the model parameters that a signoff run left under build/signoff/."""

import json
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bench  # noqa: E402
import sar  # noqa: E402
from measure import CODES, LSB  # noqa: E402

ROOT = bench.ROOT
CORNERS = ("typical", "slow_cold", "fast_hot")
LONG_RECORD = 16384
FREQUENCIES_MHZ = (0.1, 0.3, 0.6, 0.9, 1.2, 1.5, 1.8, 2.1, 2.4)


def find_parameters(folder):
    """{corner: (parameters, path)} of the newest model.json of each corner."""
    found = {}
    for path in sorted(Path(folder).glob("**/model/*/model.json"), key=lambda item: item.stat().st_mtime):
        parameters = json.loads(path.read_text())
        found[parameters["corner"]] = (parameters, path)
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise SystemExit(f"model-plots: no model.json for {', '.join(missing)} under {folder}")
    return found


def worst_draw(parameters):
    """Index and weights of the mismatch draw with the largest DNL."""
    weights = bench.draws(parameters)
    worst = max(range(len(weights)), key=lambda index: np.abs(sar.linearity(weights[index])[0]).max())
    return worst, weights[worst]


def spectrum_db(codes):
    """Power spectrum in dB against a full-scale sine, Blackman-Harris window."""
    count = len(codes)
    index = np.arange(count)
    window = (0.35875 - 0.48829 * np.cos(2 * np.pi * index / count) + 0.14128 * np.cos(4 * np.pi * index / count)
              - 0.01168 * np.cos(6 * np.pi * index / count))
    values = np.fft.rfft((np.asarray(codes) - CODES / 2) * window)
    full_scale = CODES / 2 * window.sum() / 2
    return 20 * np.log10(np.maximum(np.abs(values), 1e-12) / full_scale)


def source(parameters, path):
    return f"model, {parameters['corner']}, parameters from {path.relative_to(ROOT)}"


def main():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    found = find_parameters(ROOT / "build/signoff")
    doc = ROOT / "doc"
    plt.rcParams.update({"font.size": 8, "figure.dpi": 100})

    # linearity of the worst draw at slow_cold
    parameters, path = found["slow_cold"]
    draw, weights = worst_draw(parameters)
    dnl, inl = sar.linearity(weights)
    codes = np.arange(1, CODES - 1)
    figure, axes = plt.subplots(2, 1, figsize=(6, 3.6), sharex=True)
    axes[0].plot(codes, dnl, linewidth=0.5)
    axes[0].set_ylabel("DNL (LSB)")
    axes[1].plot(np.arange(1, CODES), inl, linewidth=0.5)
    axes[1].set_ylabel("INL (LSB)")
    axes[1].set_xlabel("code")
    axes[0].set_title(f"{source(parameters, path)}\nmismatch draw {draw + 1} of {bench.DRAWS}, the one with the largest DNL",
                      fontsize=7)
    figure.tight_layout()
    figure.savefig(doc / "model_linearity.png")
    plt.close(figure)

    # spectrum at slow_cold, same draw
    inputs, frequency = sar.tone(LONG_RECORD)
    record = bench.converter(parameters, weights).convert(inputs, seed=draw + 1)
    power = spectrum_db(record)
    bins = np.arange(len(power)) * 5.0 / LONG_RECORD
    figure, axis = plt.subplots(figsize=(6, 3))
    axis.plot(bins, power, linewidth=0.4)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("dBFS")
    axis.set_ylim(-140, 5)
    axis.set_title(f"{source(parameters, path)}\nmismatch draw {draw + 1}, {LONG_RECORD} samples at 5 MS/s, "
                   f"{frequency / 1e6:.3f} MHz at -0.5 dBFS, ENOB {sar.enob(record):.2f} bit", fontsize=7)
    figure.tight_layout()
    figure.savefig(doc / "model_spectrum.png")
    plt.close(figure)

    # enob against input frequency, worst draw of each corner
    figure, axis = plt.subplots(figsize=(6, 2.8))
    table = []
    for corner in CORNERS:
        parameters, path = found[corner]
        draw, weights = worst_draw(parameters)
        enobs = []
        for megahertz in FREQUENCIES_MHZ:
            inputs, _ = sar.tone(4096, frequency=megahertz * 1e6)
            enobs.append(sar.enob(bench.converter(parameters, weights).convert(inputs, seed=draw + 1)))
        axis.plot(FREQUENCIES_MHZ, enobs, marker="o", markersize=3, label=corner)
        table.append((corner, parameters, path))
    axis.set_xlabel("input frequency (MHz)")
    axis.set_ylabel("ENOB (bit)")
    axis.legend()
    axis.set_title("model, worst-DNL mismatch draw of each corner, 4096 samples at 5 MS/s, -0.5 dBFS", fontsize=7)
    figure.tight_layout()
    figure.savefig(doc / "model_enob_frequency.png")
    plt.close(figure)

    print(f"{'corner':<10} {'cmp noise':>10} {'kT/C':>8} {'offset':>8} {'DNL max':>8} {'INL max':>8} {'ENOB':>6}"
          f" {'agree':>6}")
    print(f"{'':<10} {'mV rms':>10} {'mV rms':>8} {'LSB':>8} {'LSB':>8} {'LSB':>8} {'bit':>6} {'LSB':>6}")
    for corner, parameters, path in table:
        values = parameters["figures"]
        print(f"{corner:<10} {values['comparator_noise_mv']:10.3f} {values['sampling_noise_mv']:8.3f} "
              f"{values['offset_lsb']:8.2f} {values['max_dnl_lsb']:8.3f} {values['max_inl_lsb']:8.3f} "
              f"{values['enob_bits']:6.2f} {values['agreement_lsb']:6.0f}")
    print("noise figures are estimates from .noise, referred to the differential input; "
          "offset is the untrimmed code offset of the nominal circuit")
    for corner, parameters, path in table:
        print(f"{corner}: {path.relative_to(ROOT)}")
    print(f"LSB = {LSB * 1e3:.4f} mV")

    # spread of the dynamic bench's 32-sample ENOB with its sampling phase
    sys.path.insert(0, str(ROOT / "bench"))
    from sine_enob import enob as record_enob
    parameters, _ = found["typical"]
    nominal = bench.converter(parameters, noise=False)
    amplitude, frequency, rate = 10 ** (-0.5 / 20), 15 / 32 * 5e6, 5e6
    model_bits, ideal_bits = [], []
    for shift in np.linspace(0, 200e-9, 41):
        inputs = amplitude * np.sin(2 * np.pi * frequency * (np.arange(32) / rate + shift))
        model_bits.append(record_enob(nominal.convert(inputs).astype(float))["enob_bits"])
        ideal = np.clip(np.floor((inputs + 1) / LSB), 0, CODES - 1)
        ideal_bits.append(record_enob(ideal)["enob_bits"])
    print(f"32-sample ENOB over 41 sampling phases in 200 ns: ideal quantiser {min(ideal_bits):.2f} to "
          f"{max(ideal_bits):.2f} bit, nominal model at typical {min(model_bits):.2f} to {max(model_bits):.2f} bit")


if __name__ == "__main__":
    main()
