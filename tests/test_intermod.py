import math
import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

from measure import intermod
from measure.waveform import MeasureError
from test_measure import figures, run, write_wrdata

ROOT = pathlib.Path(__file__).resolve().parents[1]

START = 300e-9
WINDOW = 100e-9


def steps_of_ngspice(window, step, seed):
    # a fixed step with one in twenty cut short, as ngspice's tmax and its
    # truncation error leave them
    generator = np.random.default_rng(seed)
    time = np.arange(0, window + step / 2, step)
    cut = generator.choice(time.size - 1, time.size // 20, replace=False)
    extra = time[cut] + step * generator.uniform(0.1, 0.9, cut.size)
    return START + np.sort(np.concatenate((time, extra)))


def record(first, second, lower, upper, seed=1, window=WINDOW, leakage=0.02, drift=0.0):
    """Tones of the given peak amplitudes at 200, 210, 190 and 220 MHz, a DC offset, an
    optional drift and a strong tone far above the IF, which stands for the LO's
    leakage and, like it at a tenth of the step, moves 0.15 rad in a step."""
    time = steps_of_ngspice(window, 10e-12, seed)
    value = 0.3 + leakage * np.cos(2 * math.pi * 2.39e9 * time) + drift * (time - START) / window
    for amplitude, frequency, phase in ((first, 200e6, 0.3), (second, 210e6, 1.1),
                                        (lower, 190e6, 2.0), (upper, 220e6, -0.7)):
        value += amplitude * np.cos(2 * math.pi * frequency * time + phase)
    return time, value


def write_run(folder, tone_dbm, tone_count, *amplitudes, **options):
    folder.mkdir(parents=True, exist_ok=True)
    time, value = record(*amplitudes, **options)
    write_wrdata(folder / "two_tone.txt", "time", time,
                 {"v(if_p)": value / 2, "v(if_n)": -value / 2})
    (folder / "run.log").write_text(
        f"fuse_code = 7\ntone_dbm = {tone_dbm:g}\ntone_count = {tone_count}\nNo. of Data Rows : 9\n")
    return folder


def measure_run(folder):
    return run("two_tone", folder / "two_tone.txt", "--column", "v(if_p)", "--minus", "v(if_n)",
               "--log", folder / "run.log")


# one record


def test_iip3_of_a_known_record_takes_the_worse_lower_side(tmp_path):
    # 10 mV tones, lower IM3 10 uV (60 dBc) and upper 1 uV (80 dBc), so the
    # lower side counts: -40 + 60 / 2 = -10 dBm
    found = figures(measure_run(write_run(tmp_path, -40, 2, 10e-3, 10e-3, 10e-6, 1e-6)))
    assert found["iip3_dbm"] == pytest.approx(-10.0, abs=0.02)
    assert found["first_dbv"] == pytest.approx(-40.0, abs=0.01)
    assert found["im3_lower_dbv"] == pytest.approx(-100.0, abs=0.05)
    assert found["im3_upper_dbv"] == pytest.approx(-120.0, abs=0.5)
    assert found["window_start_ns"] == pytest.approx(300.0, abs=0.01)
    assert found["window_ns"] == pytest.approx(100.0, abs=0.01)


def test_iip3_takes_the_worse_upper_side(tmp_path):
    found = figures(measure_run(write_run(tmp_path, -35, 2, 10e-3, 10e-3, 1e-6, 10e-6)))
    assert found["iip3_dbm"] == pytest.approx(-5.0, abs=0.02)
    assert found["im3_upper_dbv"] == pytest.approx(-100.0, abs=0.05)


def test_residue_of_the_first_tone_alone(tmp_path):
    found = figures(measure_run(write_run(tmp_path, -40, 1, 10e-3, 2e-6, 1e-6, 0.0)))
    assert found["tone_dbv"] == pytest.approx(-40.0, abs=0.01)
    assert found["residue_lower_dbv"] == pytest.approx(-120.0, abs=0.3)
    assert found["residue_upper_dbv"] == pytest.approx(20 * math.log10(2e-6), abs=0.3)
    assert "iip3_dbm" not in found


def test_a_drift_in_the_window_shows_in_the_residue(tmp_path):
    # a settling bias that moves 1 mV across the window leaks into every bin
    found = figures(measure_run(write_run(tmp_path, -40, 1, 10e-3, 0.0, 0.0, 0.0, drift=1e-3)))
    assert found["residue_lower_dbv"] > -100
    assert found["residue_upper_dbv"] > -100


def test_a_missing_second_tone_fails(tmp_path):
    result = measure_run(write_run(tmp_path, -40, 2, 10e-3, 0.0, 10e-6, 1e-6))
    assert result.returncode != 0
    assert "missing" in result.stderr


def test_a_record_of_no_whole_period_fails(tmp_path):
    result = measure_run(write_run(tmp_path, -40, 2, 10e-3, 10e-3, 10e-6, 1e-6, window=95e-9))
    assert result.returncode != 0
    assert "short of a whole one" in result.stderr


def test_a_missing_record_fails(tmp_path):
    folder = write_run(tmp_path, -40, 2, 10e-3, 10e-3, 10e-6, 1e-6)
    (folder / "two_tone.txt").unlink()
    assert measure_run(folder).returncode != 0


def test_a_garbled_row_fails(tmp_path):
    folder = write_run(tmp_path, -40, 2, 10e-3, 10e-3, 10e-6, 1e-6)
    lines = (folder / "two_tone.txt").read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    (folder / "two_tone.txt").write_text("\n".join(lines) + "\n")
    result = measure_run(folder)
    assert result.returncode != 0
    assert "not a number" in result.stderr


@pytest.mark.parametrize("log", [
    "tone_count = 2\n",
    "tone_dbm = -40\n",
    "tone_dbm = -4o\ntone_count = 2\n",
    "tone_dbm = -40\ntone_dbm = -35\ntone_count = 2\n",
    "tone_dbm = -40\ntone_count = 3\n",
])
def test_a_deck_log_without_its_settings_fails(tmp_path, log):
    folder = write_run(tmp_path, -40, 2, 10e-3, 10e-3, 10e-6, 1e-6)
    (folder / "run.log").write_text(log)
    assert measure_run(folder).returncode != 0


def test_a_missing_deck_log_fails(tmp_path):
    folder = write_run(tmp_path, -40, 2, 10e-3, 10e-3, 10e-6, 1e-6)
    (folder / "run.log").unlink()
    assert measure_run(folder).returncode != 0


# corner summary


def two_tone_figures(tone_dbm, lower, upper, iip3):
    return {"tone_dbm": tone_dbm, "im3_lower_dbv": lower, "im3_upper_dbv": upper,
            "iip3_dbm": iip3, "window_start_ns": 300.0}


def single_figures(tone_dbm, lower, upper):
    return {"tone_dbm": tone_dbm, "residue_lower_dbv": lower, "residue_upper_dbv": upper,
            "window_start_ns": 300.0}


def summary(low, high, single, half_step):
    return dict(intermod.corner_summary(low, high, single, half_step))


def test_summary_of_a_settled_converged_third_order_corner():
    found = summary(two_tone_figures(-40, -110.0, -111.0, -9.0),
                    two_tone_figures(-35, -95.0, -96.5, -9.2),
                    single_figures(-40, -140.0, -135.0),
                    two_tone_figures(-40, -110.1, -111.2, -8.95))
    assert found["iip3_low_dbm"] == -9.0
    assert found["iip3_high_dbm"] == -9.2
    assert found["im3_low_dbv"] == -111.0
    # the sides rise 3.0 and 2.9 dB per dB, and the one further from 3 is printed
    assert found["im3_slope"] == pytest.approx(2.9)
    assert found["slope_pass"] == 1
    # the lower IM3 of the two against the higher residue of the two
    assert found["settled_margin_db"] == pytest.approx(24.0)
    assert found["settled_pass"] == 1
    assert found["step_shift_db"] == pytest.approx(0.2)
    assert found["converged_pass"] == 1


@pytest.mark.parametrize("low, high, slope", [
    ((-110.0, -110.0), (-95.0, -97.0), 2.6),
    ((-110.0, -110.0), (-97.0, -95.0), 2.6),
    ((-110.0, -110.0), (-92.0, -95.0), 3.6),
    ((-110.0, -110.0), (-95.0, -92.0), 3.6),
])
def test_slope_takes_the_side_further_from_three_in_either_order(low, high, slope):
    found = summary(two_tone_figures(-40, *low, -9.0), two_tone_figures(-35, *high, -9.0),
                    single_figures(-40, -140.0, -140.0), two_tone_figures(-40, *low, -9.0))
    assert found["im3_slope"] == pytest.approx(slope)
    assert found["slope_pass"] == 0


@pytest.mark.parametrize("residues", [(-100.0, -140.0), (-140.0, -100.0)])
def test_an_unsettled_residue_on_either_side_misses(residues):
    found = summary(two_tone_figures(-40, -110.0, -110.0, -9.0),
                    two_tone_figures(-35, -95.0, -95.0, -9.0),
                    single_figures(-40, *residues), two_tone_figures(-40, -110.0, -110.0, -9.0))
    assert found["settled_margin_db"] == pytest.approx(-10.0)
    assert found["settled_pass"] == 0


@pytest.mark.parametrize("half_step", [(-110.5, -110.0), (-110.0, -109.5)])
def test_a_shift_on_either_side_misses_convergence(half_step):
    found = summary(two_tone_figures(-40, -110.0, -110.0, -9.0),
                    two_tone_figures(-35, -95.0, -95.0, -9.0),
                    single_figures(-40, -140.0, -140.0), two_tone_figures(-40, *half_step, -9.2))
    assert found["step_shift_db"] == pytest.approx(0.5)
    assert found["converged_pass"] == 0


def ladder(half_step, quarter_step):
    return dict(intermod.corner_summary(two_tone_figures(-40, -110.0, -110.0, -9.0),
                                        two_tone_figures(-35, -95.0, -95.0, -9.0),
                                        single_figures(-40, -140.0, -140.0),
                                        half_step, quarter_step))


@pytest.mark.parametrize("quarter_step", [(-110.4, -110.5), (-110.6, -110.3)])
def test_a_third_step_judges_convergence_and_gives_the_half_step_figure(quarter_step):
    found = ladder(two_tone_figures(-40, -110.5, -110.5, -9.25),
                   two_tone_figures(-40, *quarter_step, -9.3))
    assert found["step_shift_db"] == pytest.approx(0.5)
    shift = 0.2 if quarter_step[1] == -110.3 else 0.1
    assert found["quarter_step_shift_db"] == pytest.approx(shift)
    assert found["converged_pass"] == 1
    assert found["iip3_half_step_dbm"] == -9.25
    assert found["iip3_quarter_step_dbm"] == -9.3
    assert found["iip3_converged_dbm"] == -9.25


@pytest.mark.parametrize("quarter_step", [(-110.5, -110.1), (-110.1, -110.5)])
def test_a_third_step_that_moves_misses_even_after_a_small_first(quarter_step):
    found = ladder(two_tone_figures(-40, -110.1, -110.1, -9.05),
                   two_tone_figures(-40, *quarter_step, -9.2))
    assert found["step_shift_db"] == pytest.approx(0.1)
    assert found["quarter_step_shift_db"] == pytest.approx(0.4)
    assert found["converged_pass"] == 0


def test_without_a_third_step_the_low_figure_is_the_converged_one():
    found = summary(two_tone_figures(-40, -110.0, -110.0, -9.0),
                    two_tone_figures(-35, -95.0, -95.0, -9.0),
                    single_figures(-40, -140.0, -140.0), two_tone_figures(-40, -110.1, -110.1, -9.05))
    assert found["iip3_converged_dbm"] == -9.0
    assert "quarter_step_shift_db" not in found


@pytest.mark.parametrize("quarter_step", [
    two_tone_figures(-35, -110.0, -110.0, -9.0),
    dict(two_tone_figures(-40, -110.0, -110.0, -9.0), window_start_ns=500.0),
    {"tone_dbm": -40, "im3_lower_dbv": -110.0, "iip3_dbm": -9.0, "window_start_ns": 300.0},
])
def test_a_third_step_at_another_level_or_window_or_without_a_side_fails(quarter_step):
    with pytest.raises(MeasureError):
        ladder(two_tone_figures(-40, -110.0, -110.0, -9.0), quarter_step)


@pytest.mark.parametrize("change", [
    {"single": single_figures(-35, -140.0, -140.0)},
    {"half_step": two_tone_figures(-35, -110.0, -110.0, -9.0)},
    {"high": two_tone_figures(-45, -95.0, -95.0, -9.0)},
    {"high": {"tone_dbm": -35, "im3_lower_dbv": -95.0, "iip3_dbm": -9.0, "window_start_ns": 300.0}},
    {"single": dict(single_figures(-40, -140.0, -140.0), window_start_ns=20.0)},
])
def test_a_summary_that_cannot_be_made_fails(change):
    runs = {"low": two_tone_figures(-40, -110.0, -110.0, -9.0),
            "high": two_tone_figures(-35, -95.0, -95.0, -9.0),
            "single": single_figures(-40, -140.0, -140.0),
            "half_step": two_tone_figures(-40, -110.0, -110.0, -9.0)}
    runs.update(change)
    with pytest.raises(MeasureError):
        intermod.corner_summary(**runs)


# gathering tool


def write_corner(spec, corner, skip=None, garble=None, quarter_step=None):
    posts = {
        "low": "first_dbv = -30\nsecond_dbv = -30\nim3_lower_dbv = -110\nim3_upper_dbv = -111\n"
               "iip3_dbm = -9\nwindow_start_ns = 300\nwindow_ns = 100\n",
        "high": "first_dbv = -25\nsecond_dbv = -25\nim3_lower_dbv = -95\nim3_upper_dbv = -96\n"
                "iip3_dbm = -9\nwindow_start_ns = 300\nwindow_ns = 100\n",
        "single": "tone_dbv = -30\nresidue_lower_dbv = -140\nresidue_upper_dbv = -100\n"
                  "window_start_ns = 300\nwindow_ns = 100\n",
        "half_step": "first_dbv = -30\nsecond_dbv = -30\nim3_lower_dbv = -110.1\n"
                     "im3_upper_dbv = -111\niip3_dbm = -9.05\nwindow_start_ns = 300\n"
                     "window_ns = 100\n",
    }
    levels = {"low": -40, "high": -35, "single": -40, "half_step": -40, "quarter_step": -40}
    if quarter_step is not None:
        posts["quarter_step"] = (f"first_dbv = -30\nsecond_dbv = -30\n"
                                 f"im3_lower_dbv = {quarter_step}\nim3_upper_dbv = -111\n"
                                 "iip3_dbm = -9.1\nwindow_start_ns = 300\nwindow_ns = 100\n")
    for role, text in posts.items():
        folder = spec / f"two_tone_{role}" / corner
        folder.mkdir(parents=True)
        if role == garble:
            text = text.replace("-110", "-1l0")
        if role != skip:
            (folder / "post.log").write_text(text)
        (folder / "run.log").write_text(f"tone_dbm = {levels[role]}\ntone_count = 2\n")


def figures_of(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines())}


