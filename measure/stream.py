"""Bitstreams sampled from simulated logic waveforms, and their ones density."""

import numpy as np


class MeasurementError(ValueError):
    """Raised when a waveform or stream can't give the figure asked for."""


def read_columns(path, columns):
    """Read an ngspice wrdata file into an array of shape (rows, columns)."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"{path}: {error}") from error
    if data.size == 0:
        raise MeasurementError(f"{path}: no data")
    if data.shape[1] != columns:
        raise MeasurementError(f"{path}: {data.shape[1]} columns, expected {columns}")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: values that are not finite")
    return data


def sample_bits(time, voltage, first, period, count, threshold):
    """Logic levels of a waveform at first + k * period, for k below count."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.size < 2 or time.shape != voltage.shape:
        raise MeasurementError("waveform too short or ragged")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time is not monotonic")
    if count < 1 or period <= 0:
        raise MeasurementError("no samples asked for")
    instants = first + period * np.arange(count)
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise MeasurementError(
            f"samples {instants[0]:.4g}..{instants[-1]:.4g} s outside the waveform "
            f"{time[0]:.4g}..{time[-1]:.4g} s")
    levels = np.interp(instants, time, voltage)
    return (levels > threshold).astype(int)


def ones_density(bits):
    """Share of ones in a stream of 0 and 1."""
    bits = np.asarray(bits)
    if bits.size == 0:
        raise MeasurementError("empty stream")
    if not np.all((bits == 0) | (bits == 1)):
        raise MeasurementError("stream holds values other than 0 and 1")
    return float(bits.mean())


def window_densities(bits, length, count):
    """Ones density of count back-to-back windows of the given length."""
    bits = np.asarray(bits)
    if length < 1 or count < 1:
        raise MeasurementError("window length and count must be positive")
    if bits.size < length * count:
        raise MeasurementError(f"{bits.size} bits, {length * count} needed")
    return [ones_density(bits[k * length:(k + 1) * length]) for k in range(count)]


def density_to_input(density, full_scale_pp):
    """Differential input that a ones density stands for, in the units of full_scale_pp.

    Full scale is reached at densities 0 and 1, so a density of 0.5 + x / 2 is
    an input of x times half of the peak-to-peak full scale.
    """
    if not 0.0 <= density <= 1.0:
        raise MeasurementError(f"density {density} outside 0..1")
    return (2.0 * density - 1.0) * full_scale_pp / 2.0
