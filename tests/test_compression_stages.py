import math
import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

from measure.waveform import MeasureError
from model import fit

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
from compression_stages import stage_figures, stage_gains  # noqa: E402

# the bench's 1 ps step, whose linear resampling costs the 24 GHz tone 0.02 dB at every level
TIME = np.arange(0, 16e-9 + 1e-13, 1e-12)


def third_for(iip3_dbm):
    return -4 / (3 * 0.1 * 10 ** (iip3_dbm / 10))


def tone(level_dbm, gain, iip3_dbm, frequency):
    # a memoryless third-order stage driven by the incident wave, which
    # expands where the intercept is given as a negative number of dBm less
    amplitude = fit.incident_amplitude(level_dbm)
    third = third_for(iip3_dbm) if iip3_dbm < 0 else -third_for(-iip3_dbm)
    return gain * amplitude * (1 + 0.75 * third * amplitude**2) * np.cos(2 * math.pi * frequency * TIME)


def write_levels(folder, iip3s, leakage=0.05, skip=None):
    folder.mkdir(exist_ok=True)
    lo = leakage * np.cos(2 * math.pi * 23.9e9 * TIME)
    for level in (-40, -26):
        columns = {
            "v(if_p)": tone(level, 3.0, iip3s[3], 100e6),
            "v(if_n)": np.zeros_like(TIME),
            "i(vrf)": tone(level, 0.02, iip3s[0], 24e9) + 0.001 * lo,
            "v(xdut.collector)": tone(level, 10.0, iip3s[1], 24e9) + lo,
            "v(xdut.rf_p)": tone(level, 4.0, iip3s[2], 24e9) / 2 + lo,
            "v(xdut.rf_n)": -tone(level, 4.0, iip3s[2], 24e9) / 2 + lo,
        }
        if skip:
            columns.pop(skip)
        lines = [" ".join(["time", *columns])]
        table = np.column_stack([TIME, *columns.values()])
        lines += [" ".join(f"{value:.10e}" for value in row) for row in table]
        (folder / f"levels_minus{-level}").write_text("\n".join(lines) + "\n")
    return folder


def test_known_stages_through_the_lo_leakage(tmp_path):
    run = write_levels(tmp_path / "run", (-9.0, -10.0, -10.5, -12.0))
    rows = stage_figures(stage_gains(run))
    assert [row[0] for row in rows] == ["input current", "collector", "quad input", "if output"]
    for (name, gain, drop, iip3), expected in zip(rows, (-9.0, -10.0, -10.5, -12.0)):
        assert iip3 == pytest.approx(expected, abs=0.02), name
        assert drop < 0
    # the quad's input is the difference of its two sides
    assert rows[2][1] == pytest.approx(20 * math.log10(4.0 * (1 + 0.75 * third_for(-10.5) * fit.incident_amplitude(-40) ** 2)), abs=0.03)


def test_stages_in_the_other_order_keep_their_names(tmp_path):
    run = write_levels(tmp_path / "run", (-12.0, -10.5, -10.0, -9.0))
    rows = stage_figures(stage_gains(run))
    assert rows[0][3] == pytest.approx(-12.0, abs=0.02)
    assert rows[3][3] == pytest.approx(-9.0, abs=0.02)


def test_an_expanding_stage_has_no_intercept(tmp_path):
    run = write_levels(tmp_path / "run", (10.0, -10.0, -10.0, -10.0))
    rows = stage_figures(stage_gains(run))
    assert rows[0][2] > 0
    assert math.isinf(rows[0][3])
    assert rows[1][3] == pytest.approx(-10.0, abs=0.02)


def test_missing_column_and_file_fail(tmp_path):
    run = write_levels(tmp_path / "run", (-9.0, -10.0, -10.5, -12.0), skip="v(xdut.collector)")
    with pytest.raises(MeasureError, match="collector"):
        stage_gains(run)
    with pytest.raises(MeasureError, match="no such file"):
        stage_gains(tmp_path / "empty")


def test_command_fails_on_a_garbled_record(tmp_path):
    run = write_levels(tmp_path / "run", (-9.0, -10.0, -10.5, -12.0))
    record = run / "levels_minus26"
    record.write_text(record.read_text().replace("e-", "x-", 1))
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "compression_stages.py"), str(run)],
                            capture_output=True, text=True, env=environment)
    assert result.returncode == 1
    assert "not a number" in result.stderr
