import numpy as np
import pytest

from measure.loop import phase_margin
from measure.stream import MeasurementError


def two_pole(frequency, dc_gain, first, second):
    s = 2j * np.pi * frequency
    return dc_gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def test_two_pole_loop_known_margin():
    frequency = np.logspace(0, 10, 4001)
    gain = two_pole(frequency, 1e4, 1e3, 1e7)
    margin, crossing = phase_margin(frequency, gain)
    # |T| = 1 where f * sqrt(1 + (f / 10 MHz)^2) = 10 MHz, at f = 7.86 MHz
    assert crossing == pytest.approx(7.862e6, rel=0.01)
    assert margin == pytest.approx(180 - 90 - np.degrees(np.arctan(0.7862)), abs=0.3)


def test_swapped_sign_fails():
    frequency = np.logspace(0, 10, 4001)
    with pytest.raises(MeasurementError):
        phase_margin(frequency, -two_pole(frequency, 1e4, 1e3, 1e7))


def test_climbing_phase_counts_its_distance_from_minus_one():
    frequency = np.array([1.0, 2.0, 3.0])
    gain = np.array([10.0, 0.1, 0.05]) * np.exp(1j * np.radians([10.0, 130.0, 140.0]))
    margin, _ = phase_margin(frequency, gain)
    share = 20.0 / 40.0
    assert margin == pytest.approx(180.0 - (10.0 + share * 120.0), abs=0.01)


def test_phase_past_minus_180_is_a_negative_margin():
    frequency = np.array([1.0, 2.0, 3.0, 4.0])
    gain = np.array([100.0, 10.0, 0.1, 0.05]) * np.exp(
        1j * np.radians([-10.0, -150.0, -300.0, -320.0]))
    margin, crossing = phase_margin(frequency, gain)
    assert margin == pytest.approx(180.0 - 225.0, abs=0.01)
    assert 2.0 < crossing < 3.0


def test_worst_of_two_crossings_in_either_order():
    frequency = np.array([1.0, 2.0, 3.0, 4.0, 5.0, 6.0])
    magnitude = np.array([10.0, 0.5, 2.0, 0.5, 0.4, 0.3])
    share = 20.0 / (20.0 + 20.0 * np.log10(2.0))

    def gain(first, second):
        phase = np.array([-90.0, first, -95.0, second, second, second])
        return magnitude * np.exp(1j * np.radians(phase))

    margin, crossing = phase_margin(frequency, gain(-140.0, -100.0))
    assert margin == pytest.approx(90.0 - 50.0 * share, abs=0.01)
    assert 1.0 < crossing < 2.0
    margin, crossing = phase_margin(frequency, gain(-100.0, -140.0))
    assert margin == pytest.approx(180.0 - 117.5, abs=0.01)
    assert 3.0 < crossing < 4.0


def test_missing_crossing_and_garbled_input_fail():
    frequency = np.logspace(0, 3, 10)
    with pytest.raises(MeasurementError):
        phase_margin(frequency, np.full(10, 0.5 + 0j))
    with pytest.raises(MeasurementError):
        phase_margin(frequency[::-1], two_pole(frequency, 10, 1, 100))
    broken = two_pole(frequency, 10, 1, 100)
    broken[3] = np.nan
    with pytest.raises(MeasurementError):
        phase_margin(frequency, broken)
