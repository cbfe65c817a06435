"""Phase margin from a simulated loop gain."""

import numpy as np

from .stream import MeasurementError


def phase_margin(frequency, gain):
    """Least phase margin in degrees over every downward unity crossing of the loop gain.

    gain is the complex return ratio T of a negative-feedback loop, positive at
    low frequency. The phase is unwrapped from the lowest frequency, taken in
    (-180, 180], and the margin at a crossing is 180 - |phase|, so a phase that
    climbs towards +180 counts as well as one that falls towards -180, and a
    phase past either is a negative margin. Returns (margin, crossing frequency).
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.size < 2 or frequency.shape != gain.shape:
        raise MeasurementError("loop gain too short or ragged")
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequency is not increasing")
    if not np.all(np.isfinite(gain)) or np.any(gain == 0):
        raise MeasurementError("loop gain holds zero or values that are not finite")
    if abs(gain[0]) > 1.0 and gain[0].real < 0.0:
        raise MeasurementError("loop gain above unity is negative at the lowest frequency: "
                               "positive feedback, or the return ratio's sign is swapped")
    magnitude_db = 20.0 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    crossings = np.nonzero((magnitude_db[:-1] >= 0.0) & (magnitude_db[1:] < 0.0))[0]
    if crossings.size == 0:
        raise MeasurementError("loop gain never falls through unity")
    worst = None
    for index in crossings:
        share = magnitude_db[index] / (magnitude_db[index] - magnitude_db[index + 1])
        log_f = np.log10(frequency[index]) + share * (
            np.log10(frequency[index + 1]) - np.log10(frequency[index]))
        crossing_phase = phase[index] + share * (phase[index + 1] - phase[index])
        margin = 180.0 - abs(crossing_phase)
        if worst is None or margin < worst[0]:
            worst = (float(margin), float(10.0 ** log_f))
    return worst
