import pathlib
import sys


def run_seconds(folder):
    """Seconds from the first file that a run wrote to the last.

    Links are passed over, since a link to a file built earlier (the FSM's
    co-simulation image) carries that file's time.
    """
    times = [path.stat().st_mtime for path in folder.iterdir() if path.is_file() and not path.is_symlink()]
    if not times:
        raise ValueError(f"{folder} holds no files")
    return max(times) - min(times)


def bench_times(report_folder):
    spec = pathlib.Path(report_folder) / "spec"
    if not spec.is_dir():
        raise ValueError(f"{spec} is missing, so no bench ran")
    table = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = [run_seconds(point) for point in bench.iterdir() if point.is_dir()]
        if runs:
            table[bench.name] = runs
    if not table:
        raise ValueError(f"{spec} holds no runs")
    return table


def main(arguments):
    if len(arguments) != 1:
        print("usage: python3 tools/bench_times.py build/signoff/NAME", file=sys.stderr)
        return 2
    try:
        table = bench_times(arguments[0])
    except (OSError, ValueError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    print(f"{'bench':<14} {'runs':>5} {'total s':>9} {'longest s':>10}")
    for name, runs in table.items():
        print(f"{name:<14} {len(runs):>5} {sum(runs):>9.0f} {max(runs):>10.0f}")
    total = sum(sum(runs) for runs in table.values())
    print(f"all benches: {total / 60:.1f} CPU-minutes in {sum(map(len, table.values()))} runs, "
          f"longest run {max(max(runs) for runs in table.values()):.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
