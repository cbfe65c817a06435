import numpy as np
import pytest

from measure.stream import (MeasurementError, density_to_input, ones_density, read_columns,
                            sample_bits, window_densities)


def test_sample_bits_reads_levels_at_the_instants():
    time = np.array([0.0, 1.0, 1.001, 2.0, 2.001, 3.0])
    voltage = np.array([0.0, 0.0, 1.2, 1.2, 0.0, 0.0])
    assert list(sample_bits(time, voltage, 0.5, 1.0, 3, 0.6)) == [0, 1, 0]


def test_sample_bits_refuses_instants_outside_the_waveform():
    with pytest.raises(MeasurementError):
        sample_bits([0.0, 1.0], [0.0, 1.0], 0.5, 1.0, 2, 0.5)


def test_sample_bits_refuses_ragged_or_backward_time():
    with pytest.raises(MeasurementError):
        sample_bits([0.0, 1.0, 2.0], [0.0, 1.0], 0.5, 1.0, 1, 0.5)
    with pytest.raises(MeasurementError):
        sample_bits([0.0, 2.0, 1.0], [0.0, 1.0, 1.0], 0.5, 1.0, 1, 0.5)


def test_ones_density_known_answer():
    assert ones_density([1, 1, 1, 0]) == 0.75
    assert ones_density([0, 0, 0, 1]) == 0.25


def test_ones_density_refuses_empty_and_non_binary():
    with pytest.raises(MeasurementError):
        ones_density([])
    with pytest.raises(MeasurementError):
        ones_density([0, 1, 2])


def test_window_densities_keep_their_order():
    bits = [1, 1, 1, 0] + [1, 0, 0, 0]
    assert window_densities(bits, 4, 2) == [0.75, 0.25]
    assert window_densities(bits[4:] + bits[:4], 4, 2) == [0.25, 0.75]


def test_window_densities_refuse_short_stream():
    with pytest.raises(MeasurementError):
        window_densities([1, 0, 1], 2, 2)


def test_density_to_input_sign_and_scale():
    assert density_to_input(0.625, 1.0) == pytest.approx(0.125)
    assert density_to_input(0.375, 1.0) == pytest.approx(-0.125)
    assert density_to_input(1.0, 1.0) == pytest.approx(0.5)
    with pytest.raises(MeasurementError):
        density_to_input(1.2, 1.0)


def test_read_columns_refuses_garbled_and_missing_files(cases, tmp_path):
    with pytest.raises(MeasurementError):
        read_columns(cases / "garbled_stream.txt", 2)
    with pytest.raises(MeasurementError):
        read_columns(tmp_path / "absent.txt", 2)
    with pytest.raises(MeasurementError):
        read_columns(cases / "three_column_loop.txt", 2)