def gather(specs, *corners):
    specs = [specs] if isinstance(specs, pathlib.Path) else specs
    return subprocess.run([sys.executable, str(ROOT / "tools" / "two_tone.py"), *map(str, specs),
                           "--corners", *corners], capture_output=True, text=True, cwd=ROOT,
                          env={"PYTHONPATH": str(ROOT)})


def test_gathering_prints_each_corner(tmp_path):
    write_corner(tmp_path, "tt")
    write_corner(tmp_path, "ff_cold")
    result = gather(tmp_path, "tt", "ff_cold")
    assert result.returncode == 0, result.stderr
    found = figures(result)
    assert found["ff_cold.iip3_low_dbm"] == -9
    assert found["tt.im3_slope"] == pytest.approx(3.0)
    assert found["tt.settled_margin_db"] == pytest.approx(-11)
    assert found["tt.settled_pass"] == 0
    assert found["checks_missed"] == 2
    assert found["corners_unread"] == 0


@pytest.mark.parametrize("skip, garble", [("high", None), (None, "half_step")])
def test_gathering_fails_on_a_missing_or_garbled_log(tmp_path, skip, garble):
    write_corner(tmp_path, "tt", skip=skip, garble=garble)
    write_corner(tmp_path, "ff_cold")
    result = gather(tmp_path, "tt", "ff_cold")
    assert result.returncode != 0
    assert figures_of(result.stdout)["corners_unread"] == 1
    assert "ff_cold.iip3_low_dbm" in figures_of(result.stdout)


