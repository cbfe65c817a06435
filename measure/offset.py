"""Input-referred offset from a short stream, corrected by the first integrator's state."""

import numpy as np

from .stream import MeasurementError


def window_length(bits, start, shortest, longest):
    """Clocks from edge start to the window end that best balances the count.

    bits[k] is the DAC bit that holds from the falling edge after clock k to the
    next one. A window from edge start to edge start + N takes half of bit
    start - 1 and half of bit start + N - 1. Only ends on the bit we started in
    are taken, so that the DAC's switching delay cancels and needs no known value.
    Of those, the one whose weighted count is nearest zero is chosen, because the
    count is scaled by the full scale, which is only known to a few percent.
    """
    bits = np.asarray(bits)
    if start < 1:
        raise MeasurementError("the window needs the bit before its first edge")
    best = None
    for length in range(shortest, longest + 1):
        if start + length > bits.size:
            break
        if bits[start + length - 1] != bits[start - 1]:
            continue
        count = abs(weighted_count(bits, start, length))
        if best is None or count < best[0]:
            best = (count, length)
    if best is None:
        raise MeasurementError(
            f"no window of {shortest} to {longest} clocks from clock {start} ends on bit "
            f"{bits[start - 1]} within {bits.size} bits")
    return best[1]


def weighted_count(bits, start, length):
    """Sum of the DAC signs over the window, with half weight on its two end bits."""
    bits = np.asarray(bits)
    if not np.all((bits == 0) | (bits == 1)):
        raise MeasurementError("stream holds values other than 0 and 1")
    signs = 2.0 * bits[start - 1:start + length] - 1.0
    if signs.size != length + 1:
        raise MeasurementError(f"{bits.size} bits, the window needs {start + length}")
    weights = np.ones(length + 1)
    weights[0] = weights[-1] = 0.5
    return float(np.dot(weights, signs))


def corrected_input(bits, start, length, v1_change, v2_mean, period, full_scale_pp, rc,
                    rin_over_rg):
    """Input that the first integrator's charge balance gives over the window, in volts.

    Per clock period T the first integrator obeys
        C1 dV1/dt = Vin/Rin - 2 I1 s - V2/Rg,   s = 2 bit - 1,
    so over N clocks Vin = 2 I1 Rin mean(s) + Rin C1 dV1/(N T) + (Rin/Rg) mean(V2),
    where 2 I1 Rin is half the peak-to-peak full scale. The OTA's finite gain
    is left out.
    """
    mean_sign = weighted_count(bits, start, length) / length
    return (full_scale_pp / 2.0 * mean_sign + rc * v1_change / (length * period)
            + rin_over_rg * v2_mean)
