import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "datasheet_plots"
sys.path.insert(0, str(ROOT / "tools"))
from datasheet_plots import (  # noqa: E402
    PlotError, band_errors, model_gain_at, read_values,
)


def run(tmp_path, model, band, only="table"):
    return subprocess.run(
        [sys.executable, str(ROOT / "tools" / "datasheet_plots.py"), "--only", only,
         "--model", str(CASES / model), "--band", str(CASES / band), "--out", str(tmp_path)],
        capture_output=True, text=True,
    )


def test_model_gain_between_points_of_the_curve():
    assert model_gain_at(22.5, [21.0, 24.0, 27.0], [13.5, 15.0, 14.0]) == pytest.approx(14.25)
    assert model_gain_at(25.5, [21.0, 24.0, 27.0], [13.5, 15.0, 14.0]) == pytest.approx(14.5)


def test_model_gain_outside_the_curve_fails():
    with pytest.raises(PlotError, match="30 GHz"):
        model_gain_at(30.0, [21.0, 24.0, 27.0], [13.5, 15.0, 14.0])


def test_error_is_model_less_transistors_at_each_point():
    rows = band_errors(CASES / "model", read_values(CASES / "band"))
    errors = {(corner, frequency): error for corner, frequency, _, _, error in rows}
    assert errors == pytest.approx({
        ("tt", 21): 0.5, ("tt", 24): -0.25, ("tt", 27): 1.0,
        ("ss_hot", 21): 0.0, ("ss_hot", 24): -0.5, ("ss_hot", 27): 1.0,
        ("ff_cold", 21): 0.5, ("ff_cold", 24): 0.0, ("ff_cold", 27): -0.5,
    })


def test_command_prints_the_table(tmp_path):
    result = run(tmp_path, "model", "band")
    assert result.returncode == 0, result.stderr
    assert "| ss_hot | 27.0 | 12.00 | 11.00 | +1.00 |" in result.stdout
    assert "| ff_cold | 27.0 | 15.00 | 15.50 | -0.50 |" in result.stdout
    assert not (tmp_path / "datasheet_gain.png").exists()


def test_command_draws_the_curve(tmp_path):
    result = run(tmp_path, "model", "band", only="gain")
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "datasheet_gain.png").stat().st_size > 0
    assert "| tt | 21.0 | 13.50 | 13.00 | +0.50 |" in result.stdout


def test_command_fails_on_a_missing_curve(tmp_path):
    result = run(tmp_path, "model_without_ff_cold", "band", only="gain")
    assert result.returncode == 1
    assert "ff_cold/model_gain.txt is missing" in result.stderr
    assert not (tmp_path / "datasheet_gain.png").exists()


def test_command_fails_on_a_missing_figure(tmp_path):
    result = run(tmp_path, "model", "band_without_27ghz")
    assert result.returncode == 1
    assert "conv_gain_27ghz has no figure at 'ss_hot'" in result.stderr


def test_command_fails_on_a_missing_band_run(tmp_path):
    result = run(tmp_path, "model", "absent")
    assert result.returncode == 1
    assert "values.csv is missing" in result.stderr


def run_wake(tmp_path, case):
    return subprocess.run(
        [sys.executable, str(ROOT / "tools" / "datasheet_plots.py"), "--only", "wake",
         "--run", str(CASES / case), "--out", str(tmp_path)],
        capture_output=True, text=True,
    )


def test_command_draws_the_wake_up(tmp_path):
    result = run_wake(tmp_path, "wake")
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "datasheet_wake.png").stat().st_size > 0


def test_wake_up_fails_on_a_missing_corner(tmp_path):
    result = run_wake(tmp_path, "wake_without_ss_hot")
    assert result.returncode == 1
    assert "ss_hot/standby_wake.txt is missing" in result.stderr
    assert not (tmp_path / "datasheet_wake.png").exists()
