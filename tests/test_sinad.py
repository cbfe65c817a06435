import numpy as np
import pytest

from conftest import second_order_stream
from measure.sinad import sinad_db, sine_fit
from measure.sinc3 import sinc3_decimate
from measure.stream import MeasurementError


def test_fit_recovers_amplitude_of_a_clean_tone():
    samples = 0.3 + 0.7 * np.sin(2 * np.pi * 0.05 * np.arange(200) + 1.0)
    amplitude, residual = sine_fit(samples, 0.05)
    assert amplitude == pytest.approx(0.7, rel=1e-9)
    assert np.max(np.abs(residual)) < 1e-9


def test_sinad_of_a_tone_in_known_noise():
    generator = np.random.default_rng(7)
    samples = np.sin(2 * np.pi * 0.0123 * np.arange(20000)) + generator.normal(0, 0.01, 20000)
    assert sinad_db(samples, 0.0123) == pytest.approx(10 * np.log10(0.5 / 1e-4), abs=0.2)
    louder = 2 * np.sin(2 * np.pi * 0.0123 * np.arange(20000)) + generator.normal(0, 0.01, 20000)
    assert sinad_db(louder, 0.0123) == pytest.approx(10 * np.log10(2 / 1e-4), abs=0.2)


def test_modulated_sine_over_512_clocks():
    clocks = np.arange(512)
    tone = 0.5 * np.sin(2 * np.pi * clocks / 512)
    bits = second_order_stream(tone)
    result = sinad_db(sinc3_decimate(bits, 16), 16 / 512)
    assert 35 < result < 70
    faint = second_order_stream(0.005 * np.sin(2 * np.pi * clocks / 512))
    assert sinad_db(sinc3_decimate(faint, 16), 16 / 512) < result - 20


def test_garbled_or_short_samples_fail():
    with pytest.raises(MeasurementError):
        sinad_db([1.0, np.nan, 0.0, 1.0, 0.5], 0.1)
    with pytest.raises(MeasurementError):
        sinad_db([1.0, 0.0, 1.0], 0.1)
    with pytest.raises(MeasurementError):
        sinad_db(np.zeros(100), 0.1)
    with pytest.raises(MeasurementError):
        sinad_db(np.ones(100), 0.7)
