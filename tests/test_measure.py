import math
import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

import measure
from measure.waveform import MeasureError

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "measure"


def write_wrdata(path, scale_name, scale, columns):
    """Same layout as ngspice wrdata with wr_singlescale and wr_vecnames."""
    names = [scale_name]
    table = [np.asarray(scale, dtype=float)]
    for name, values in columns.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            table += [values.real, values.imag]
        else:
            names.append(name)
            table.append(values.astype(float))
    lines = [" ".join(f"{name:<15}" for name in names)]
    for row in np.column_stack(table):
        lines.append(" ".join(f"{value: .8e}" for value in row) + " ")
    path.write_text("\n".join(lines) + "\n")
    return path


def run(*arguments, cwd=ROOT, env=None):
    return subprocess.run(
        [sys.executable, "-m", "measure", *map(str, arguments)],
        capture_output=True, text=True, cwd=cwd, env=env,
    )


def figures(result):
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in
            (line.split(" = ") for line in result.stdout.splitlines())}


def uneven_time(stop, step, seed=1):
    generator = np.random.default_rng(seed)
    steps = step * generator.uniform(0.3, 1.7, int(2 * stop / step))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


# reader


def test_reader_pairs_complex_columns_of_a_real_ngspice_file():
    data = measure.read(CASES / "rc_ac.txt")
    assert data.scale_name == "frequency"
    assert set(data.columns) == {"v(out)", "mag(v(out))", "v(in)"}
    assert data.is_complex("v(out)") and not data.is_complex("mag(v(out))")
    expected = 1 / (1 + 2j * math.pi * data.scale * 1e3 * 100e-12)
    assert data.combine("v(out)", over="v(in)") == pytest.approx(expected, rel=1e-6)
    assert data.column("mag(v(out))") == pytest.approx(np.abs(expected), rel=1e-6)


def test_reader_fails_on_a_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        measure.read(tmp_path / "absent.txt")


def test_reader_fails_on_a_missing_column():
    with pytest.raises(MeasureError, match="no column"):
        measure.read(CASES / "rc_ac.txt").column("v(if_p)")


