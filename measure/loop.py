import math

import numpy as np

from .waveform import MeasureError


def phase_margin(frequency, loop_gain):
    """Phase margin in degrees and unity-gain frequency of a negative-feedback
    loop gain L(f), L(0) large and positive. Where |L| crosses 1 more than
    once, the crossing with the least margin is returned."""
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain)
    if not np.iscomplexobj(loop_gain):
        raise MeasureError("phase margin needs a complex loop gain")
    if frequency.size < 2 or np.any(frequency <= 0):
        raise MeasureError("phase margin needs two or more positive frequencies")
    if loop_gain[0].real <= 0:
        raise MeasureError(
            f"loop gain at {frequency[0]:g} Hz is {loop_gain[0]:.3g}, not positive, "
            "so the sign convention or the loop break is wrong"
        )
    magnitude = np.abs(loop_gain)
    if magnitude[0] <= 1:
        raise MeasureError(f"|L| is {magnitude[0]:.3g} at {frequency[0]:g} Hz, not above 1")
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    above = magnitude >= 1
    crossings = np.flatnonzero(above[:-1] != above[1:])
    if crossings.size == 0:
        raise MeasureError(f"|L| never crosses 1 up to {frequency[-1]:g} Hz")
    results = []
    for index in crossings:
        log_frequency = np.log(frequency[index : index + 2])
        log_magnitude = np.log(magnitude[index : index + 2])
        fraction = -log_magnitude[0] / (log_magnitude[1] - log_magnitude[0])
        unity = math.exp(log_frequency[0] + fraction * (log_frequency[1] - log_frequency[0]))
        crossing_phase = phase[index] + fraction * (phase[index + 1] - phase[index])
        results.append((180 + crossing_phase, unity))
    margin, unity = min(results)
    return float(margin), float(unity)
