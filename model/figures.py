import math

import numpy as np

BOLTZMANN = 1.380649e-23
REFERENCE_TEMPERATURE = 290.0


class FigureError(Exception):
    pass


def tone_amplitudes(time, value, frequencies):
    """Amplitudes of tones of known frequency, fitted together with DC.

    The record must hold whole periods of every tone's spacing, so that the
    tones and their neighbours do not leak into each other.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size != value.size or time.size < 2 * len(frequencies) + 2:
        raise FigureError("too few samples for the tones")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(value)):
        raise FigureError("samples must be finite")
    if np.any(np.diff(time) <= 0):
        raise FigureError("sample times must rise")
    columns = [np.ones_like(time)]
    for frequency in frequencies:
        if not frequency > 0:
            raise FigureError(f"tone frequency {frequency} must be positive")
        columns += [np.cos(2 * math.pi * frequency * time), np.sin(2 * math.pi * frequency * time)]
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), value, rcond=None)
    return [float(math.hypot(solution[1 + 2 * i], solution[2 + 2 * i]))
            for i in range(len(frequencies))]


def iip3_dbm(time, value, tone_dbm, first_if, second_if):
    """Input IP3 of a two-tone output record, the lower of its two sides.

    Each side extrapolates its fundamental and the third-order product beside
    it: IIP3 = P_in + (P_fundamental - P_product) / 2, with P_in the level of
    each tone.
    """
    if not second_if > first_if:
        raise FigureError("the second tone must lie above the first")
    lower = 2 * first_if - second_if
    upper = 2 * second_if - first_if
    first, second, product_lower, product_upper = tone_amplitudes(
        time, value, [first_if, second_if, lower, upper])
    if min(first, second) <= 0:
        raise FigureError("a fundamental is missing from the record")
    if min(product_lower, product_upper) <= 0:
        raise FigureError("a third-order product is exactly zero")
    sides = [tone_dbm + 10 * math.log10(first / product_lower),
             tone_dbm + 10 * math.log10(second / product_upper)]
    return min(sides)


def noise_floor_dbm(noise_figure_db, bandwidth_hz):
    """Noise floor at the input in a bandwidth, -174 dBm/Hz + NF + 10 log10 B."""
    if not bandwidth_hz > 0:
        raise FigureError("bandwidth must be positive")
    thermal = 10 * math.log10(BOLTZMANN * REFERENCE_TEMPERATURE * 1e3)
    return thermal + noise_figure_db + 10 * math.log10(bandwidth_hz)


def sfdr_db(iip3, noise_figure_db, bandwidth_hz):
    """Spurious-free dynamic range, 2/3 (IIP3 - noise floor)."""
    floor = noise_floor_dbm(noise_figure_db, bandwidth_hz)
    if not iip3 > floor:
        raise FigureError(f"IIP3 {iip3:.1f} dBm lies below the noise floor {floor:.1f} dBm")
    return 2 / 3 * (iip3 - floor)


def noise_density(noise_figure_db, source_resistance=50.0):
    """Input-referred density in V^2/Hz of the source EMF for a noise figure."""
    return 10 ** (noise_figure_db / 10) * 4 * BOLTZMANN * REFERENCE_TEMPERATURE * source_resistance


def magnitude_difference(first, second):
    if not (math.isfinite(first) and math.isfinite(second)):
        raise FigureError("both values must be finite")
    return abs(first - second)
