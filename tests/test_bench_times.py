import os
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))
from bench_times import bench_times  # noqa: E402


def make_run(folder, first, last):
    folder.mkdir(parents=True)
    for name, stamp in [("run.sp", first), ("run.log", last)]:
        path = folder / name
        path.write_text("x")
        os.utime(path, (stamp, stamp))


def test_bench_times_per_run(tmp_path):
    make_run(tmp_path / "spec" / "cg" / "tt", 1000.0, 1030.0)
    make_run(tmp_path / "spec" / "cg" / "ss_hot", 2000.0, 2045.0)
    make_run(tmp_path / "spec" / "s11" / "tt", 3000.0, 3005.0)
    table = bench_times(tmp_path)
    assert sorted(table["cg"]) == pytest.approx([30.0, 45.0])
    assert table["s11"] == pytest.approx([5.0])


def test_bench_times_pass_over_links(tmp_path):
    old = tmp_path / "old.vvp"
    old.write_text("x")
    os.utime(old, (10.0, 10.0))
    make_run(tmp_path / "spec" / "receiver" / "tt", 1000.0, 1200.0)
    (tmp_path / "spec" / "receiver" / "tt" / "cosim1").symlink_to(old)
    assert bench_times(tmp_path)["receiver"] == pytest.approx([200.0])


@pytest.mark.parametrize("make", [lambda root: None, lambda root: (root / "spec").mkdir()])
def test_bench_times_fail_without_runs(tmp_path, make):
    make(tmp_path)
    with pytest.raises(ValueError):
        bench_times(tmp_path)
