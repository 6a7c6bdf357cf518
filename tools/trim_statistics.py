import argparse
import math
import pathlib
import re
import sys

FIGURE = re.compile(r"^signed_error_pct\s*=\s*(\S+)\s*$")


def signed_error(log):
    """The one signed trim error that a trim bench run printed."""
    values = []
    for line in pathlib.Path(log).read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                values.append(float(match.group(1)))
            except ValueError:
                raise ValueError(f"{log}: garbled figure {line.strip()!r}") from None
    if len(values) != 1:
        raise ValueError(f"{log}: {len(values)} signed_error_pct figures, expected one")
    if not math.isfinite(values[0]):
        raise ValueError(f"{log}: signed_error_pct is {values[0]}")
    return values[0]


def statistics(errors):
    """Mean, sample sigma, the worst error with its sign, and the 3-sigma bound
    of the magnitude (|mean| + 3 sigma)."""
    if len(errors) < 2:
        raise ValueError(f"{len(errors)} samples, at least two needed")
    mean = sum(errors) / len(errors)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in errors) / (len(errors) - 1))
    worst = max(errors, key=abs)
    return {
        "samples": len(errors),
        "mean_pct": mean,
        "sigma_pct": sigma,
        "worst_pct": worst,
        "mean_3sigma_pct": abs(mean) + 3 * sigma,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Mean, sigma, worst and |mean| + 3 sigma of the trim bench's "
        "signed_error_pct over the run logs of a mismatch run."
    )
    parser.add_argument("logs", nargs="+", metavar="LOG")
    arguments = parser.parse_args(argv)
    try:
        figures = statistics([signed_error(log) for log in arguments.logs])
    except (OSError, ValueError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if name != "samples" else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
