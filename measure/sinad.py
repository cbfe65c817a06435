"""Sine-fit SINAD of a sampled tone at a known frequency."""

import numpy as np

from .stream import MeasurementError


def sine_fit(samples, cycles_per_sample):
    """Least-squares fit of offset, cosine and sine at a known frequency.

    Returns the fitted amplitude and the residual.
    """
    samples = np.asarray(samples, dtype=float)
    if samples.size < 4:
        raise MeasurementError("at least four samples are needed for a sine fit")
    if not np.all(np.isfinite(samples)):
        raise MeasurementError("samples that are not finite")
    if not 0.0 < cycles_per_sample < 0.5:
        raise MeasurementError("tone must lie between DC and half the sample rate")
    phase = 2.0 * np.pi * cycles_per_sample * np.arange(samples.size)
    basis = np.column_stack([np.ones(samples.size), np.cos(phase), np.sin(phase)])
    coefficients, *_ = np.linalg.lstsq(basis, samples, rcond=None)
    residual = samples - basis @ coefficients
    amplitude = float(np.hypot(coefficients[1], coefficients[2]))
    return amplitude, residual


def sinad_db(samples, cycles_per_sample):
    """Signal power of the fitted tone over the power of everything else, in dB."""
    amplitude, residual = sine_fit(samples, cycles_per_sample)
    noise = float(np.mean(residual ** 2))
    if amplitude == 0.0:
        raise MeasurementError("no tone in the samples")
    if noise == 0.0:
        return float("inf")
    return 10.0 * np.log10(amplitude ** 2 / 2.0 / noise)
