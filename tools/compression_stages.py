import argparse
import math
import pathlib
import sys

from measure import sine, waveform
from measure.waveform import MeasureError
from model import fit
from model.bench import IF_FREQUENCY, LEVELS_DBM, RF_FREQUENCY
from model.fit import FitError

# The RF fits span whole periods of the 100 MHz between RF and LO, so that
# the LO's leakage at 23.9 GHz falls out of the 24.0 GHz fit.
RF_PERIODS = 240

STAGES = (
    ("input current", "i(vrf)", None, RF_FREQUENCY, RF_PERIODS),
    ("collector", "v(xdut.collector)", None, RF_FREQUENCY, RF_PERIODS),
    ("quad input", "v(xdut.rf_p)", "v(xdut.rf_n)", RF_FREQUENCY, RF_PERIODS),
    ("if output", "v(if_p)", "v(if_n)", IF_FREQUENCY, 1),
)


def stage_gains(run):
    """Each stage's fundamental over the incident wave in dB, at each level of the model bench."""
    gains = {name: [] for name, *_ in STAGES}
    for level in LEVELS_DBM:
        data = waveform.read(pathlib.Path(run) / f"levels_minus{int(-level)}")
        for name, column, minus, frequency, periods in STAGES:
            amplitude, _, _ = sine.fit_sine(data.scale, data.combine(column, minus), frequency,
                                            periods=periods)
            if not amplitude > 0:
                raise MeasureError(f"{run}: no {name} tone at {level:g} dBm")
            gains[name].append(20 * math.log10(amplitude / fit.incident_amplitude(level)))
    return gains


def stage_figures(gains):
    """Per stage, the gain at the lowest level, its drop at the highest and the
    IIP3 that the chain would have if it ended there (inf where it expands)."""
    rows = []
    for name, values in gains.items():
        third, _ = fit.fit_compression(LEVELS_DBM, values)
        iip3 = fit.iip3_from_third(third) if third < 0 else math.inf
        rows.append((name, values[0], values[-1] - values[0], iip3))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Compression of each stage of the chain from the level runs of a model bench folder.")
    parser.add_argument("runs", nargs="+", metavar="RUN")
    arguments = parser.parse_args(argv)
    for run in arguments.runs:
        try:
            rows = stage_figures(stage_gains(run))
        except (MeasureError, FitError) as error:
            print(f"compression_stages: {error}", file=sys.stderr)
            return 1
        print(f"{run}")
        print(f"  {'stage':<14} {'gain at %g dBm' % LEVELS_DBM[0]:>16} {'drop at %g dBm' % LEVELS_DBM[-1]:>16} {'iip3':>10}")
        for name, gain, drop, iip3 in rows:
            print(f"  {name:<14} {gain:>13.3f} dB {drop:>13.3f} dB {iip3:>6.2f} dBm")
    return 0


if __name__ == "__main__":
    sys.exit(main())
