"""Draw the datasheet's curves from the folder of one sign-off run.

python3 tools/datasheet_plots.py [--run build/signoff/ondrx24] [--band build/gain_band]
    [--model RUN] [--only gain|table|wake] [--out doc]

The gain curve takes the model's curve from the model bench of --model (the
sign-off run by default) and the transistors' points from the gain_band bench
of --band, and prints the model's error at each point as a table. The wake-up
curve takes Q1's current from the standby bench of --run, which may be the
folder of a signoff sim run of that bench alone.
"""

import argparse
import csv
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure import spectrum, waveform  # noqa: E402
from tools.reference import ReferenceDeckError, nominal_reference  # noqa: E402

CURVE_CORNERS = ["tt", "ss_hot", "ff_cold"]
BAND_GHZ = [21, 24, 27]
ALL_CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]
SIZE = (6.4, 3.6)
# standby's fall in benches/standby.sp
STANDBY_FALL_S = 2.02e-6
WAKE_BUDGET_US = 2.0


class PlotError(Exception):
    pass


def read_values(run):
    path = run / "spec" / "values.csv"
    if not path.exists():
        raise PlotError(f"{path} is missing, so the run left no figures")
    values = {}
    with path.open() as handle:
        for row in csv.DictReader(handle):
            values[(row["row"], row["where"])] = float(row["value"])
    return values


def figure(values, row, where):
    try:
        return values[(row, where)]
    except KeyError:
        raise PlotError(f"row {row} has no figure at {where!r} in the run")


def bench_file(run, bench, corner, name):
    path = run / "spec" / bench / corner / name
    if not path.exists():
        raise PlotError(f"{path} is missing")
    return path


def pyplot():
    # matplotlib is loaded on first use, so that the error table needs numpy alone
    try:
        import matplotlib
    except ImportError:
        raise PlotError("matplotlib is not installed, so no curve can be drawn")
    matplotlib.use("Agg")
    import matplotlib.pyplot
    return matplotlib.pyplot


def new_axes():
    return pyplot().figure(figsize=SIZE).gca()


def save(axes, path):
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    axes.figure.tight_layout()
    axes.figure.savefig(path, dpi=100)
    pyplot().close(axes.figure)
    print(f"wrote {path}")


def model_curve(model_run, corner):
    data = waveform.read(bench_file(model_run, "model", corner, "model_gain.txt"))
    return data.scale / 1e9, data.column("conv_gain_db")


def model_gain_at(frequency_ghz, curve_ghz, curve_db):
    if not curve_ghz[0] <= frequency_ghz <= curve_ghz[-1]:
        raise PlotError(f"the model's curve spans {curve_ghz[0]:g} to {curve_ghz[-1]:g} GHz, "
                        f"not {frequency_ghz:g} GHz")
    return float(np.interp(frequency_ghz, curve_ghz, curve_db))


def band_errors(model_run, band_values):
    """Rows of corner, frequency, model, transistors and model less transistors in dB."""
    rows = []
    for corner in CURVE_CORNERS:
        curve_ghz, curve_db = model_curve(model_run, corner)
        for frequency in BAND_GHZ:
            model = model_gain_at(frequency, curve_ghz, curve_db)
            transistors = figure(band_values, f"conv_gain_{frequency}ghz", corner)
            rows.append((corner, frequency, model, transistors, model - transistors))
    return rows


def error_table(rows):
    lines = ["| corner | RF (GHz) | model (dB) | transistors (dB) | model less transistors (dB) |",
             "|---|---|---|---|---|"]
    for corner, frequency, model, transistors, error in rows:
        lines.append(f"| {corner} | {frequency:.1f} | {model:.2f} | {transistors:.2f} | {error:+.2f} |")
    return "\n".join(lines)


def plot_gain(model_run, band_values, out):
    rows = band_errors(model_run, band_values)
    print(error_table(rows))
    axes = new_axes()
    for corner in CURVE_CORNERS:
        curve_ghz, curve_db = model_curve(model_run, corner)
        line, = axes.plot(curve_ghz, curve_db, label=f"{corner}, model")
        points = [(frequency, transistors) for name, frequency, _, transistors, _ in rows
                  if name == corner]
        axes.plot(*zip(*points), "o", color=line.get_color(),
                  label=f"{corner}, extracted (gain_band)")
    axes.axhline(8, color="k", linestyle="--", linewidth=0.8, label="limit at 24 GHz")
    axes.axvspan(21, 27, color="0.9", zorder=0)
    axes.set_xlabel("RF frequency (GHz), IF 100 MHz")
    axes.set_ylabel("conversion gain (dB)")
    save(axes, out / "datasheet_gain.png")


