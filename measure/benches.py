"""Figures of the whole-modulator and loop benches, from the files their decks write."""

import os
import re

import numpy as np

from .loop import phase_margin
from .offset import corrected_input, window_length
from .sinad import sinad_db
from .sinc3 import sinc3_decimate, sinc3_mean
from .spectrum import octave_bands, tone_spectrum
from .stream import (MeasurementError, density_to_input, read_columns, sample_bits,
                     window_densities)

PERIOD = 31.25e-9
FULL_SCALE_PP = 1.0
WAKE_DELAY = 2e-6
EARLY_DELAY = 1e-6
WAKE_WINDOW = 256
WAKE_INPUT_FS = 0.25
RECOVERY_WINDOW = 64
RECOVERY_TOLERANCE = 0.02


def stream_bits(path, first, count, threshold):
    """Bits of DOUT, sampled at first + k T as a flop clocked by the bench would."""
    data = read_columns(path, 2)
    return sample_bits(data[:, 0], data[:, 1], first, PERIOD, count, threshold)


def decided_bits(path, first_edge, start, count, threshold):
    """Bits decided at edge start and the count - 1 edges after it.

    The comparator decides at a rising edge and the bit is retimed onto DOUT at
    the falling edge after it, so the next rising edge, half a clock from either
    DOUT edge, samples it.
    """
    return stream_bits(path, first_edge + (start + 1) * PERIOD, count, threshold)


def invalid_codes(path, release, first_edge, threshold):
    """Clocks in which the retimed D and DB are equal, as a count.

    The file holds D and DB as wrdata writes them (time and value for each). Both
    are read at every rising edge, half a clock from the retiming edges, from the
    edge after the loop's first decision to the end of the record. The first
    decision is at the first edge when release is not after it, else at the first
    edge after release, since the clock gate takes the enable while the clock is
    low; until its retiming edge the flops hold their reset pair.
    """
    data = read_columns(path, 4)
    time = data[:, 0]
    if not np.array_equal(time, data[:, 2]):
        raise MeasurementError(f"{path}: D and DB on different time points")
    if np.any(np.diff(time) < 0):
        raise MeasurementError(f"{path}: time is not monotonic")
    start = 0
    if release > first_edge:
        start = int(np.floor((release - first_edge) / PERIOD + 1e-6)) + 1
    first = first_edge + (start + 1) * PERIOD
    count = int(np.floor((time[-1] - first) / PERIOD)) + 1
    if first + (count - 1) * PERIOD > time[-1]:
        count -= 1
    if count < 1:
        raise MeasurementError(f"{path}: the record ends before {first:.4g} s")
    d = sample_bits(time, data[:, 1], first, PERIOD, count, threshold)
    db = sample_bits(time, data[:, 3], first, PERIOD, count, threshold)
    return int(np.count_nonzero(d == db))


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


def window_pair(stream_path, start, first_edge, threshold):
    """Ones densities of two back-to-back 256-clock windows from the first edge after start."""
    edges = int(np.ceil((start - first_edge) / PERIOD - 1e-9))
    bits = decided_bits(stream_path, first_edge, edges, 2 * WAKE_WINDOW, threshold)
    return window_densities(bits, WAKE_WINDOW, 2)


def wake_figures(stream_path, release, first_edge, threshold):
    """Ones density of the 256 clocks from 2 us after release and of the next 256.

    The same pair of windows from 1 us after release is printed too, as the
    margin of the wake-up time.
    """
    early, late = window_pair(stream_path, release + WAKE_DELAY, first_edge, threshold)
    sooner, later = window_pair(stream_path, release + EARLY_DELAY, first_edge, threshold)
    ideal = 0.5 + WAKE_INPUT_FS / 2
    return {
        "density_first": early,
        "density_second": late,
        "density_step": abs(early - late),
        "density_error": abs(late - ideal),
        "density_step_1us": abs(sooner - later),
    }


