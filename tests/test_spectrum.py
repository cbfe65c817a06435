import numpy as np
import pytest

from measure.benches import spectrum_figures
from measure.spectrum import OCTAVE_BANDS, octave_bands, tone_spectrum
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


# octave bands above the signal band

PERIOD = 31.25e-9


def spur(bin_number, dbc, amplitude=0.5):
    time = np.arange(COUNT)
    return amplitude * 10 ** (dbc / 20) * np.sin(2 * np.pi * bin_number * time / COUNT + 1.1)


def test_octave_bands_of_white_noise_known_answer():
    # 1e-3 V rms puts bins / 1024 of its power in a band, against the tone's 0.125 V^2
    found = {name: [] for name in OCTAVE_BANDS}
    for seed in range(8):
        for name, value in octave_bands(record(noise_rms=1e-3, seed=seed), 5, PERIOD).items():
            found[name].append(10 ** (value / 10))
    for name, (low, high) in OCTAVE_BANDS.items():
        bins = (high - low) * COUNT * PERIOD
        expected = 10 * np.log10(1e-6 * bins / (COUNT / 2) / 0.125)
        assert 10 * np.log10(np.mean(found[name])) == pytest.approx(expected, abs=0.5), name


def test_a_spur_lands_in_its_own_band_only():
    # bin 66 is 1.03 MHz, bin 63 is 0.98 MHz: the band edge falls between them
    wave = record(noise_rms=1e-7) + spur(66, -40.0)
    bands = octave_bands(wave, 5, PERIOD)
    assert bands["noise_1_2mhz_dbc"] == pytest.approx(-40.0, abs=0.05)
    assert bands["noise_0p5_1mhz_dbc"] < -100.0
    wave = record(noise_rms=1e-7) + spur(61, -30.0)
    bands = octave_bands(wave, 5, PERIOD)
    assert bands["noise_0p5_1mhz_dbc"] == pytest.approx(-30.0, abs=0.05)
    assert bands["noise_1_2mhz_dbc"] < -100.0
    wave = record(noise_rms=1e-7) + spur(1000, -3.0)
    assert octave_bands(wave, 5, PERIOD)["noise_8_16mhz_dbc"] == pytest.approx(-3.0, abs=0.05)


def test_octave_bands_follow_the_tone_level():
    quiet = octave_bands(record(amplitude=0.5, noise_rms=1e-3), 5, PERIOD)
    loud = octave_bands(record(amplitude=0.05, noise_rms=1e-3), 5, PERIOD)
    for name in OCTAVE_BANDS:
        assert loud[name] - quiet[name] == pytest.approx(20.0, abs=0.01)


def test_octave_bands_fail_on_a_short_or_garbled_record():
    with pytest.raises(MeasurementError):
        octave_bands(record()[:32], 5, PERIOD)
    with pytest.raises(MeasurementError):
        octave_bands(record(), 5, 40e-9)
    garbled = record()
    garbled[7] = np.inf
    with pytest.raises(MeasurementError):
        octave_bands(garbled, 5, PERIOD)
    with pytest.raises(MeasurementError):
        octave_bands(np.zeros(COUNT), 5, PERIOD)
    with pytest.raises(MeasurementError):
        octave_bands(record(), 2.5, PERIOD)
    with pytest.raises(MeasurementError):
        octave_bands(record(), 5, 0.0)


def test_transistor_record_prints_the_bands(tmp_path):
    # DOUT as the bench writes it, each bit held for a clock from t = k T
    bits = (record(amplitude=0.5) + np.random.default_rng(4).uniform(-1, 1, COUNT) > 0)
    time = np.repeat(np.arange(COUNT + 1) * PERIOD, 2)[1:-1]
    level = np.repeat(1.2 * bits.astype(float), 2)
    path = tmp_path / "stream.txt"
    np.savetxt(path, np.column_stack([time, level]))
    figures = spectrum_figures(path, 0.5 * PERIOD, COUNT, 5, BAND, 0.6)
    assert figures == pytest.approx({**tone_spectrum(bits.astype(int), 5, BAND),
                                     **octave_bands(bits.astype(int), 5, PERIOD)})
