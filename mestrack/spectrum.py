"""Coherent FFT figures of a sampled sine: gain, SFDR and SNDR."""

import math

import numpy

PHASE_LIMIT_DEG = 20.0


class SpectrumError(ValueError):
    pass


def _samples(values, name):
    values = numpy.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 8:
        raise SpectrumError(f"{name}: need at least 8 samples in one row, got shape {values.shape}")
    if not numpy.all(numpy.isfinite(values)):
        raise SpectrumError(f"{name}: samples are not all finite")
    return values


def bins(values):
    """One-sided complex spectrum with the mean removed."""
    return numpy.fft.rfft(values - numpy.mean(values)) / values.size


def analyse(output, cycles, reference=None):
    """Figures of `output`, a coherent record holding `cycles` periods of a sine.

    With `reference` (the input sampled at the same instants), gain_db is the output fundamental over
    the input fundamental, and a phase beyond PHASE_LIMIT_DEG (a swapped sign or a wrong edge) is an error.
    """
    output = _samples(output, "output")
    count = output.size
    if not (0 < cycles < count / 2) or math.gcd(int(cycles), count) != 1 or cycles != int(cycles):
        raise SpectrumError(f"{cycles} cycles in {count} points is not a coherent record")
    spectrum = bins(output)
    power = numpy.abs(spectrum[1:]) ** 2
    power[-1] *= 0.5 if count % 2 == 0 else 1.0
    fundamental = power[cycles - 1]
    if fundamental <= 0 or fundamental < 1e-6 * numpy.sum(power):
        raise SpectrumError("no fundamental in the output record")
    others = numpy.delete(power, cycles - 1)
    figures = {
        "sfdr_dbc": 10 * math.log10(fundamental / max(numpy.max(others), 1e-300)),
        "sndr_db": 10 * math.log10(fundamental / max(numpy.sum(others), 1e-300)),
    }
    if reference is not None:
        reference = _samples(reference, "reference")
        if reference.size != count:
            raise SpectrumError(f"reference has {reference.size} samples, output {count}")
        ratio = spectrum[cycles] / bins(reference)[cycles]
        if not numpy.isfinite(ratio) or ratio == 0:
            raise SpectrumError("no fundamental in the reference record")
        phase = math.degrees(numpy.angle(ratio))
        if abs(phase) > PHASE_LIMIT_DEG:
            raise SpectrumError(f"output is {phase:.1f} degrees from the input: a swapped sign or sampling edge")
        figures["gain_db"] = 20 * math.log10(abs(ratio))
        figures["phase_deg"] = phase
    return figures
