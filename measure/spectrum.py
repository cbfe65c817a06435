"""Second harmonic and in-band floor of a bitstream with a coherent test tone."""

import numpy as np

from .stream import MeasurementError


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
    samples = np.asarray(bits, dtype=float)
    count = samples.size
    if count < 64:
        raise MeasurementError(f"{count} samples are too few for a spectrum")
    if not np.all(np.isfinite(samples)):
        raise MeasurementError("samples that are not finite")
    if not (isinstance(cycles, (int, np.integer)) and 2 <= cycles < band_bins):
        raise MeasurementError(f"the tone must sit in band on a whole bin, not {cycles}")
    if 2 * band_bins >= count:
        raise MeasurementError("the band reaches past half the record")
    # periodic Hann, so that a coherent tone leaks into no bin past its neighbours
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count)
    centred = samples - samples.mean()
    power = np.abs(np.fft.rfft(centred * window)) ** 2

    def bins_of(centre):
        return [k for k in (centre - 1, centre, centre + 1) if 1 <= k <= band_bins]

    tone = bins_of(cycles)
    distortion = [bins_of(h * cycles) for h in range(2, harmonics + 1)]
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
