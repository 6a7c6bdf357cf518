from .loop import phase_margin
from .noise import density_at, noise_figure_dsb
from .settle import settling_time
from .sine import fit_sine
from .spectrum import droop, reflection, s11_worst
from .waveform import MeasureError, Waveform, read

__all__ = [
    "MeasureError",
    "Waveform",
    "density_at",
    "droop",
    "fit_sine",
    "noise_figure_dsb",
    "phase_margin",
    "read",
    "reflection",
    "s11_worst",
    "settling_time",
]
