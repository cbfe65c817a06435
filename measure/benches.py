"""Figures of the whole-modulator and loop benches, from the files their decks write."""

import os
import re

import numpy as np

from .loop import phase_margin
from .sinad import sinad_db
from .sinc3 import sinc3_decimate, sinc3_mean
from .stream import (MeasurementError, density_to_input, read_columns, sample_bits,
                     window_densities)

PERIOD = 31.25e-9
FULL_SCALE_PP = 1.0
WAKE_DELAY = 2e-6
WAKE_WINDOW = 256
WAKE_INPUT_FS = 0.25


def stream_bits(path, first, count, threshold):
    """Bits of the bench flop's output, sampled mid-cycle from first on."""
    data = read_columns(path, 2)
    return sample_bits(data[:, 0], data[:, 1], first, PERIOD, count, threshold)


def cpu_seconds(log_path):
    """CPU seconds of the last analysis that ngspice reported in its log."""
    try:
        text = open(log_path, encoding="utf-8", errors="replace").read()
    except OSError as error:
        raise MeasurementError(f"{log_path}: {error}") from error
    found = re.findall(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", text)
    if not found:
        raise MeasurementError(f"{log_path}: no analysis time reported")
    return float(found[-1])


def wake_figures(stream_path, release, first_edge, threshold):
    """Ones density of the 256 clocks from 2 us after release and of the next 256."""
    start = release + WAKE_DELAY
    edges = int(np.ceil((start - first_edge) / PERIOD - 1e-9))
    first_sample = first_edge + edges * PERIOD + PERIOD / 2
    bits = stream_bits(stream_path, first_sample, 2 * WAKE_WINDOW, threshold)
    early, late = window_densities(bits, WAKE_WINDOW, 2)
    ideal = 0.5 + WAKE_INPUT_FS / 2
    return {
        "density_first": early,
        "density_second": late,
        "density_step": abs(early - late),
        "density_error": abs(late - ideal),
    }


def typ_figures(stream_path, first_sample, clocks, cycles_per_clock, decimation, threshold):
    """Sine-fit SINAD of the sinc3-decimated stream."""
    bits = stream_bits(stream_path, first_sample, clocks, threshold)
    decimated = sinc3_decimate(bits, decimation)
    return {"sine_sinad_db": sinad_db(decimated, cycles_per_clock * decimation),
            "ones_density": float(bits.mean())}


def offset_figures(stream_path, first_sample, clocks, threshold):
    """Input-referred offset from the sinc3-weighted mean of the stream at 0 V input."""
    bits = stream_bits(stream_path, first_sample, clocks, threshold)
    density = 0.5 + sinc3_mean(bits) / 2
    return {"offset_mv": 1e3 * density_to_input(density, FULL_SCALE_PP)}


def loop_figures(path, prefix):
    """Phase margin and crossing of a loop gain written as frequency, real, imaginary."""
    data = read_columns(path, 3)
    margin, crossing = phase_margin(data[:, 0], data[:, 1] + 1j * data[:, 2])
    return {f"{prefix}pm_deg": margin, f"{prefix}ugf_mhz": crossing / 1e6}


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def run_directory():
    directory = os.environ.get("SIGNOFF_DIR")
    if not directory:
        raise MeasurementError("SIGNOFF_DIR is not set")
    return directory
