import argparse
import concurrent.futures
import os
import pathlib
import re
import shutil
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from trim_statistics import signed_error, statistics  # noqa: E402

# kit library files whose mismatch section each kind turns on
KINDS = {
    "hbt": ("cornerHBT.lib",),
    "res": ("cornerRES.lib",),
    "cap": ("cornerCAP.lib",),
    "mos": ("cornerMOSlv.lib", "cornerMOShv.lib"),
}
LIBRARY = re.compile(r"^(\.lib\s+\S*/(\S+)\s+)(\S+)\s*$", re.IGNORECASE)
SEED = re.compile(r"^(\.option\b.*\bseed=)(\d+)", re.IGNORECASE)


def deck_for(text, kind, seed):
    """The nominal deck with only KIND's mismatch sections and the given seed."""
    if kind not in KINDS:
        raise ValueError(f"unknown kind {kind!r}")
    lines, turned_on, seeded = [], 0, False
    for line in text.splitlines():
        library = LIBRARY.match(line)
        if library:
            section = library.group(3)
            if section.lower().endswith("_mismatch"):
                raise ValueError(f"the template already draws mismatch: {line.strip()}")
            if library.group(2) in KINDS[kind]:
                line = f"{library.group(1)}{section}_mismatch"
                turned_on += 1
        elif SEED.match(line):
            line = SEED.sub(lambda match: f"{match.group(1)}{seed}", line)
            seeded = True
        lines.append(line)
    if turned_on != len(KINDS[kind]):
        raise ValueError(f"{kind}: {turned_on} of {len(KINDS[kind])} library lines found")
    if not seeded:
        raise ValueError("no '.option seed=' line in the template")
    return "\n".join(lines) + "\n"


def run_sample(template, folder, kind, seed, spiceinit):
    folder.mkdir(parents=True, exist_ok=True)
    for item in template.iterdir():
        if item.name == "run.sp" or item.name.startswith("run.log"):
            continue
        target = folder / item.name
        if item.is_symlink():
            if not target.exists():
                target.symlink_to(os.readlink(item))
        else:
            shutil.copy(item, target)
    shutil.copy(spiceinit, folder / ".spiceinit")
    (folder / "run.sp").write_text(deck_for((template / "run.sp").read_text(), kind, seed))
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, env={**os.environ, "PDK": "ihp-sg13g2"})
    if result.returncode != 0:
        raise RuntimeError(f"{folder}: ngspice exited {result.returncode}")
    return signed_error(folder / "run.log")


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Trimmed error over mismatch of one kind of device at a time, from the "
        "nominal trim deck that a signoff run left."
    )
    parser.add_argument("template", type=pathlib.Path, help="folder of a nominal trim run")
    parser.add_argument("--kinds", nargs="+", default=["hbt", "res", "mos"])
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--out", type=pathlib.Path, default=pathlib.Path("build/trim_contributors"))
    arguments = parser.parse_args(argv)
    spiceinit = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    try:
        template = arguments.template.resolve()
        if not (template / "run.sp").is_file():
            raise ValueError(f"{template} holds no run.sp")
        with concurrent.futures.ThreadPoolExecutor(arguments.jobs) as pool:
            futures = {
                kind: [pool.submit(run_sample, template, arguments.out / f"{kind}_{seed}",
                                   kind, seed, spiceinit)
                       for seed in range(1, arguments.samples + 1)]
                for kind in arguments.kinds
            }
            for kind, runs in futures.items():
                figures = statistics([run.result() for run in runs])
                print(f"{kind}: " + ", ".join(f"{name} = {value:.4g}" for name, value in figures.items()))
    except (OSError, ValueError, RuntimeError, KeyError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