def test_gathering_takes_each_run_from_one_of_several_folders(tmp_path):
    write_corner(tmp_path / "first", "tt")
    (tmp_path / "second").mkdir()
    (tmp_path / "first" / "two_tone_half_step").rename(tmp_path / "second" / "two_tone_half_step")
    result = gather([tmp_path / "first", tmp_path / "second"], "tt")
    assert result.returncode == 0, result.stderr
    assert figures(result)["tt.step_shift_db"] == pytest.approx(0.1)


def test_gathering_fails_on_a_run_found_twice(tmp_path):
    write_corner(tmp_path / "first", "tt")
    write_corner(tmp_path / "second", "tt")
    result = gather([tmp_path / "first", tmp_path / "second"], "tt")
    assert result.returncode != 0
    assert "not one" in result.stderr


def write_unconverged_corner(spec, corner):
    write_corner(spec, corner)
    half_step = spec / "two_tone_half_step" / corner / "post.log"
    half_step.write_text(half_step.read_text().replace("-110.1", "-110.6"))


def test_gathering_lists_the_corners_that_need_a_third_step(tmp_path):
    write_unconverged_corner(tmp_path, "ss_cold")
    write_corner(tmp_path, "tt")
    result = gather(tmp_path, "tt", "ss_cold", "--unconverged")
    assert result.returncode == 0, result.stderr
    assert result.stdout == "ss_cold\n"