def typ_figures(stream_path, first_sample, clocks, cycles_per_clock, decimation, threshold):
    """Sine-fit SINAD of the sinc3-decimated stream."""
    bits = stream_bits(stream_path, first_sample, clocks, threshold)
    decimated = sinc3_decimate(bits, decimation)
    return {"sine_sinad_db": sinad_db(decimated, cycles_per_clock * decimation),
            "ones_density": float(bits.mean())}


def spectrum_figures(stream_path, first_sample, clocks, cycles, band_bins, threshold):
    """Second harmonic, in-band floor and octave bands of a long record with a coherent tone."""
    bits = stream_bits(stream_path, first_sample, clocks, threshold)
    return {**tone_spectrum(bits, cycles, band_bins), **octave_bands(bits, cycles, PERIOD)}


def waveform_at(time, value, instant):
    if not time[0] <= instant <= time[-1]:
        raise MeasurementError(f"{instant:.4g} s lies outside the waveform")
    return float(np.interp(instant, time, value))


def waveform_mean(time, value, begin, end):
    """Time average of a waveform between two instants inside it."""
    inside = (time > begin) & (time < end)
    times = np.concatenate([[begin], time[inside], [end]])
    values = np.concatenate([[waveform_at(time, value, begin)], value[inside],
                             [waveform_at(time, value, end)]])
    return float(np.trapezoid(values, times) / (end - begin))


def offset_figures(stream_path, state_path, first_edge, settle, clocks, threshold, rc,
                   rin_over_rg, longest=None):
    """Input-referred offset at 0 V input, from a window of about clocks after settle.

    The state file holds V1 and V2, the two integrators' differential outputs (time and value
    for each, as wrdata writes them).
    """
    longest = longest or clocks + 16
    bits = decided_bits(stream_path, first_edge, 0, settle + longest, threshold)
    length = window_length(bits, settle, clocks, longest)
    state = read_columns(state_path, 4)
    time = state[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasurementError(f"{state_path}: time is not monotonic")
    begin = first_edge + settle * PERIOD
    end = begin + length * PERIOD
    v1_change = waveform_at(time, state[:, 1], end) - waveform_at(time, state[:, 1], begin)
    v2_mean = waveform_mean(time, state[:, 3], begin, end)
    offset = corrected_input(bits, settle, length, v1_change, v2_mean, PERIOD, FULL_SCALE_PP,
                             rc, rin_over_rg)
    plain = density_to_input(float(bits[settle:settle + length].mean()), FULL_SCALE_PP)
    return {"offset_mv": 1e3 * offset, "uncorrected_mv": 1e3 * plain,
            "window_clocks": length}


def overload_figures(stream_path, state_path, step, first_edge, clocks, threshold):
    """Recovery from overload and the integrator peaks.

    recovery_clocks counts from the edge after the input steps back to +0.25 FS
    to the start of the first 64-clock window whose ones density is within 0.02
    of ideal. The peaks are those of both integrators' differential outputs over
    the whole run.
    """
    edges = int(np.ceil((step - first_edge) / PERIOD - 1e-9))
    bits = decided_bits(stream_path, first_edge, edges, clocks, threshold)
    if bits.size < RECOVERY_WINDOW:
        raise MeasurementError(f"{bits.size} bits after the step, a window needs "
                               f"{RECOVERY_WINDOW}")
    ideal = 0.5 + WAKE_INPUT_FS / 2
    sums = np.convolve(bits, np.ones(RECOVERY_WINDOW), mode="valid")
    inside = np.nonzero(np.abs(sums / RECOVERY_WINDOW - ideal) <= RECOVERY_TOLERANCE)[0]
    if inside.size == 0:
        raise MeasurementError("no 64-clock window after the step comes within 0.02 of ideal")
    recovery = int(inside[0])
    state = read_columns(state_path, 4)
    return {"recovery_clocks": recovery,
            "density_after": float(bits[recovery:].mean()),
            "int1_peak_v": float(np.max(np.abs(state[:, 1]))),
            "int2_peak_v": float(np.max(np.abs(state[:, 3])))}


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
