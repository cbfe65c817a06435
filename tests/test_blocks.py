import math
import pathlib

import numpy as np
import pytest

from measure import modelrun
from measure.blocks import (dac_noise_current, drawn_device, figures_of, need, output_range,
                            white_and_corner, widened_gain_sweep)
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


# DAC1 noise into the model

RIN_TOTAL = 11099.0
DAC_DENSITY_NV = 400.0

# The ideal loop of the model tests with Rin at 11,099 Ohm, C1, Rg and I1
# scaled to keep the plan's time constants and full scale.
AT_SS_125 = {
    "ota1_gain_db": 180.0, "ota1_gbw_hz": 1e15, "ota1_range_v": 1e6,
    "ota2_gain_db": 180.0, "ota2_gbw_hz": 1e15, "ota2_range_v": 1e6,
    "rin_ohm": RIN_TOTAL, "c1_f": 10.5e-12 * 10e3 / RIN_TOTAL, "rg_ohm": 0.5e6 * RIN_TOTAL / 10e3,
    "i1_one_a": 0.25 / RIN_TOTAL, "i1_zero_a": 0.25 / RIN_TOTAL,
    "noise_on": 1, "noise_corner_hz": 0.0,
}
MODEL_FOLDER = pathlib.Path(__file__).resolve().parents[1] / "build" / "model_tests"


def test_dac_noise_current_known_answer():
    assert dac_noise_current(45.5, RIN_TOTAL) == pytest.approx(4.0995e-12, rel=1e-4)
    assert dac_noise_current(45.5, 9e3) == pytest.approx(5.0556e-12, rel=1e-4)
    assert dac_noise_current(0.0, RIN_TOTAL) == 0.0


@pytest.mark.parametrize("arguments", [(45.5, 0.0), (45.5, -11e3), (-1.0, 11e3),
                                       (math.nan, 11e3), (45.5, math.inf)])
def test_dac_noise_current_fails_on_bad_figures(arguments):
    with pytest.raises(MeasurementError):
        dac_noise_current(*arguments)


def mean_sndr(parameters):
    # one record scatters by about 0.3 dB, so three fixed seeds
    return np.mean([modelrun.tone_run({**parameters, "seed": seed}, MODEL_FOLDER, -6.0, 101)[0]
                    for seed in (3, 4, 5)])


def dac_only(current_a):
    return {**AT_SS_125, "noise_white_v": 0.0, "dac1_noise_100k_a": current_a,
            "dac1_noise_1m_a": current_a, "dac1_noise_16m_a": current_a}


def test_dac_noise_reaches_the_model_at_its_measured_density():
    # 400 nV/rtHz gives about 59 dB at -6 dBFS, 14 dB under the loop's own
    # quantization noise, so a factor of two in power moves the SNDR by 5 dB
    at_input = mean_sndr({**AT_SS_125, "noise_white_v": DAC_DENSITY_NV * 1e-9,
                          "dac1_noise_100k_a": 0.0, "dac1_noise_1m_a": 0.0,
                          "dac1_noise_16m_a": 0.0})
    converted = mean_sndr(dac_only(dac_noise_current(DAC_DENSITY_NV, RIN_TOTAL)))
    assert converted == pytest.approx(at_input, abs=0.5)

    # the conversion signed off before, a density over 2 Rin
    halved = mean_sndr(dac_only(DAC_DENSITY_NV * 1e-9 / (2.0 * RIN_TOTAL)))
    assert halved - at_input > 4.0
