"""Tone amplitudes, rejection and THD of coherent sample records."""
import math

import numpy as np

from .waves import RecordError


def bin_value(samples, cycles):
    """The bin of the tone that completes `cycles` periods in the record, scaled to its peak:
    complex, or real with its sign at the Nyquist bin, which is not halved."""
    samples = np.asarray(samples, dtype=float)
    count = samples.size
    if count < 4 or not np.all(np.isfinite(samples)):
        raise RecordError(f"a record of {count} usable samples")
    if not 0 < cycles <= count // 2 or cycles != int(cycles):
        raise RecordError(f"{cycles} cycles do not fit a record of {count}")
    value = np.fft.rfft(samples)[int(cycles)] / count
    return value.real if 2 * cycles == count else 2 * value


def amplitude(samples, cycles):
    """Peak amplitude of the tone that completes `cycles` periods in the record."""
    return abs(bin_value(samples, cycles))


def db(ratio):
    if not ratio > 0 or not math.isfinite(ratio):
        raise RecordError(f"a ratio of {ratio} has no decibel value")
    return 20 * math.log10(ratio)


def dc_gain(inputs, outputs):
    """Gain between two DC levels: (y2 - y1) / (x2 - x1)."""
    (x1, x2), (y1, y2) = inputs, outputs
    if abs(x2 - x1) < 1e-3:
        raise RecordError(f"DC levels {x1} and {x2} are too close for a gain")
    return (y2 - y1) / (x2 - x1)


def rejection_db(gain, input_amplitude, output_amplitude):
    """Attenuation of a tone relative to the DC gain: 20 log10(G A_in / A_out)."""
    if output_amplitude == 0:
        return math.inf
    return db(abs(gain) * input_amplitude / output_amplitude)


def worst_rejection_db(gain, inputs, outputs, bins, floor=0.01):
    """The lowest rejection over the bins whose input tone is at least `floor` of the largest."""
    input_amplitudes = [amplitude(inputs, cycles) for cycles in bins]
    largest = max(input_amplitudes)
    if largest <= 0:
        raise RecordError("the input holds none of the tones")
    figures = [rejection_db(gain, size, amplitude(outputs, cycles))
               for cycles, size in zip(bins, input_amplitudes) if size >= floor * largest]
    return min(figures)


def thd_dbc(samples, cycles=1):
    """THD of a coherent record, every harmonic up to the Nyquist bin."""
    samples = np.asarray(samples, dtype=float)
    fundamental = amplitude(samples, cycles)
    harmonics = [amplitude(samples, order * cycles)
                 for order in range(2, samples.size // (2 * cycles) + 1)]
    if not harmonics:
        raise RecordError("the record holds no harmonic bin")
    return db(math.sqrt(sum(h * h for h in harmonics)) / fundamental)
