import argparse
import pathlib
import sys

from measure import intermod
from measure.waveform import MeasureError

ROLES = ("low", "high", "single", "half_step")
THIRD_STEP = "quarter_step"


def run_figures(folder):
    """The measurement's figures of one run folder, with the deck's tone level."""
    figures = intermod.read_figures(folder / "post.log")
    figures["tone_dbm"], _ = intermod.deck_settings(folder / "run.log")
    return figures


def run_folder(specs, role, corner, optional=False):
    """The one run of a role at a corner among the spec folders of several runs, or None
    for an optional role that none of them holds."""
    found = [spec / f"two_tone_{role}" / corner for spec in specs
             if (spec / f"two_tone_{role}" / corner).is_dir()]
    if optional and not found:
        return None
    if len(found) != 1:
        where = ", ".join(str(spec) for spec in specs)
        raise MeasureError(f"{len(found)} runs of two_tone_{role} in {where}, not one")
    return found[0]


def corner_figures(specs, corner):
    runs = {role: run_figures(run_folder(specs, role, corner)) for role in ROLES}
    third = run_folder(specs, THIRD_STEP, corner, optional=True)
    if third is not None:
        runs[THIRD_STEP] = run_figures(third)
    return intermod.corner_summary(**runs)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="IIP3 at two levels and the settling, convergence and slope checks of each "
        "corner, from the spec folders of two-tone runs.")
    parser.add_argument("specs", type=pathlib.Path, nargs="+", metavar="SPEC",
                        help="the spec folders that signoff sim left, which hold each bench once")
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--unconverged", action="store_true",
                        help=f"print only the corners whose half step has not converged and that "
                        f"have no two_tone_{THIRD_STEP} run yet, one a line")
    arguments = parser.parse_args(argv)
    unread = 0
    missed = 0
    for corner in arguments.corners:
        try:
            figures = corner_figures(arguments.specs, corner)
        except MeasureError as error:
            print(f"two_tone: {corner}: {error}", file=sys.stderr)
            unread += 1
            continue
        if arguments.unconverged:
            found = dict(figures)
            if found["converged_pass"] != 1 and "quarter_step_shift_db" not in found:
                print(corner)
            continue
        for name, value in figures:
            print(f"{corner}.{name} = {value:.6g}")
            if name.endswith("_pass") and value != 1:
                missed += 1
    if not arguments.unconverged:
        print(f"checks_missed = {missed}")
        print(f"corners_unread = {unread}")
    return 1 if unread else 0


if __name__ == "__main__":
    sys.exit(main())
