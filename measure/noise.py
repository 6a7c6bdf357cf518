import math

import numpy as np

from .waveform import MeasureError

BOLTZMANN = 1.380649e-23
REFERENCE_TEMPERATURE = 290.0


def density_at(frequency, density, at):
    """A noise density in V^2/Hz at one frequency, interpolated in the sweep."""
    frequency = np.asarray(frequency, dtype=float)
    if np.iscomplexobj(density):
        raise MeasureError("a noise density is a real column")
    if frequency.size == 1 or at < frequency[0] or at > frequency[-1]:
        match = np.isclose(frequency, at, rtol=1e-6, atol=0)
        if not match.any():
            raise MeasureError(
                f"noise data cover {frequency[0]:g} to {frequency[-1]:g} Hz, not {at:g} Hz"
            )
        value = float(density[np.flatnonzero(match)[0]])
    else:
        value = float(np.interp(at, frequency, density))
    if not value > 0:
        raise MeasureError(f"noise density at {at:g} Hz is {value:g}, not positive")
    return value


def noise_figure_dsb(rf_densities, if_densities, gain, source_resistance=50.0):
    """DSB noise figure in dB.

    This is an estimate, because ngspice has no periodic noise analysis. The
    quad is held at each LO extreme in turn. rf_densities are the densities at
    the RF frequency referred to the source EMF, one for each hold, and give
    the RF side's noise factor. if_densities are the IF output densities for
    each hold, the IF side's own noise, which reaches the input through the
    conversion gain (IF differential over source EMF) and counts against the
    source noise of both sidebands.
    """
    if not rf_densities or not if_densities:
        raise MeasureError("noise figure needs RF and IF densities")
    if not gain > 0 or not math.isfinite(gain):
        raise MeasureError(f"conversion gain must be positive, got {gain}")
    if not source_resistance > 0:
        raise MeasureError("source resistance must be positive")
    source = 4 * BOLTZMANN * REFERENCE_TEMPERATURE * source_resistance
    factor = np.mean(rf_densities) / source + np.mean(if_densities) / (2 * gain**2 * source)
    return 10 * math.log10(factor)
