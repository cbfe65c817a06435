"""Second harmonic, in-band floor and octave bands of a bitstream with a coherent test tone."""

import math

import numpy as np

from .stream import MeasurementError

# noise bands above the signal band, each named as the figure that holds it
OCTAVE_BANDS = {
    "noise_0p5_1mhz_dbc": (0.5e6, 1e6),
    "noise_1_2mhz_dbc": (1e6, 2e6),
    "noise_2_4mhz_dbc": (2e6, 4e6),
    "noise_4_8mhz_dbc": (4e6, 8e6),
    "noise_8_16mhz_dbc": (8e6, 16e6),
}


def windowed_power(samples):
    """Power spectrum of a record with its mean taken out, under a periodic Hann window.

    The periodic window lets a coherent tone leak into no bin past its two
    neighbours.
    """
    samples = np.asarray(samples, dtype=float)
    count = samples.size
    if samples.ndim != 1 or count < 64:
        raise MeasurementError(f"{count} samples are too few for a spectrum")
    if not np.all(np.isfinite(samples)):
        raise MeasurementError("samples that are not finite")
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count)
    return np.abs(np.fft.rfft((samples - samples.mean()) * window)) ** 2


def tone_bins(cycles, last_bin):
    return [k for k in (cycles - 1, cycles, cycles + 1) if 1 <= k <= last_bin]


def tone_spectrum(bits, cycles, band_bins, harmonics=5):
    """Tone, second harmonic and in-band noise of a coherent tone, Hann window.

    bits holds 0 and 1 (or any real samples), cycles is the tone's whole
    number of periods in the record, and band_bins the last FFT bin in band.
    A coherent tone under a Hann window fills its own bin and the two beside
    it, so the tone and each harmonic take three bins. The floor is the mean
    power of the in-band bins that no tone, harmonic or DC touches, spread
    over every bin from 1 to band_bins.
    Returns the power in the second harmonic's three bins in dBc (floor
    included, so a harmonic under the floor reads as the floor there), the
    signal over the floor in dB and the signal over floor and harmonics (SNDR)
    in dB.
    """
    power = windowed_power(bits)
    count = np.asarray(bits).size
    if not (isinstance(cycles, (int, np.integer)) and 2 <= cycles < band_bins):
        raise MeasurementError(f"the tone must sit in band on a whole bin, not {cycles}")
    if 2 * band_bins >= count:
        raise MeasurementError("the band reaches past half the record")

    tone = tone_bins(cycles, band_bins)
    distortion = [tone_bins(h * cycles, band_bins) for h in range(2, harmonics + 1)]
    taken = {0, 1, *tone, *(k for group in distortion for k in group)}
    free = [k for k in range(1, band_bins + 1) if k not in taken]
    if len(free) < 3:
        raise MeasurementError("fewer than three in-band bins are free of the tone and harmonics")
    signal = power[tone].sum()
    if signal <= 0:
        raise MeasurementError("the record holds no tone")
    floor = power[free].mean() * band_bins
    second = power[distortion[0]].sum() if distortion[0] else 0.0
    harmonic_power = sum(power[group].sum() for group in distortion)
    # bins under a harmonic also hold floor, which is taken out of it
    harmonic_power = max(harmonic_power - power[free].mean() * sum(map(len, distortion)), 0.0)
    return {"h2_dbc": 10 * np.log10(second / signal),
            "floor_db": 10 * np.log10(signal / floor),
            "sndr_db": 10 * np.log10(signal / (floor + harmonic_power))}


def band_ratios(bits, cycles, period):
    """Noise power in each octave band over the tone's power, as plain ratios.

    A band holds the bins from its lower edge up to, not including, its upper
    one (bins 32 to 63 for 0.5 to 1 MHz in 2,048 clocks at 32 MHz). Under the
    Hann window the sum of a band's bins over the tone's three bins is the
    band's share of the noise against the tone's power.
    """
    power = windowed_power(bits)
    count = np.asarray(bits).size
    if not (isinstance(cycles, (int, np.integer)) and cycles >= 2):
        raise MeasurementError(f"the tone must sit on a whole bin, not {cycles}")
    if not (math.isfinite(period) and period > 0):
        raise MeasurementError(f"clock period {period}")
    tone = tone_bins(cycles, count // 2)
    signal = power[tone].sum()
    if signal <= 0:
        raise MeasurementError("the record holds no tone")
    ratios = {}
    for name, (low, high) in OCTAVE_BANDS.items():
        first = math.ceil(low * count * period - 1e-6)
        end = math.ceil(high * count * period - 1e-6)
        if end > count // 2:
            raise MeasurementError(f"{name} reaches past half the clock rate")
        chosen = [k for k in range(first, end) if k not in tone]
        if not chosen:
            raise MeasurementError(f"{name} holds no bin of a {count}-clock record")
        ratios[name] = float(power[chosen].sum() / signal)
    return ratios


def octave_bands(bits, cycles, period):
    """Noise in each octave band from 0.5 to 16 MHz, in dB against the tone."""
    figures = {}
    for name, ratio in band_ratios(bits, cycles, period).items():
        if ratio <= 0:
            raise MeasurementError(f"{name} holds no noise")
        figures[name] = 10 * math.log10(ratio)
    return figures