def plot_s11(run, out):
    axes = new_axes()
    for corner in CURVE_CORNERS:
        data = waveform.read(bench_file(run, "s11", corner, "input.txt"))
        s11 = spectrum.decibels(spectrum.reflection(data.column("v(rf_in)"), 2.0))
        axes.plot(data.scale / 1e9, s11, label=f"{corner}, extracted")
    axes.axhline(-8, color="k", linestyle="--", linewidth=0.8, label="limit")
    axes.axvspan(21, 27, color="0.9", zorder=0)
    axes.set_xlabel("RF frequency (GHz)")
    axes.set_ylabel("S11 (dB)")
    save(axes, out / "datasheet_s11.png")


def plot_trim(values, out):
    axes = new_axes()
    skews = [0.85, 1.0, 1.15]
    reference_ma = nominal_reference() * 1e3
    for corner in ALL_CORNERS:
        codes = [figure(values, "trim_range", f"{corner} iref_skew={skew}") for skew in skews]
        axes.plot([reference_ma * skew for skew in skews], codes, "o-", label=corner)
    axes.axhspan(1, 14, color="0.9", zorder=0, label="codes allowed")
    axes.set_ylim(-0.5, 15.5)
    axes.set_xlabel("reference current I_REF (mA)")
    axes.set_ylabel("trimmed code")
    save(axes, out / "datasheet_trim.png")


def plot_noise(values, out):
    axes = new_axes()
    figures = [figure(values, "nf_dsb", corner) for corner in ALL_CORNERS]
    axes.bar(ALL_CORNERS, figures, color="tab:blue", label="DSB NF at 24 GHz, extracted, .noise estimate")
    axes.axhline(9, color="k", linestyle="--", linewidth=0.8, label="limit")
    axes.set_ylabel("noise figure (dB)")
    axes.set_ylim(0, 10)
    save(axes, out / "datasheet_noise.png")


def plot_wake(run, out):
    axes = new_axes()
    for corner in ALL_CORNERS:
        data = waveform.read(bench_file(run, "standby", corner, "standby_wake.txt"))
        after = data.scale >= STANDBY_FALL_S - 0.5e-6
        current_ma = data.column("q1_current")[after] * 1e3
        axes.plot((data.scale[after] - STANDBY_FALL_S) * 1e6, current_ma, label=corner)
    axes.axvline(WAKE_BUDGET_US, color="k", linestyle="--", linewidth=0.8, label="wake-up budget")
    axes.set_xlabel("time after standby falls (us)")
    axes.set_ylabel("Q1 collector current (mA)")
    save(axes, out / "datasheet_wake.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run", default="build/signoff/ondrx24", type=pathlib.Path)
    parser.add_argument("--band", default="build/gain_band", type=pathlib.Path,
                        help="folder of the gain_band run (make gain-band)")
    parser.add_argument("--model", type=pathlib.Path,
                        help="folder of a model bench run (default --run)")
    parser.add_argument("--only", choices=["gain", "table", "wake"],
                        help="the gain curve alone, its error table alone, or the wake-up curve alone")
    parser.add_argument("--out", default="doc", type=pathlib.Path)
    arguments = parser.parse_args(argv)
    try:
        if arguments.only == "wake":
            plot_wake(arguments.run, arguments.out)
            return 0
        model_run = arguments.model or arguments.run
        band_values = read_values(arguments.band)
        if arguments.only == "table":
            print(error_table(band_errors(model_run, band_values)))
            return 0
        plot_gain(model_run, band_values, arguments.out)
        if arguments.only != "gain":
            values = read_values(arguments.run)
            plot_s11(arguments.run, arguments.out)
            plot_trim(values, arguments.out)
            plot_noise(values, arguments.out)
            plot_wake(arguments.run, arguments.out)
    except (PlotError, ReferenceDeckError, waveform.MeasureError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
