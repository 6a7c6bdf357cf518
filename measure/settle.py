import numpy as np

from .waveform import MeasureError


def settling_time(time, value, start=None, tolerance=0.02, final_fraction=0.05):
    """Time after start at which value enters and stays within tolerance of its
    final value, the mean of the last final_fraction of the record."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value)
    if np.iscomplexobj(value):
        raise MeasureError("settling needs a real transient column")
    if not 0 < tolerance < 1 or not 0 < final_fraction < 1:
        raise MeasureError("tolerance and final fraction lie between 0 and 1")
    start = time[0] if start is None else start
    if not time[0] <= start < time[-1]:
        raise MeasureError(f"start {start:g} s lies outside the record {time[0]:g} to {time[-1]:g} s")
    tail_start = time[-1] - final_fraction * (time[-1] - time[0])
    tail = time >= tail_start
    if np.count_nonzero(tail) < 2:
        raise MeasureError("too few samples in the final part of the record")
    final = np.trapezoid(value[tail], time[tail]) / (time[tail][-1] - time[tail][0])
    if final == 0:
        raise MeasureError("final value is zero, so a relative tolerance has no meaning")
    limit = tolerance * abs(final)
    error = np.abs(value - final)

    # last sample after start outside the band, then the entry by interpolation
    after = time >= start
    outside = np.flatnonzero(after & (error > limit))
    if outside.size == 0:
        return 0.0, float(final)
    last = outside[-1]
    if last == time.size - 1:
        raise MeasureError("signal is outside the band at the end of the record")
    deviation = value - final
    edge = limit if deviation[last] > 0 else -limit
    fraction = (deviation[last] - edge) / (deviation[last] - deviation[last + 1])
    entry = time[last] + fraction * (time[last + 1] - time[last])
    if entry >= tail_start:
        raise MeasureError(
            f"signal settles only at {entry:g} s, inside the last part used for its final value"
        )
    return float(max(entry, start) - start), float(final)
