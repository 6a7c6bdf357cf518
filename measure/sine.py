import math

import numpy as np

from .waveform import MeasureError

MAXIMUM_SAMPLES = 2_000_000


def fit_sine(time, value, frequency, periods=None, harmonics=0, start=None):
    """Amplitude, phase in degrees (of cos at t = 0) and DC of a tone of known
    frequency, fitted over whole periods that end at the record's end."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value)
    if np.iscomplexobj(value):
        raise MeasureError("a sine fit needs a real transient column")
    if not frequency > 0:
        raise MeasureError(f"frequency must be positive, got {frequency}")
    if time.size < 2:
        raise MeasureError("a sine fit needs at least two samples")
    period = 1 / frequency
    first = time[0] if start is None else max(start, time[0])
    available = int(math.floor((time[-1] - first) / period * (1 + 1e-9)))
    if periods is None:
        periods = available
    if periods < 1 or periods > available:
        raise MeasureError(
            f"the record holds {available} whole periods of {frequency:g} Hz after "
            f"{first:g} s, and the fit needs {max(periods, 1)}"
        )
    window = periods * period
    begin = time[-1] - window

    # ngspice steps are not uniform, so resample at twice the density of the
    # median step; whole periods on a uniform grid keep harmonics orthogonal
    inside = time[time >= begin]
    steps = np.diff(inside)
    steps = steps[steps > 0]
    if steps.size == 0:
        raise MeasureError("no time steps inside the fitted window")
    count = int(min(MAXIMUM_SAMPLES, max(64 * periods, 2 * window / np.median(steps))))
    grid = begin + window * np.arange(count) / count
    # keep the last of repeated time points, as ngspice writes at breakpoints
    keep = np.append(np.diff(time) > 0, True)
    samples = np.interp(grid, time[keep], value[keep])

    omega = 2 * math.pi * frequency
    basis = [np.ones(count)]
    for harmonic in range(1, harmonics + 2):
        basis += [np.cos(harmonic * omega * grid), np.sin(harmonic * omega * grid)]
    coefficients = np.linalg.lstsq(np.column_stack(basis), samples, rcond=None)[0]
    in_phase, quadrature = coefficients[1], coefficients[2]
    amplitude = math.hypot(in_phase, quadrature)
    phase = math.degrees(math.atan2(-quadrature, in_phase))
    return amplitude, phase, float(coefficients[0])