def test_gathering_takes_the_third_step_from_another_folder(tmp_path):
    write_unconverged_corner(tmp_path / "first", "ss_cold")
    write_corner(tmp_path / "second", "ss_cold", quarter_step=-110.7)
    for role in ("low", "high", "single", "half_step"):
        shutil.rmtree(tmp_path / "second" / f"two_tone_{role}")
    specs = [tmp_path / "first", tmp_path / "second"]
    result = gather(specs, "ss_cold")
    assert result.returncode == 0, result.stderr
    found = figures(result)
    assert found["ss_cold.step_shift_db"] == pytest.approx(0.6)
    assert found["ss_cold.quarter_step_shift_db"] == pytest.approx(0.1)
    assert found["ss_cold.converged_pass"] == 1
    assert found["ss_cold.iip3_converged_dbm"] == pytest.approx(-9.05)
    assert gather(specs, "ss_cold", "--unconverged").stdout == ""


def test_gathering_fails_on_a_garbled_third_step(tmp_path):
    write_corner(tmp_path, "ss_cold", quarter_step=-110.7)
    log = tmp_path / "two_tone_quarter_step" / "ss_cold" / "post.log"
    log.write_text(log.read_text().replace("-110.7", "-11o.7"))
    result = gather(tmp_path, "ss_cold")
    assert result.returncode != 0
    assert figures_of(result.stdout)["corners_unread"] == 1
