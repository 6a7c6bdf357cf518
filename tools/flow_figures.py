import argparse
import pathlib
import re
import sys

ROUTE_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$")
ROUTE_DONE = "[INFO DRT-0198] Complete detail routing."
DRC_ENTRY = re.compile(r"^violation type:")
PATH_TYPE = re.compile(r"^Path Type: (max|min)$")
SLACK = re.compile(r"^(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)$")


class FigureError(ValueError):
    pass


def route_violations(log_text, drc_text=None):
    """Violations left by the detailed router: its last count in the log,
    which must agree with the entries of its final DRC report where one is given."""
    count = None
    done = False
    for line in log_text.splitlines():
        line = line.strip()
        if line.startswith("[INFO DRT-0199]"):
            match = ROUTE_COUNT.match(line)
            if not match:
                raise FigureError(f"garbled violation count {line!r}")
            count = int(match.group(1))
            done = False
        elif line == ROUTE_DONE:
            done = True
    if count is None:
        raise FigureError("the log holds no violation count of the detailed router")
    if not done:
        raise FigureError("the detailed router did not complete after its last count")
    if drc_text is not None:
        entries = sum(1 for line in drc_text.splitlines() if DRC_ENTRY.match(line))
        if entries != count:
            raise FigureError(f"the log counts {count} violations and the DRC report lists {entries}")
    return count


def worst_slacks(report_text):
    """Worst setup and hold slack in ns over every path of a report_checks
    report (recovery counts as setup and removal as hold)."""
    worst = {}
    path_type = None
    for line in report_text.splitlines():
        line = line.strip()
        match = PATH_TYPE.match(line)
        if match:
            if path_type is not None:
                raise FigureError(f"a {path_type} path has no slack")
            path_type = match.group(1)
            continue
        if "slack" not in line:
            continue
        match = SLACK.match(line)
        if not match or path_type is None:
            raise FigureError(f"garbled slack line {line!r}")
        slack = float(match.group(1))
        # The sign and the verdict must agree, or the number was misread.
        if slack > 0 if match.group(2) == "VIOLATED" else slack < 0:
            raise FigureError(f"slack and verdict disagree in {line!r}")
        worst[path_type] = min(slack, worst.get(path_type, slack))
        path_type = None
    if path_type is not None:
        raise FigureError(f"a {path_type} path has no slack")
    for needed in ("max", "min"):
        if needed not in worst:
            raise FigureError(f"the report holds no {needed} path")
    return {"setup": worst["max"], "hold": worst["min"]}


def read(path):
    try:
        return pathlib.Path(path).read_text()
    except OSError as error:
        raise FigureError(str(error)) from None


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of the FSM's flow from its reports.")
    commands = parser.add_subparsers(dest="command", required=True)
    route = commands.add_parser("route", help="violations left by the detailed router")
    route.add_argument("log", help="the detailed route log")
    route.add_argument("drc", nargs="?", help="the router's final DRC report")
    slack = commands.add_parser("slack", help="worst setup and hold slack of one corner")
    slack.add_argument("report", help="report_checks output, max and min paths")
    slack.add_argument("--corner", required=True)
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "route":
            drc = read(arguments.drc) if arguments.drc else None
            print(f"route_violations = {route_violations(read(arguments.log), drc)}")
        else:
            slacks = worst_slacks(read(arguments.report))
            for check in ("setup", "hold"):
                print(f"{check}_slack_{arguments.corner}_ns = {slacks[check]:.4f}")
    except FigureError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
