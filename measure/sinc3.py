"""Third-order sinc decimation of a 1-bit stream."""

import numpy as np

from .stream import MeasurementError


def bipolar(bits):
    """Map 0/1 bits to -1/+1."""
    bits = np.asarray(bits)
    if bits.size == 0 or not np.all((bits == 0) | (bits == 1)):
        raise MeasurementError("stream must be a non-empty array of 0 and 1")
    return 2.0 * bits - 1.0


def sinc3_weights(decimation):
    """Impulse response of a sinc3 filter of the given decimation, summing to 1."""
    if decimation < 1:
        raise MeasurementError("decimation must be positive")
    box = np.ones(decimation)
    weights = np.convolve(np.convolve(box, box), box)
    return weights / weights.sum()


def sinc3_decimate(bits, decimation):
    """Sinc3-filter the bipolar stream and keep every decimation-th fully settled output."""
    values = bipolar(bits)
    weights = sinc3_weights(decimation)
    if values.size < weights.size:
        raise MeasurementError(
            f"{values.size} bits, the filter needs {weights.size}")
    filtered = np.convolve(values, weights, mode="valid")
    return filtered[::decimation]


def sinc3_mean(bits):
    """Sinc3-weighted mean of the bipolar stream over its whole length.

    The weights are the longest sinc3 response that fits the stream, so the
    estimate suppresses the quantization noise of a second-order loop far
    better than a plain average.
    """
    values = bipolar(bits)
    decimation = (values.size + 2) // 3
    if decimation < 1:
        raise MeasurementError("stream too short for a sinc3 window")
    weights = sinc3_weights(decimation)
    return float(np.dot(values[:weights.size], weights))
