import argparse
import pathlib
import sys

from measure import intermod
from measure.waveform import MeasureError

ROLES = ("low", "high", "single", "tight")


def run_figures(folder):
    """The measurement's figures of one run folder, with the deck's tone level."""
    figures = intermod.read_figures(folder / "post.log")
    figures["tone_dbm"], _ = intermod.deck_settings(folder / "run.log")
    return figures


def corner_figures(spec, corner):
    runs = {role: run_figures(spec / f"two_tone_{role}" / corner) for role in ROLES}
    return intermod.corner_summary(**runs)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="IIP3 at two levels and the settling, convergence and slope checks of each "
        "corner, from the spec folder of a two-tone run.")
    parser.add_argument("spec", type=pathlib.Path, metavar="SPEC",
                        help="the spec folder that signoff sim left")
    parser.add_argument("--corners", nargs="+", required=True)
    arguments = parser.parse_args(argv)
    status = 0
    missed = 0
    for corner in arguments.corners:
        try:
            figures = corner_figures(arguments.spec, corner)
        except MeasureError as error:
            print(f"two_tone: {corner}: {error}", file=sys.stderr)
            status = 1
            continue
        for name, value in figures:
            print(f"{corner}.{name} = {value:.6g}")
            if name.endswith("_pass") and value != 1:
                missed += 1
    print(f"checks_missed = {missed}")
    return status


if __name__ == "__main__":
    sys.exit(main())
