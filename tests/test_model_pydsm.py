import math
import pathlib

import numpy as np
import pytest
from pydsm.delsig import simulateDSM
from scipy.linalg import expm

from measure import modelrun

ROOT = pathlib.Path(__file__).resolve().parents[1]
MODEL_FOLDER = ROOT / "build" / "model_tests"

PERIOD = 31.25e-9
PLAN = {"rin_ohm": 10e3, "c1_f": 10.5e-12, "rg_ohm": 0.5e6, "r2_ohm": 23.3e3, "c2_f": 8e-12,
        "rz_ohm": 2.52e3, "i1_a": 25e-6, "i2_a": 4.3e-6}
IDEAL = {
    "ota1_gain_db": 180.0, "ota1_gbw_hz": 1e15, "ota1_range_v": 1e6,
    "ota2_gain_db": 180.0, "ota2_gbw_hz": 1e15, "ota2_range_v": 1e6,
    "noise_on": 0, "comp_offset_v": 0.0, "dac_delay_s": 0.0,
    "dac1_rise_charge_c": 0.0, "dac1_fall_charge_c": 0.0, "direct_share": 1.0, "ramp_share": 1.0,
}
CLOCKS = modelrun.CLOCKS
SETTLE = modelrun.SETTLE_CLOCKS


def model_parameters(k=1.0, resonator_sign=1.0):
    """The plan's elements with every capacitor scaled by k, so RC scales by k and full scale holds."""
    return {**IDEAL, "rin_ohm": PLAN["rin_ohm"], "c1_f": PLAN["c1_f"] * k,
            "rg_ohm": PLAN["rg_ohm"] * resonator_sign, "r2_ohm": PLAN["r2_ohm"],
            "c2_f": PLAN["c2_f"] * k, "rz_ohm": PLAN["rz_ohm"],
            "i1_one_a": PLAN["i1_a"], "i1_zero_a": PLAN["i1_a"],
            "i2_one_a": PLAN["i2_a"], "i2_zero_a": PLAN["i2_a"]}


def discrete_loop(k=1.0):
    """ABCD of the plan's loop sampled at the clock, in the delta-sigma toolbox's form.

    Time is in clock periods. With L(s) = A/s^2 + B/s + D, x = Rz C2/T,
    y = I2 C1 R2/(I1 T) and g = T^2/(Rg C1 R2 C2), the loop normalised by A and
    by the full scale 2 I1 Rin is

        z1' = u - b - g w      first integrator, u = 1 at full scale
        z2' = z1 - y b         second integrator's capacitor
        w = z2 + x z1 - x y b  comparator input, with the direct path

    where b is the DAC bit, NRZ from half a clock after each decision. The
    input is held over each clock, as the testbench holds it, so sampling with
    the exact matrix exponential gives the loop with no approximation.
    """
    c1, r2 = PLAN["c1_f"] * k, PLAN["r2_ohm"]
    c2, rz, rg = PLAN["c2_f"] * k, PLAN["rz_ohm"], PLAN["rg_ohm"]
    i1, i2 = PLAN["i1_a"], PLAN["i2_a"]
    x = rz * c2 / PERIOD
    y = i2 * c1 * r2 / (i1 * PERIOD)
    g = PERIOD ** 2 / (rg * c1 * r2 * c2)

    state = np.array([[-g * x, -g], [1.0, 0.0]])
    from_input = np.array([1.0, 0.0])
    from_bit = np.array([-(1.0 - g * x * y), -y])

    def integral(start, end):
        # integral of e^(state s) over s from start to end
        def from_zero(t):
            augmented = np.zeros((4, 4))
            augmented[:2, :2] = state
            augmented[:2, 2:] = np.eye(2)
            return expm(augmented * t)[:2, 2:]
        return from_zero(end) - from_zero(start)

    # states z1, z2 and the bit held since the last DAC edge
    a = np.zeros((3, 3))
    a[:2, :2] = expm(state)
    a[:2, 2] = integral(0.5, 1.0) @ from_bit
    b = np.zeros((3, 2))
    b[:2, 0] = integral(0.0, 1.0) @ from_input
    b[:2, 1] = integral(0.0, 0.5) @ from_bit
    b[2, 1] = 1.0
    c = np.array([[x, 1.0, -x * y]])
    return np.block([[a, b], [c, np.zeros((1, 2))]])


def discrete_sqnr(k, tone_bin, level_dbfs=-6.0):
    # the testbench's input, sampled mid-clock with zero phase where recording starts
    cycles = tone_bin / CLOCKS
    clock = np.arange(SETTLE + CLOCKS)
    phase = -2 * math.pi * ((cycles * SETTLE) % 1.0)
    full_scale = 2 * PLAN["i1_a"] * PLAN["rin_ohm"]
    u = 0.5 * 10 ** (level_dbfs / 20) / full_scale * np.sin(
        2 * np.pi * ((cycles * (clock + 0.5)) % 1.0) + phase)
    v = np.ravel(simulateDSM(u, discrete_loop(k))[0])
    bits = (v[SETTLE:] > 0).astype(int)
    return modelrun.sndr_db(bits, tone_bin, modelrun.band_bins(CLOCKS))


def model_sqnr(parameters, tone_bin, level_dbfs=-6.0):
    value, _ = modelrun.tone_run(parameters, MODEL_FOLDER, level_dbfs, tone_bin)
    return value


def test_discrete_loop_gives_the_plans_sqnr():
    # the plan quotes about 73.5 dB at k = 1 from four tones averaged
    values = [discrete_sqnr(1.0, tone_bin) for tone_bin in modelrun.TONE_BINS]
    assert np.mean(values) == pytest.approx(73.5, abs=1.5)


def test_discrete_loop_sign_and_scale():
    # A direct path of the wrong sign or a missing half-clock delay makes the
    # loop unstable, and a tone at full scale overloads it.
    assert discrete_sqnr(1.0, 101) > 65.0
    assert discrete_sqnr(1.0, 101, level_dbfs=3.0) < 40.0


@pytest.mark.parametrize("k", [1.0, 1.235])
def test_ideal_model_against_pydsm(k):
    model = [model_sqnr(model_parameters(k), tone_bin) for tone_bin in modelrun.TONE_BINS]
    reference = [discrete_sqnr(k, tone_bin) for tone_bin in modelrun.TONE_BINS]
    assert np.mean(model) == pytest.approx(np.mean(reference), abs=1.5)


def test_reversed_resonator_is_seen():
    model = [model_sqnr(model_parameters(1.0, resonator_sign=-1.0), tone_bin)
             for tone_bin in modelrun.TONE_BINS]
    reference = [discrete_sqnr(1.0, tone_bin) for tone_bin in modelrun.TONE_BINS]
    assert np.mean(reference) - np.mean(model) > 1.5
