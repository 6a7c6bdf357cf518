import pathlib
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "stray_files.sh"


def make_tree(path):
    subprocess.run(["git", "init", "-q", str(path)], check=True)
    (path / ".gitignore").write_text("build/\n")
    (path / "kept.txt").write_text("kept\n")
    subprocess.run(["git", "-C", str(path), "add", "."], check=True)
    subprocess.run(["git", "-C", str(path), "-c", "user.name=ci", "-c", "user.email=ci@localhost",
                    "commit", "-q", "-m", "tree"], check=True)


def run(path):
    return subprocess.run(["bash", str(SCRIPT), str(path)], capture_output=True, text=True)


def test_clean_tree_with_output_under_build_passes(tmp_path):
    make_tree(tmp_path)
    (tmp_path / "build" / "run").mkdir(parents=True)
    (tmp_path / "build" / "run" / "mc_pid").write_text("5426\n")
    result = run(tmp_path)
    assert result.returncode == 0
    assert result.stdout.strip() == "stray_files = 0"


def test_file_at_the_root_fails_and_is_named(tmp_path):
    make_tree(tmp_path)
    (tmp_path / "mc_pid").write_text("5426\n")
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "run.log").write_text("log\n")
    result = run(tmp_path)
    assert result.returncode == 1
    assert "mc_pid" in result.stdout and "spice/run.log" in result.stdout


def test_changed_tracked_file_is_not_a_stray_file(tmp_path):
    make_tree(tmp_path)
    (tmp_path / "kept.txt").write_text("changed\n")
    assert run(tmp_path).returncode == 0


def test_folder_outside_git_fails(tmp_path):
    result = run(tmp_path / "missing")
    assert result.returncode == 2
