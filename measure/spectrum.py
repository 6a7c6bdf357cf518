import numpy as np

from .waveform import MeasureError

FLOOR_DB = -200.0


def decibels(magnitude):
    """20 log10 with a floor, so that a perfect match reads -200 dB."""
    magnitude = np.abs(np.asarray(magnitude))
    return 20 * np.log10(np.maximum(magnitude, 10 ** (FLOOR_DB / 20)))


def in_band(frequency, values, band):
    """Points inside the band, with the band edges added by interpolation."""
    low, high = band
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values, dtype=float)
    if not low < high:
        raise MeasureError(f"band {low:g} to {high:g} Hz is empty")
    if frequency[0] > low or frequency[-1] < high:
        raise MeasureError(
            f"data cover {frequency[0]:g} to {frequency[-1]:g} Hz, "
            f"short of the band {low:g} to {high:g} Hz"
        )
    inside = (frequency > low) & (frequency < high)
    band_frequency = np.concatenate(([low], frequency[inside], [high]))
    band_values = np.concatenate(
        ([np.interp(low, frequency, values)], values[inside], [np.interp(high, frequency, values)])
    )
    return band_frequency, band_values


def reflection(v_in, emf):
    """S11 of a port driven by EMF emf behind the reference resistance."""
    if emf == 0:
        raise MeasureError("source EMF must not be zero")
    return 2 * np.asarray(v_in) / emf - 1


def s11_worst(frequency, v_in, emf, band):
    """Highest |S11| in dB within the band and its frequency."""
    if not np.iscomplexobj(v_in):
        raise MeasureError("S11 needs the complex AC voltage at the input")
    band_frequency, s11_db = in_band(frequency, decibels(reflection(v_in, emf)), band)
    worst = int(np.argmax(s11_db))
    return float(s11_db[worst]), float(band_frequency[worst])


def droop(frequency, gain, band):
    """Peak minus lowest gain in dB within the band, and the peak's frequency."""
    gain_db = decibels(gain)
    if np.any(np.abs(gain) == 0):
        raise MeasureError("gain is zero at some point")
    band_frequency, band_db = in_band(frequency, gain_db, band)
    peak = int(np.argmax(band_db))
    return float(band_db[peak] - band_db.min()), float(band_frequency[peak])
