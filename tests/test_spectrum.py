import numpy as np
import pytest

from measure.spectrum import tone_spectrum
from measure.stream import MeasurementError

COUNT = 2048
BAND = 16


def record(amplitude=0.5, second_dbc=None, noise_rms=0.0, cycles=5, seed=3):
    time = np.arange(COUNT)
    wave = amplitude * np.sin(2 * np.pi * cycles * time / COUNT + 0.3)
    if second_dbc is not None:
        wave += amplitude * 10 ** (second_dbc / 20) * np.sin(4 * np.pi * cycles * time / COUNT)
    return wave + np.random.default_rng(seed).normal(0.0, noise_rms, COUNT)


def test_second_harmonic_known_answer():
    figures = tone_spectrum(record(second_dbc=-60.0, noise_rms=1e-5), 5, BAND)
    assert figures["h2_dbc"] == pytest.approx(-60.0, abs=0.3)


def test_floor_of_white_noise_known_answer():
    # 0.5 V amplitude is 0.125 V^2; white noise of 1e-3 V rms puts 16/1024 of its
    # power in bins 1 to 16, so the floor sits 10 log10(0.125 / (1e-6 * 16 / 1024))
    expected = 10 * np.log10(0.125 / (1e-6 * BAND / (COUNT / 2)))
    values = [tone_spectrum(record(noise_rms=1e-3, seed=seed), 5, BAND)["floor_db"]
              for seed in range(8)]
    assert np.mean(values) == pytest.approx(expected, abs=1.0)


def test_a_tenfold_noise_drops_the_floor_by_twenty_db():
    quiet = tone_spectrum(record(noise_rms=1e-4), 5, BAND)["floor_db"]
    loud = tone_spectrum(record(noise_rms=1e-3), 5, BAND)["floor_db"]
    assert quiet - loud == pytest.approx(20.0, abs=3.0)


def test_sndr_counts_the_harmonic():
    clean = tone_spectrum(record(noise_rms=1e-4), 5, BAND)
    distorted = tone_spectrum(record(second_dbc=-40.0, noise_rms=1e-4), 5, BAND)
    assert distorted["sndr_db"] == pytest.approx(40.0, abs=0.5)
    assert clean["sndr_db"] > 55.0


def test_bitstream_of_a_first_order_loop_has_a_tone():
    wave = record(amplitude=0.25)
    state, bits = 0.0, []
    for value in wave:
        bit = 1 if state >= 0 else 0
        state += value - (2 * bit - 1) * 0.5
        bits.append(bit)
    figures = tone_spectrum(bits, 5, BAND)
    assert figures["floor_db"] > 20.0


@pytest.mark.parametrize("cycles", [0, 1, 16, 2.5])
def test_tone_must_sit_in_band_on_a_bin(cycles):
    with pytest.raises(MeasurementError):
        tone_spectrum(record(), cycles, BAND)


def test_short_or_garbled_records_fail():
    with pytest.raises(MeasurementError):
        tone_spectrum(np.zeros(32), 5, BAND)
    garbled = record()
    garbled[100] = np.nan
    with pytest.raises(MeasurementError):
        tone_spectrum(garbled, 5, BAND)