@pytest.mark.parametrize(
    "text",
    [
        "",
        " time v(a)\n",
        " time v(a)\n 0.0 1.0\n 1e-9 abc\n",
        " time v(a)\n 0.0 1.0\n 1e-9\n",
        " time v(a)\n 0.0 1.0\n 1e-9 nan\n",
        " time v(a)\n 1e-9 1.0\n 0.0 1.0\n",
        " 0.0 1.0\n 1e-9 2.0\n",
        " time v(a) time v(b)\n 0.0 1.0 0.0 2.0\n",
    ],
    ids=["empty", "header only", "garbled", "short row", "nan", "time backwards",
         "no header", "no singlescale"],
)
def test_reader_fails_on_bad_content(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        measure.read(path)


# sine


def differential_if(time, amplitude=0.05, phase=30.0):
    omega = 2 * math.pi * 100e6
    tone = np.cos(omega * time + math.radians(phase))
    leakage = 0.1 * np.cos(2 * math.pi * 23.9e9 * time) + 0.02 * np.sin(2 * math.pi * 47.8e9 * time)
    # unequal halves, so one side alone gives the wrong amplitude
    plus = 0.3 + 0.6 * amplitude * tone + leakage
    minus = 0.3 - 0.4 * amplitude * tone + leakage + 0.01 * np.cos(2 * math.pi * 23.9e9 * time)
    return plus, minus


def test_sine_fit_of_a_differential_tone_with_lo_leakage():
    time = uneven_time(25e-9, 2e-12)
    plus, minus = differential_if(time)
    amplitude, phase, dc = measure.fit_sine(time, plus - minus, 100e6, harmonics=2)
    assert amplitude == pytest.approx(0.05, rel=2e-3)
    assert phase == pytest.approx(30.0, abs=0.3)
    assert dc == pytest.approx(0.0, abs=1e-4)
    swapped = measure.fit_sine(time, minus - plus, 100e6)
    assert swapped[0] == pytest.approx(0.05, rel=2e-3)
    assert swapped[1] == pytest.approx(-150.0, abs=0.3)


def test_sine_fit_uses_the_end_of_the_record():
    time = uneven_time(40e-9, 5e-12)
    envelope = np.where(time < 20e-9, 2.0, 1.0)
    value = envelope * np.sin(2 * math.pi * 100e6 * time)
    assert measure.fit_sine(time, value, 100e6, periods=2)[0] == pytest.approx(1.0, rel=1e-3)


def test_sine_fit_refuses_a_record_shorter_than_a_period():
    time = np.linspace(0, 5e-9, 500)
    with pytest.raises(MeasureError):
        measure.fit_sine(time, np.sin(2 * math.pi * 100e6 * time), 100e6)


def test_sine_cli_prints_gain_against_the_reference(tmp_path):
    time = uneven_time(25e-9, 2e-12)
    plus, minus = differential_if(time)
    path = write_wrdata(tmp_path / "if.txt", "time", time, {"v(if_p)": plus, "v(if_n)": minus})
    result = figures(run("sine", path, "--column", "v(if_p)", "--minus", "v(if_n)",
                         "--frequency", "100e6", "--reference", "0.025",
                         "--name", "conv_gain_db", "--phase-name", "if_phase_deg"))
    assert result["conv_gain_db"] == pytest.approx(20 * math.log10(2), abs=0.02)
    assert result["if_phase_deg"] == pytest.approx(30.0, abs=0.3)


# s11


def port_voltage(impedance, emf=2.0):
    return emf * impedance / (impedance + 50)


@pytest.mark.parametrize(
    "impedance, expected",
    [(50.0, 0.0), (100.0, 1 / 3), (25.0, -1 / 3), (50 + 50j, 50j / (100 + 50j))],
)
def test_reflection_of_known_loads(impedance, expected):
    assert measure.reflection(port_voltage(impedance), 2.0) == pytest.approx(expected, abs=1e-12)


def test_s11_of_known_loads_in_decibels():
    frequency = np.linspace(20e9, 28e9, 9)
    for impedance, expected in [(100.0, -9.5424), (25.0, -9.5424)]:
        voltage = np.full(frequency.size, port_voltage(impedance), dtype=complex)
        assert measure.s11_worst(frequency, voltage, 2.0, (21e9, 27e9))[0] == pytest.approx(
            expected, abs=1e-3)
    matched = np.full(frequency.size, port_voltage(50.0), dtype=complex)
    assert measure.s11_worst(frequency, matched, 2.0, (21e9, 27e9))[0] <= -150


@pytest.mark.parametrize("worse_at", ["start", "end"])
def test_s11_worst_at_either_band_edge(worse_at):
    frequency = np.linspace(15e9, 35e9, 41)
    # resistance runs from 100 ohm to 30 ohm or back, worse still outside the band
    slope = (frequency - 24e9) / 3e9
    resistance = 50 * (1 + 0.35 * slope) if worse_at == "start" else 50 * (1 - 0.2 * slope)
    resistance = np.maximum(resistance, 5.0)
    voltage = port_voltage(resistance.astype(complex), 1.0)
    worst, where = measure.s11_worst(frequency, voltage, 1.0, (21e9, 27e9))
    edge = 21e9 if worse_at == "start" else 27e9
    edge_resistance = np.interp(edge, frequency, resistance)
    expected = 20 * math.log10(abs((edge_resistance - 50) / (edge_resistance + 50)))
    assert where == edge
    assert worst == pytest.approx(expected, abs=0.05)


def test_s11_needs_a_complex_column(tmp_path):
    frequency = np.linspace(20e9, 28e9, 9)
    path = write_wrdata(tmp_path / "s11.txt", "frequency", frequency,
                        {"mag(v(rf_in))": np.full(9, 0.5)})
    result = run("s11", path, "--column", "mag(v(rf_in))")
    assert result.returncode != 0


def test_s11_cli(tmp_path):
    frequency = np.linspace(20e9, 28e9, 33)
    path = write_wrdata(tmp_path / "s11.txt", "frequency", frequency,
                        {"v(rf_in)": np.full(33, port_voltage(100.0 + 0j, 1.0))})
    result = figures(run("s11", path, "--column", "v(rf_in)", "--emf", "1"))
    assert result["s11_max_db"] == pytest.approx(-9.5424, abs=1e-3)


def test_s11_refuses_data_short_of_the_band():
    frequency = np.linspace(20e9, 25e9, 11)
    voltage = np.full(11, 0.5 + 0j)
    with pytest.raises(MeasureError):
        measure.s11_worst(frequency, voltage, 1.0, (21e9, 27e9))


# droop


@pytest.mark.parametrize("lowest_at", ["start", "end"])
def test_droop_with_the_minimum_at_either_edge(lowest_at):
    frequency = np.linspace(15e9, 35e9, 81)
    # peak of 16 dB at 24 GHz, falling 1 dB/GHz on one side and 0.5 dB/GHz on the other
    offset = (frequency - 24e9) / 1e9
    steep, gentle = (offset < 0), (offset >= 0)
    if lowest_at == "end":
        steep, gentle = gentle, steep
    gain_db = 16 - np.abs(offset) * np.where(steep, 1.0, 0.5)
    gain = 10 ** (gain_db / 20) * np.exp(1j * offset)
    variation, peak = measure.droop(frequency, gain, (21e9, 27e9))
    assert variation == pytest.approx(3.0, abs=1e-9)
    assert peak == pytest.approx(24e9)


def test_droop_cli_of_a_difference_over_a_reference(tmp_path):
    frequency = np.linspace(20e9, 28e9, 81)
    reference = np.full(81, 0.5 + 0.1j)
    slope_db = (frequency - 20e9) / 1e9 * 0.25
    wanted = 10 ** ((10 - slope_db) / 20) * reference
    # the quad input voltage split into two sides of unequal share
    plus, minus = 0.7 * wanted, -0.3 * wanted
    path = write_wrdata(tmp_path / "rf.txt", "frequency", frequency,
                        {"v(quad_p)": plus, "v(quad_n)": minus, "v(rf_in)": reference})
    result = figures(run("droop", path, "--column", "v(quad_p)", "--minus", "v(quad_n)",
                         "--over", "v(rf_in)", "--band", "21e9", "27e9"))
    assert result["droop_db"] == pytest.approx(1.5, abs=1e-6)
    assert result["peak_frequency_hz"] == pytest.approx(21e9)


def test_droop_refuses_a_difference_of_magnitudes(tmp_path):
    frequency = np.linspace(20e9, 28e9, 9)
    path = write_wrdata(tmp_path / "rf.txt", "frequency", frequency,
                        {"a": np.full(9, 2.0), "b": np.full(9, 1.0)})
    assert run("droop", path, "--column", "a", "--minus", "b").returncode != 0


# noise figure


def test_noise_figure_against_a_hand_calculation():
    source = 4 * 1.380649e-23 * 290 * 50
    rf = [2.0 * source, 3.0 * source]
    if_output = [1e-16, 3e-16]
    # F = 2.5 + 2e-16 / (2 * 10^2 * 8.007764e-19) = 2.5 + 1.248788 = 3.748788, 5.738907 dB
    assert measure.noise_figure_dsb(rf, if_output, 10.0) == pytest.approx(5.738907, abs=1e-5)


def test_noise_cli_from_ngspice_spectra(tmp_path):
    source = 4 * 1.380649e-23 * 290 * 50
    frequency = np.array([100e6, 1e9, 24e9])
    spectra = {
        "inoise_hold1": np.sqrt(np.array([9.0, 5.0, 2.0]) * source),
        "inoise_hold2": np.sqrt(np.array([9.0, 5.0, 3.0]) * source),
        "onoise_hold1": np.sqrt(np.array([1e-16, 1e-17, 1e-18])),
        "onoise_hold2": np.sqrt(np.array([3e-16, 1e-17, 1e-18])),
    }
    path = write_wrdata(tmp_path / "noise.txt", "frequency", frequency, spectra)
    result = figures(run("nf", path, "--rf-columns", "inoise_hold1", "inoise_hold2",
                         "--if-columns", "onoise_hold1", "onoise_hold2", "--gain-db", "20"))
    assert result["nf_dsb_db"] == pytest.approx(5.738907, abs=1e-4)


def test_noise_cli_takes_each_hold_from_its_own_file(tmp_path):
    source = 4 * 1.380649e-23 * 290 * 50
    frequency = np.array([100e6, 24e9])
    for hold, rf, output in [("01", 2.0, 1e-18), ("10", 3.0, 1e-18)]:
        write_wrdata(tmp_path / f"rf_{hold}.txt", "frequency", frequency,
                     {"inoise_spectrum": np.sqrt(np.array([9.0, rf]) * source)})
        write_wrdata(tmp_path / f"if_{hold}.txt", "frequency", frequency,
                     {"onoise_spectrum": np.sqrt(np.array([output, 1e-20]))})
    result = figures(run("nf", tmp_path / "rf_01.txt",
                         "--rf-columns", "inoise_spectrum", f"inoise_spectrum@{tmp_path / 'rf_10.txt'}",
                         "--if-columns", f"onoise_spectrum@{tmp_path / 'if_01.txt'}",
                         f"onoise_spectrum@{tmp_path / 'if_10.txt'}", "--gain-db", "20"))
    # F = mean(2, 3) + 1e-18 / (2 * 100 * source)
    expected = 10 * math.log10(2.5 + 1e-18 / (200 * source))
    assert result["nf_dsb_db"] == pytest.approx(expected, abs=1e-4)


def test_noise_cli_fails_on_a_missing_hold_file(tmp_path):
    frequency = np.array([100e6, 24e9])
    path = write_wrdata(tmp_path / "rf.txt", "frequency", frequency, {"inoise_spectrum": np.full(2, 1e-9)})
    result = run("nf", path, "--rf-columns", "inoise_spectrum", f"inoise_spectrum@{tmp_path / 'absent.txt'}",
                 "--if-columns", "inoise_spectrum", "--gain", "3")
    assert result.returncode != 0


def test_noise_refuses_a_frequency_outside_the_sweep(tmp_path):
    frequency = np.array([1e9, 10e9])
    path = write_wrdata(tmp_path / "noise.txt", "frequency", frequency,
                        {"inoise": np.full(2, 1e-9), "onoise": np.full(2, 1e-8)})
    result = run("nf", path, "--rf-columns", "inoise", "--if-columns", "onoise", "--gain", "3")
    assert result.returncode != 0


# phase margin


def two_pole_loop(frequency, gain, first, second):
    s = 2j * math.pi * frequency
    return gain / ((1 + s / (2 * math.pi * first)) * (1 + s / (2 * math.pi * second)))


def test_phase_margin_of_a_two_pole_loop():
    gain, first, second = 1000.0, 1e3, 1e6
    # |L| = 1 solved as a quadratic in f^2, then PM = 180 - atan(fu/p1) - atan(fu/p2)
    a, b, c = 1 / (first * second) ** 2, 1 / first**2 + 1 / second**2, 1 - gain**2
    unity = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    expected = 180 - math.degrees(math.atan(unity / first) + math.atan(unity / second))
    frequency = np.logspace(0, 9, 901)
    margin, found = measure.phase_margin(frequency, two_pole_loop(frequency, gain, first, second))
    assert expected == pytest.approx(51.9, abs=0.1)
    assert margin == pytest.approx(expected, abs=0.1)
    assert found == pytest.approx(unity, rel=2e-3)


def test_phase_margin_unwraps_past_180_degrees():
    frequency = np.logspace(0, 8, 801)
    s = 2j * math.pi * frequency
    loop_gain = 100 / (1 + s / (2 * math.pi * 1e3)) ** 3
    # three equal poles: |L| = 1 at fu = 1e3 sqrt(100^(2/3) - 1), PM = 180 - 3 atan(fu / 1e3)
    unity = 1e3 * math.sqrt(100 ** (2 / 3) - 1)
    expected = 180 - 3 * math.degrees(math.atan(unity / 1e3))
    margin, _ = measure.phase_margin(frequency, loop_gain)
    assert expected < -50
    assert margin == pytest.approx(expected, abs=0.2)


@pytest.mark.parametrize("worse_first", [True, False])
def test_phase_margin_takes_the_worst_crossing(worse_first):
    frequency = np.logspace(3, 8, 501)
    decade = np.log10(frequency)
    # |L| crosses 1 down at 1e5, up at 1e6 and down at 1e7
    magnitude_db = np.interp(decade, [3, 5, 5.5, 6, 7, 8], [40, 0, -10, 0, 0, -20])
    magnitude_db[(decade > 6) & (decade < 7)] = 6
    margins = (30.0, 70.0) if worse_first else (70.0, 30.0)
    phase = np.interp(decade, [3, 5, 6.5, 7, 8],
                      [-10, margins[0] - 180, -100, margins[1] - 180, -200])
    loop_gain = 10 ** (magnitude_db / 20) * np.exp(1j * np.radians(phase))
    margin, unity = measure.phase_margin(frequency, loop_gain)
    assert margin == pytest.approx(30.0, abs=0.5)
    assert unity == pytest.approx(1e5 if worse_first else 1e7, rel=0.03)


def test_phase_margin_refuses_a_loop_that_never_crosses():
    frequency = np.logspace(0, 5, 51)
    with pytest.raises(MeasureError, match="never crosses"):
        measure.phase_margin(frequency, two_pole_loop(frequency, 1e6, 1.0, 1e9))


def test_phase_margin_refuses_a_positive_feedback_sign(tmp_path):
    frequency = np.logspace(0, 9, 91)
    path = write_wrdata(tmp_path / "loop.txt", "frequency", frequency,
                        {"v(return)": two_pole_loop(frequency, 1000.0, 1e3, 1e6)})
    assert run("phase_margin", path, "--column", "v(return)", "--invert").returncode != 0
    result = figures(run("phase_margin", path, "--column", "v(return)"))
    assert result["phase_margin_deg"] == pytest.approx(51.9, abs=0.2)


# settling


def test_settling_of_a_rising_step():
    time = uneven_time(10e-6, 5e-9)
    value = np.where(time > 1e-6, 1 - np.exp(-(time - 1e-6) / 0.5e-6), 0.0)
    seconds, final = measure.settling_time(time, value, start=1e-6)
    assert final == pytest.approx(1.0, abs=1e-6)
    assert seconds == pytest.approx(0.5e-6 * math.log(50), rel=2e-3)


def test_settling_of_a_falling_step():
    time = uneven_time(10e-6, 5e-9)
    value = np.where(time > 1e-6, 1 + 2 * np.exp(-(time - 1e-6) / 0.5e-6), 3.0)
    seconds, final = measure.settling_time(time, value, start=1e-6)
    assert final == pytest.approx(1.0, abs=1e-6)
    assert seconds == pytest.approx(0.5e-6 * math.log(100), rel=2e-3)


def test_settling_counts_the_last_entry_not_the_first():
    time = np.array([0.0, 1.0, 2.0, 3.0, 40.0, 41.0])
    value = np.array([0.0, 1.05, 0.97, 1.0, 1.0, 1.0])
    seconds, _ = measure.settling_time(time, value)
    assert seconds == pytest.approx(2 + 1 / 3, rel=1e-9)


@pytest.mark.parametrize("shape", ["ramp", "ringing"])
def test_settling_fails_when_never_settled(shape):
    time = np.linspace(0, 10e-6, 2001)
    if shape == "ramp":
        value = 10 * time / 10e-6
    else:
        value = 1 + 0.1 * np.sin(2 * math.pi * 3e6 * time)
    with pytest.raises(MeasureError):
        measure.settling_time(time, value)


def test_settle_cli_prints_microseconds(tmp_path):
    time = uneven_time(10e-6, 5e-9)
    value = np.where(time > 1e-6, 20e-6 * (1 - np.exp(-(time - 1e-6) / 0.5e-6)), 0.0)
    path = write_wrdata(tmp_path / "startup.txt", "time", time, {"i(vsense)": value})
    result = figures(run("settle", path, "--column", "i(vsense)", "--start", "1e-6"))
    assert result["settle_us"] == pytest.approx(0.5 * math.log(50), rel=2e-3)


# command line


@pytest.mark.parametrize("kind, options", [
    ("sine", ["--column", "v(a)", "--frequency", "1e8"]),
    ("s11", ["--column", "v(a)"]),
    ("droop", ["--column", "v(a)"]),
    ("nf", ["--rf-columns", "v(a)", "--if-columns", "v(a)", "--gain", "2"]),
    ("phase_margin", ["--column", "v(a)"]),
    ("settle", ["--column", "v(a)"]),
])
def test_every_kind_fails_on_a_missing_file(tmp_path, kind, options):
    result = run(kind, tmp_path / "absent.txt", *options)
    assert result.returncode != 0
    assert "Error" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("kind, options", [
    ("sine", ["--column", "v(absent)", "--frequency", "1e3"]),
    ("s11", ["--column", "v(absent)"]),
    ("droop", ["--column", "v(out)", "--over", "v(absent)"]),
    ("nf", ["--rf-columns", "v(absent)", "--if-columns", "mag(v(out))", "--gain", "2"]),
    ("phase_margin", ["--column", "v(absent)"]),
    ("settle", ["--column", "v(absent)"]),
])
def test_every_kind_fails_on_a_missing_column(kind, options):
    result = run(kind, CASES / "rc_ac.txt", *options)
    assert result.returncode != 0
    assert "no column" in result.stderr


def test_cli_fails_on_a_garbled_row(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text(" frequency v(out) v(out)\n 2.1e10 0.5 0.1\n 2.4e10 0.5 x\n 2.7e10 0.5 0.1\n")
    assert run("droop", path, "--column", "v(out)").returncode != 0


def test_cli_refuses_a_garbled_option():
    assert run("sine", CASES / "rc_ac.txt", "--column", "v(out)",
               "--frequency", "1e8x").returncode != 0


def test_cli_finds_files_in_the_run_folder(tmp_path):
    frequency = np.linspace(20e9, 28e9, 9)
    write_wrdata(tmp_path / "s11.txt", "frequency", frequency,
                 {"v(rf_in)": np.full(9, port_voltage(25.0 + 0j, 1.0))})
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = figures(run("s11", "s11.txt", "--column", "v(rf_in)", "--emf", "1", env=environment))
    assert result["s11_max_db"] == pytest.approx(-9.5424, abs=1e-3)


def test_help_documents_every_kind():
    text = run("--help").stdout
    for kind in ["sine", "s11", "droop", "nf", "phase_margin", "settle"]:
        assert kind in text
