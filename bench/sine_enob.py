"""ENOB of a sine record by the four-parameter fit, against full scale."""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).parent))
from measure import CODES, MeasureError, as_code, main, record_length, series  # noqa: E402


def sine_fit(samples, iterations=20):
    """Amplitude, offset, cycles per sample, residual rms and residuals of the least-squares sine."""
    samples = np.asarray(samples, dtype=float)
    count = len(samples)
    if count < 8:
        raise MeasureError(f"{count} samples are too few for a sine fit")
    index = np.arange(count)
    spectrum = np.abs(np.fft.rfft(samples - samples.mean()))
    peak = int(np.argmax(spectrum[1:])) + 1
    frequency = peak / count

    # Gauss-Newton on frequency, with the three linear terms solved each pass
    for _ in range(iterations):
        phase = 2 * math.pi * frequency * index
        basis = np.column_stack([np.cos(phase), np.sin(phase), np.ones(count)])
        (cosine, sine, offset), *_ = np.linalg.lstsq(basis, samples, rcond=None)
        slope = 2 * math.pi * index * (-cosine * np.sin(phase) + sine * np.cos(phase))
        jacobian = np.column_stack([basis, slope])
        step, *_ = np.linalg.lstsq(jacobian, samples - basis @ [cosine, sine, offset], rcond=None)
        frequency += step[3]
        if abs(step[3]) < 1e-12:
            break
    phase = 2 * math.pi * frequency * index
    basis = np.column_stack([np.cos(phase), np.sin(phase), np.ones(count)])
    (cosine, sine, offset), *_ = np.linalg.lstsq(basis, samples, rcond=None)
    residual = samples - basis @ [cosine, sine, offset]

    # the fit spends four degrees of freedom, which a short record would count as lower noise
    noise = math.sqrt(np.sum(residual**2) / (count - 4))
    return math.hypot(cosine, sine), offset, frequency, noise, residual


def enob(samples, full_scale_codes=CODES):
    return fit_figures(sine_fit(samples), full_scale_codes)


def fit_figures(fit, full_scale_codes=CODES):
    amplitude, offset, frequency, noise, _ = fit
    if noise == 0:
        raise MeasureError("the record fits a sine exactly, so it holds no quantisation")
    return {
        "enob_bits": math.log2(full_scale_codes / (noise * math.sqrt(12))),
        "amplitude_codes": amplitude,
        "offset_codes": offset - CODES / 2,
        "noise_codes": noise,
        "cycles_per_sample": frequency,
    }


def record_codes(text):
    return [as_code(value) for value in series(text, "code", record_length(text, "codes_expected"))]


def record_enob(text):
    return enob(record_codes(text))


def record_residuals(text):
    """ENOB of the record with each conversion's residual from the fitted sine, in LSB."""
    fit = sine_fit(record_codes(text))
    result = fit_figures(fit)
    residual = fit[4]
    result["worst_residual_lsb"] = float(np.abs(residual).max())
    result["worst_conversion"] = int(np.abs(residual).argmax())
    result.update({f"residual{index}": float(value) for index, value in enumerate(residual)})
    return result


if __name__ == "__main__":
    main(record_residuals if sys.argv[1:] == ["--residuals"] else record_enob)
