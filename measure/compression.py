import numpy as np

from .waveform import MeasureError


def input_compression_point(levels_dbm, gains_db, drop_db=1.0):
    """Input power at which the gain falls drop_db below the gain at the lowest level.

    The gain is interpolated linearly in dB between adjacent levels.
    """
    levels = np.asarray(levels_dbm, dtype=float)
    gains = np.asarray(gains_db, dtype=float)
    if levels.size < 2 or levels.size != gains.size:
        raise MeasureError("compression needs two or more levels, each with one gain")
    if not np.all(np.isfinite(levels)) or not np.all(np.isfinite(gains)):
        raise MeasureError("compression levels and gains must be finite")
    if np.any(np.diff(levels) <= 0):
        raise MeasureError("compression levels must rise")
    target = gains[0] - drop_db
    for index in range(1, levels.size):
        if gains[index] <= target:
            above, below = gains[index - 1], gains[index]
            share = (above - target) / (above - below)
            return float(levels[index - 1] + share * (levels[index] - levels[index - 1]))
    raise MeasureError(f"the gain fell by less than {drop_db:g} dB up to {levels[-1]:g} dBm")
