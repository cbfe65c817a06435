import numpy as np
import pytest

from conftest import second_order_stream
from measure.sinc3 import sinc3_decimate, sinc3_mean, sinc3_weights
from measure.stream import MeasurementError


def test_weights_have_the_sinc3_length_and_unit_sum():
    weights = sinc3_weights(4)
    assert weights.size == 10
    assert weights.sum() == pytest.approx(1.0)
    assert weights[4] == weights.max()
    assert weights[0] == pytest.approx(1 / 64)


def test_decimating_a_periodic_pattern_gives_its_mean():
    bits = np.tile([1, 1, 1, 0], 20)
    assert np.allclose(sinc3_decimate(bits, 4), 0.5)
    assert np.allclose(sinc3_decimate(1 - bits, 4), -0.5)


def test_sinc3_mean_follows_a_dc_input_of_either_sign():
    for value in (0.3, -0.3):
        bits = second_order_stream(np.full(256, value))
        assert sinc3_mean(bits) == pytest.approx(value, abs=0.01)


def test_too_short_or_non_binary_streams_fail():
    with pytest.raises(MeasurementError):
        sinc3_decimate([1, 0, 1], 4)
    with pytest.raises(MeasurementError):
        sinc3_mean([])
    with pytest.raises(MeasurementError):
        sinc3_decimate([0.5] * 40, 4)
