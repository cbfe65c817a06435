import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def second_order_stream(inputs):
    """Bits of an ideal discrete-time second-order modulator (CIFB, NTF (1 - z^-1)^2)."""
    first = second = 0.0
    bits = []
    for value in inputs:
        bit = 1 if second >= 0 else 0
        feedback = 2 * bit - 1
        first += value - feedback
        second += first - feedback
        bits.append(bit)
    return np.array(bits)


def continuous_loop(input_v, clocks, steps=64, delay_steps=2):
    """Ideal continuous-time Ishwake loop on a fine Euler grid, in the circuit's units.

    Returns the DAC bits (bit k decided at edge k, applied from half a period plus
    delay_steps after it), the grid times and both integrators' differential outputs.
    """
    period, rin, c1, i1 = 31.25e-9, 10e3, 10.5e-12, 25e-6
    r2, c2, i2, rz, rg = 23.3e3, 8e-12, 4.3e-6, 2.52e3, 0.5e6
    step = period / steps
    v1 = charge2 = 0.0
    sign = -1.0
    bits, times, first, second = [], [], [], []
    switch = steps // 2 + delay_steps
    for index in range(clocks * steps):
        within = index % steps
        current2 = v1 / r2 - 2 * i2 * sign
        v2 = charge2 + rz * current2
        if within == 0:
            bits.append(1 if v2 > 0 else 0)
        if within == switch and len(bits) > 0:
            sign = 2.0 * bits[-1] - 1.0
            current2 = v1 / r2 - 2 * i2 * sign
            v2 = charge2 + rz * current2
        times.append(index * step)
        first.append(v1)
        second.append(v2)
        v1 += step * (input_v / rin - 2 * i1 * sign - v2 / rg) / c1
        charge2 += step * current2 / c2
    return np.array(bits), np.array(times), np.array(first), np.array(second)


@pytest.fixture
def cases():
    return CASES
