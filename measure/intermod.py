import math
import pathlib

import numpy as np

from model import figures
from model.figures import FigureError

from .waveform import MeasureError

IF_TONES = (200e6, 210e6)
SETTLED_MARGIN_DB = 20.0
CONVERGED_SHIFT_DB = 0.3
THIRD_ORDER_SLOPE = 3.0
SLOPE_TOLERANCE = 0.3


def deck_settings(path):
    """tone_dbm and tone_count that a two-tone deck printed in its log."""
    found = read_figures(path, names=("tone_dbm", "tone_count"))
    for name in ("tone_dbm", "tone_count"):
        if name not in found:
            raise MeasureError(f"{path}: the deck printed no {name}")
    if found["tone_count"] not in (1.0, 2.0):
        raise MeasureError(f"{path}: tone_count is {found['tone_count']:g}, not 1 or 2")
    return found["tone_dbm"], int(found["tone_count"])


def read_figures(path, names=None):
    """The 'name = value' lines of a run's log, each name once, only those in names where given.

    A log of ngspice has other lines with ' = ' in them, so a deck's own
    figures are read by name.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such log")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        name, equals, value = line.partition(" = ")
        name = name.strip()
        if not equals or (names is not None and name not in names):
            continue
        try:
            number = float(value)
        except ValueError:
            raise MeasureError(f"{path}: garbled line {line.strip()!r}")
        if not math.isfinite(number):
            raise MeasureError(f"{path}: {name} is {value.strip()}")
        if name in found:
            raise MeasureError(f"{path}: {name} printed twice")
        found[name] = number
    return found


def tone_levels(time, value, tone_dbm, tone_count, tones=IF_TONES):
    """Figures of a two-tone record, or of the first tone alone, over the whole periods of
    the spacing that end at the record's end.

    Both kinds fit the same four bins (the two IF tones and the third-order
    products beside them), so that the first tone's residue in the product
    bins compares with the products of the two tones.
    """
    first, second = tones
    if not second > first > 0:
        raise MeasureError("the second tone must lie above the first")
    spacing = second - first
    lower, upper = 2 * first - second, 2 * second - first
    time = np.asarray(time, dtype=float)
    value = np.asarray(value)
    if np.iscomplexobj(value):
        raise MeasureError("a two-tone needs a real transient column")
    if time.size < 2 or not np.all(np.isfinite(time)) or np.any(np.diff(time) < 0):
        raise MeasureError("the record needs at least two samples in rising time")
    steps = np.diff(time)
    step = float(np.median(steps[steps > 0])) if np.any(steps > 0) else 0.0
    periods = math.floor((time[-1] - time[0]) * spacing + 1e-3)
    begin = time[-1] - periods / spacing
    if periods < 1 or begin < time[0] - 2 * step:
        raise MeasureError(f"the record spans {(time[-1] - time[0]) * spacing:.4f} periods of the "
                           f"{spacing:g} Hz spacing, short of a whole one")

    # The LO's leakage at the IF is far above the products, and on ngspice's
    # uneven steps it leaks into their bins, so the fit takes a uniform grid
    # of the median step over whole periods, where it falls out.
    count = int(round(periods / spacing / step))
    if count < 8 * len(tones) + 2:
        raise MeasureError("too few samples for the tones")
    grid = begin + periods / spacing * np.arange(count) / count
    keep = np.append(steps > 0, True)
    samples = np.interp(grid, time[keep], value[keep])
    try:
        amplitudes = figures.tone_amplitudes(grid, samples, [first, second, lower, upper])
    except FigureError as error:
        raise MeasureError(str(error))
    if min(amplitudes) <= 0:
        raise MeasureError("a bin of the fit is exactly zero")
    first_dbv, second_dbv, lower_dbv, upper_dbv = (20 * math.log10(amplitude)
                                                   for amplitude in amplitudes)
    window = [("window_start_ns", begin * 1e9), ("window_ns", periods / spacing * 1e9)]

    if tone_count == 1:
        if first_dbv <= max(second_dbv, lower_dbv, upper_dbv):
            raise MeasureError(f"no tone at {first:g} Hz above the bins beside it")
        return [("tone_dbv", first_dbv),
                ("residue_lower_dbv", lower_dbv), ("residue_upper_dbv", second_dbv)] + window

    if tone_count != 2:
        raise MeasureError(f"a record of {tone_count} tones")
    # a tone missing from the source leaves its bin far below the other
    if abs(first_dbv - second_dbv) > 3:
        raise MeasureError(f"the tones differ by {abs(first_dbv - second_dbv):.1f} dB, so one is missing")
    if min(first_dbv, second_dbv) <= max(lower_dbv, upper_dbv):
        raise MeasureError("a third-order product is not below the tones")
    try:
        iip3 = figures.iip3_dbm(grid, samples, tone_dbm, first, second)
    except FigureError as error:
        raise MeasureError(str(error))
    return [("first_dbv", first_dbv), ("second_dbv", second_dbv),
            ("im3_lower_dbv", lower_dbv), ("im3_upper_dbv", upper_dbv),
            ("iip3_dbm", iip3)] + window


def corner_summary(low, high, single, half_step, quarter_step=None):
    """IIP3 at two levels and the three checks on them, from the figures of each run.

    low and high are two-tone runs at two levels, single is the first tone alone at
    the lower level and half_step repeats the lower level at half the time step on
    the same tolerances. Where half_step moved the products by 0.3 dB or more,
    quarter_step repeats it at a quarter of the step. Convergence is judged by the
    last halving of the step, half_step against low or quarter_step against
    half_step, and the converged IIP3 is that of the run before it. Each check is
    printed with a pass figure of 1 or 0.
    """
    runs = {"low": low, "high": high, "single": single, "half_step": half_step}
    if quarter_step is not None:
        runs["quarter_step"] = quarter_step
    two_tone = ("tone_dbm", "im3_lower_dbv", "im3_upper_dbv", "iip3_dbm", "window_start_ns")
    needed = {"low": two_tone, "high": two_tone, "half_step": two_tone, "quarter_step": two_tone,
              "single": ("tone_dbm", "residue_lower_dbv", "residue_upper_dbv", "window_start_ns")}
    for role, run in runs.items():
        for name in needed[role]:
            value = run.get(name)
            if value is None or not math.isfinite(value):
                raise MeasureError(f"the {role} run has no figure {name}")
    level = low["tone_dbm"]
    if not high["tone_dbm"] > level:
        raise MeasureError(f"the high level {high['tone_dbm']:g} dBm is not above the low {level:g} dBm")
    for role in runs:
        if role != "high" and runs[role]["tone_dbm"] != level:
            raise MeasureError(f"the {role} run is at {runs[role]['tone_dbm']:g} dBm, "
                               f"not at the low level {level:g} dBm")
    starts = {round(run["window_start_ns"], 1) for run in runs.values()}
    if len(starts) != 1:
        raise MeasureError(f"the runs' windows start at different times: {sorted(starts)} ns")

    sides = ("im3_lower_dbv", "im3_upper_dbv")
    level_step = high["tone_dbm"] - level
    slopes = [(high[side] - low[side]) / level_step for side in sides]
    slope = max(slopes, key=lambda value: abs(value - THIRD_ORDER_SLOPE))
    residue = min(low[side] for side in sides) - max(single["residue_lower_dbv"],
                                                     single["residue_upper_dbv"])
    shift = max(abs(half_step[side] - low[side]) for side in sides)
    summary = [
        ("tone_low_dbm", level),
        ("iip3_low_dbm", low["iip3_dbm"]),
        ("tone_high_dbm", high["tone_dbm"]),
        ("iip3_high_dbm", high["iip3_dbm"]),
        ("im3_low_dbv", min(low[side] for side in sides)),
        ("im3_high_dbv", min(high[side] for side in sides)),
        ("window_start_ns", low["window_start_ns"]),
        ("single_residue_dbv", max(single["residue_lower_dbv"], single["residue_upper_dbv"])),
        ("settled_margin_db", residue),
        ("settled_pass", float(residue >= SETTLED_MARGIN_DB)),
        ("iip3_half_step_dbm", half_step["iip3_dbm"]),
        ("step_shift_db", shift),
    ]
    converged = low
    last_shift = shift
    if quarter_step is not None:
        last_shift = max(abs(quarter_step[side] - half_step[side]) for side in sides)
        converged = half_step
        summary += [("iip3_quarter_step_dbm", quarter_step["iip3_dbm"]),
                    ("quarter_step_shift_db", last_shift)]
    return summary + [
        ("converged_pass", float(last_shift < CONVERGED_SHIFT_DB)),
        ("iip3_converged_dbm", converged["iip3_dbm"]),
        ("im3_slope", slope),
        ("slope_pass", float(abs(slope - THIRD_ORDER_SLOPE) <= SLOPE_TOLERANCE)),
    ]
