import math

import numpy as np
import pytest

from measure.compression import input_compression_point
from measure.waveform import MeasureError
from test_measure import figures, run, uneven_time, write_wrdata


def test_compression_point_between_two_levels():
    # the gain reaches 10 - 1 = 9 dB halfway from -20 (9.5 dB) to -10 dBm (8.5 dB)
    assert input_compression_point([-40, -30, -20, -10], [10, 10, 9.5, 8.5]) == pytest.approx(-15)


def test_compression_point_at_the_first_step():
    assert input_compression_point([-40, -20], [10, 8]) == pytest.approx(-30)


def test_a_gain_that_rises_first_is_still_held_to_the_lowest_level():
    assert input_compression_point([-40, -30, -20], [10, 10.4, 8.4]) == pytest.approx(-30 + 10 * 1.4 / 2.0)


@pytest.mark.parametrize("levels, gains", [
    ([-40, -30, -20], [10, 9.8, 9.5]),
    ([-20, -30, -40], [8, 9.5, 10]),
    ([-40], [10]),
    ([-40, -30], [10]),
    ([-40, -30], [10, float("nan")]),
])
def test_compression_refuses(levels, gains):
    with pytest.raises(MeasureError):
        input_compression_point(levels, gains)


def tone_file(path, amplitude, seed):
    time = uneven_time(20e-9, 2e-12, seed)
    value = amplitude * np.sin(2 * math.pi * 100e6 * time) + 0.05 * amplitude * np.sin(2 * math.pi * 47.8e9 * time)
    return write_wrdata(path, "time", time, {"v(if_p)": value / 2, "v(if_n)": -value / 2})


def test_compression_cli(tmp_path):
    levels = [-40, -30, -20]
    gains = [10.0, 9.8, 8.6]
    paths = []
    for index, (level, gain) in enumerate(zip(levels, gains)):
        incident = math.sqrt(0.1 * 10 ** (level / 10))
        paths.append(tone_file(tmp_path / f"level{index}.txt", incident * 10 ** (gain / 20), index + 1))
    result = figures(run("compression", *paths, "--levels", *levels, "--column", "v(if_p)",
                         "--minus", "v(if_n)", "--frequency", "100e6"))
    assert result["small_signal_gain_db"] == pytest.approx(10.0, abs=0.02)
    assert result["ip1db_dbm"] == pytest.approx(-30 + 10 * 0.8 / 1.2, abs=0.1)


def test_compression_cli_fails_on_a_count_mismatch_and_a_missing_file(tmp_path):
    path = tone_file(tmp_path / "level.txt", 0.01, 1)
    assert run("compression", path, "--levels", -40, -30, "--column", "v(if_p)", "--frequency", "100e6").returncode != 0
    assert run("compression", path, tmp_path / "absent.txt", "--levels", -40, -30, "--column", "v(if_p)",
               "--frequency", "100e6").returncode != 0
