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


@pytest.fixture
def cases():
    return CASES
