"""Draw the datasheet's curves from the folder of one sign-off run.

python3 tools/datasheet_plots.py [--run build/signoff/ondrx24] [--out doc]
"""

import argparse
import csv
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from measure import spectrum, waveform  # noqa: E402

CURVE_CORNERS = ["tt", "ss_hot", "ff_cold"]
ALL_CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]
REFERENCE_MA = 0.29
SIZE = (6.4, 3.6)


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


def save(axes, path):
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    axes.figure.tight_layout()
    axes.figure.savefig(path, dpi=100)
    plt.close(axes.figure)
    print(f"wrote {path}")


def plot_gain(run, values, out):
    axes = plt.figure(figsize=SIZE).gca()
    for corner in CURVE_CORNERS:
        data = waveform.read(bench_file(run, "model", corner, "model_gain.txt"))
        line, = axes.plot(data.scale / 1e9, data.column("conv_gain_db"), label=f"{corner}, model")
        transistor = figure(values, "conv_gain", corner)
        axes.plot([24.0], [transistor], "o", color=line.get_color(),
                  label=f"{corner}, extracted (cg)")
    axes.axhline(8, color="k", linestyle="--", linewidth=0.8, label="limit")
    axes.axvspan(21, 27, color="0.9", zorder=0)
    axes.set_xlabel("RF frequency (GHz), IF 100 MHz")
    axes.set_ylabel("conversion gain (dB)")
    save(axes, out / "datasheet_gain.png")


def plot_s11(run, out):
    axes = plt.figure(figsize=SIZE).gca()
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
    axes = plt.figure(figsize=SIZE).gca()
    skews = [0.85, 1.0, 1.15]
    for corner in ALL_CORNERS:
        codes = [figure(values, "trim_range", f"{corner} iref_skew={skew}") for skew in skews]
        axes.plot([REFERENCE_MA * skew for skew in skews], codes, "o-", label=corner)
    axes.axhspan(1, 14, color="0.9", zorder=0, label="codes allowed")
    axes.set_ylim(-0.5, 15.5)
    axes.set_xlabel("reference current I_REF (mA)")
    axes.set_ylabel("trimmed code")
    save(axes, out / "datasheet_trim.png")


def plot_noise(values, out):
    axes = plt.figure(figsize=SIZE).gca()
    figures = [figure(values, "nf_dsb", corner) for corner in ALL_CORNERS]
    axes.bar(ALL_CORNERS, figures, color="tab:blue", label="DSB NF at 24 GHz, extracted, .noise estimate")
    axes.axhline(9, color="k", linestyle="--", linewidth=0.8, label="limit")
    axes.set_ylabel("noise figure (dB)")
    axes.set_ylim(0, 10)
    save(axes, out / "datasheet_noise.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run", default="build/signoff/ondrx24", type=pathlib.Path)
    parser.add_argument("--out", default="doc", type=pathlib.Path)
    arguments = parser.parse_args(argv)
    try:
        values = read_values(arguments.run)
        plot_gain(arguments.run, values, arguments.out)
        plot_s11(arguments.run, arguments.out)
        plot_trim(values, arguments.out)
        plot_noise(values, arguments.out)
    except (PlotError, waveform.MeasureError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
