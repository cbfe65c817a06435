import math
import pathlib

import pytest

from measure.blocks import (drawn_device, figures_of, need, output_range, white_and_corner,
                            widened_gain_sweep)
from measure.stream import MeasurementError


def test_white_level_and_corner_known_answer():
    # W = 20 nV, fc = 36 kHz: S(10k) = W^2 * 4.6, S(224k) = W^2 * 1.1607
    white, corner = 20e-9, 36e3
    low = white * math.sqrt(1 + corner / 1e4)
    high = white * math.sqrt(1 + corner / 224e3)
    found_white, found_corner = white_and_corner(low, 1e4, high, 224e3)
    assert found_white == pytest.approx(white, rel=1e-9)
    assert found_corner == pytest.approx(corner, rel=1e-9)


def test_flat_or_rising_spectrum_has_no_corner():
    assert white_and_corner(20e-9, 1e4, 20e-9, 224e3) == (20e-9, 0.0)
    assert white_and_corner(18e-9, 1e4, 20e-9, 224e3) == (20e-9, 0.0)


@pytest.mark.parametrize("arguments", [(0.0, 1e4, 20e-9, 224e3), (30e-9, 224e3, 20e-9, 1e4),
                                       (1e-6, 1e4, 1e-9, 224e3)])
def test_bad_noise_spots_fail(arguments):
    with pytest.raises(MeasurementError):
        white_and_corner(*arguments)


@pytest.mark.parametrize("positive, negative, expected",
                         [((0.9, 0.8), (0.7, 0.9), 0.6), ((0.7, 0.9), (0.9, 0.8), 0.6)])
def test_output_range_takes_the_shorter_side_in_either_order(positive, negative, expected):
    # the gain falls 20 dB below the 60 dB mid value at positive[0] and -negative[0]
    steps = [0.2, 0.4, 0.6, 0.8, 1.0]
    points = [(0.0, 60.0)]
    for out in steps:
        points.append((out, 30.0 if out >= positive[0] else 55.0))
        points.append((-out, 30.0 if out >= negative[0] else 55.0))
    assert output_range(points, 60.0) == pytest.approx(expected)


def test_output_range_fails_without_points_or_gain():
    with pytest.raises(MeasurementError):
        output_range([], 60.0)
    with pytest.raises(MeasurementError):
        output_range([(0.0, 60.0), (0.2, 10.0), (-0.2, 10.0)], 60.0)
    with pytest.raises(MeasurementError):
        output_range([(0.0, 60.0), (0.2, 55.0)], 60.0)


def test_figures_of_keeps_the_last_value_and_skips_noise():
    text = "Note: gmin stepping\nrz_ohm = 2522.6\nrz_ohm = 2600\ngarbled = 1.2.3\n"
    assert figures_of(text) == {"rz_ohm": 2600.0}
    with pytest.raises(MeasurementError):
        need(figures_of(text), ["rz_ohm", "c2_pf"], "ota2_step")


def test_drawn_device_reads_model_and_sizes():
    text = "XRINP INP VGP VSSA rppd w=2u l=69.4u b=0\nXC1P VGP OUTN cap_cmim w=83.67u l=83.67u\n"
    assert drawn_device(text, "XRINP", "int1") == ("rppd", "w=2u l=69.4u b=0")
    assert drawn_device(text, "XC1P", "int1") == ("cap_cmim", "w=83.67u l=83.67u")
    with pytest.raises(MeasurementError):
        drawn_device(text, "XRGP", "int1")


def test_gain_sweep_that_no_longer_matches_fails():
    with pytest.raises(MeasurementError):
        widened_gain_sweep(["OTA1 gain", "let targets = vector(5)"], "ota1")


def test_noise_bench_replica_is_the_drawn_input_resistor():
    # dac_noise refers DAC1's current through this replica plus the 1 kOhm source
    root = pathlib.Path(__file__).resolve().parents[1]
    drawn = drawn_device((root / "circuits" / "int1.spice").read_text(), "XRINP", "int1")
    replica = drawn_device((root / "benches" / "dac_noise.sp").read_text(), "XRt", "dac_noise")
    assert replica == drawn
