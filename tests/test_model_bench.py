import math
import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

from measure import sine, waveform
from model import bench, figures, fit
from model.bench import BenchError

ROOT = pathlib.Path(__file__).resolve().parent.parent
REFERENCE = 0.29e-3


def trim_log(path, drops=None, code=9, extra="", msb_residual=0.0, strobe=True):
    # replica drops at codes 0 to 15 and with the half unit, against 0.29 V
    if drops is None:
        drops = [0.29 * (0.815 + 0.02 * code) for code in range(16)] + [0.29 * 0.825]
    lines = [f"model_reference {REFERENCE}"]
    lines += [f"model_table {index} {drop} 0.29" for index, drop in enumerate(drops)]
    lines += [f"model_transistor_code {code}", "model_untrimmed 0.0006",
              "model_replica_code8 0.2929 0.29", extra]
    if strobe:
        # the reference's drop at the strobe differs from its table value, as the bench may give
        lines.append(f"model_msb_strobe {drops[8] * (1 + msb_residual) * 1.01} {0.29 * 1.01}")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_replica_currents_known_answer(tmp_path):
    currents, half = bench.replica_currents(trim_log(tmp_path / "trim.log"))
    # two R_C units in parallel carry the replica, so the current is twice the reference's
    assert currents[0] == pytest.approx(2 * REFERENCE * 0.815)
    assert currents[15] == pytest.approx(2 * REFERENCE * 1.115)
    assert half == pytest.approx(2 * REFERENCE * 0.01)
    parameters = bench.trim_parameters(tmp_path / "trim.log")
    assert parameters["lna_ratio"] == pytest.approx(8 * 0.0006 / (2 * REFERENCE * 1.01))
    assert parameters["transistor_code"] == 9
    assert parameters["msb_residual"] == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("residual", [0.0076, -0.004])
def test_msb_residual_known_answer(tmp_path, residual):
    parameters = bench.trim_parameters(trim_log(tmp_path / "trim.log", msb_residual=residual))
    assert parameters["msb_residual"] == pytest.approx(residual, rel=1e-6)


def test_trim_log_refuses_a_missing_or_negative_strobe(tmp_path):
    with pytest.raises(BenchError, match="model_msb_strobe"):
        bench.trim_parameters(trim_log(tmp_path / "trim.log", strobe=False))
    with pytest.raises(BenchError, match="strobe"):
        bench.trim_parameters(trim_log(tmp_path / "trim.log", strobe=False,
                                       extra="model_msb_strobe -0.28 0.29"))


@pytest.mark.parametrize("extra", ["model_table 17 0.1 0.29", "model_untrimmed 0.0006",
                                   "model_reference 0.29m"])
def test_trim_log_refuses_garbled_lines(tmp_path, extra):
    with pytest.raises(BenchError):
        bench.trim_parameters(trim_log(tmp_path / "trim.log", extra=extra))


def test_trim_log_refuses_missing_code_and_file(tmp_path):
    drops = [0.29] * 15 + [0.29]
    with pytest.raises(BenchError):
        bench.replica_currents(trim_log(tmp_path / "trim.log", drops=drops))
    with pytest.raises(BenchError):
        bench.trim_parameters(tmp_path / "missing.log")


def test_bench_fails_on_an_empty_run(tmp_path):
    result = subprocess.run([sys.executable, "-m", "model.bench", str(tmp_path)],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode != 0
    assert "code_diff" not in result.stdout


def test_model_against_its_equations(tmp_path):
    """The time-domain model gives the formula's gain, the fitted IIP3 and the search's code."""
    rf = {"rf": {"scale": 0.02, "match_frequency": 23e9, "match_q": 0.3,
                 "primary_capacitance": 40e-15, "primary_conductance": 0.55e-3,
                 "secondary_capacitance": 38e-15, "secondary_conductance": 0.44e-3,
                 "coupling": 0.33},
          "quad_conductance": 0.6e-3, "quad_capacitance": 12e-15, "quad_gain": 0.8,
          "if_pole": 760e6}
    third = -125.0
    table = bench.trim_parameters(trim_log(tmp_path / "trim.log"))
    log = bench.run_model(ROOT, tmp_path, bench.model_parameters(rf, third, 0.0, 1.6e-18), table,
                          REFERENCE, run_rf=True)
    assert int(bench.log_value(log, "model_trim_code")) == 9

    # code 8 settles 2.6% below the reference, so a 3% excess at the MSB trial's strobe rejects it
    table = bench.trim_parameters(trim_log(tmp_path / "trim.log", msb_residual=0.03))
    log = bench.run_model(ROOT, tmp_path, {}, table, REFERENCE, run_rf=False)
    assert int(bench.log_value(log, "model_trim_code")) == 7
    table = bench.trim_parameters(trim_log(tmp_path / "trim.log", msb_residual=0.02))
    log = bench.run_model(ROOT, tmp_path, {}, table, REFERENCE, run_rf=False)
    assert int(bench.log_value(log, "model_trim_code")) == 9

    table = bench.trim_parameters(trim_log(tmp_path / "trim.log"))
    log = bench.run_model(ROOT, tmp_path, bench.model_parameters(rf, third, 0.0, 1.6e-18), table,
                          REFERENCE, run_rf=True)

    single = waveform.read(tmp_path / "single_tone.txt")
    amplitude, _, _ = sine.fit_sine(single.scale, single.column("if"), 100e6, periods=2)
    gain_db = 20 * math.log10(amplitude / fit.incident_amplitude(-40.0))
    assert gain_db == pytest.approx(bench.formula_gain_db(rf), abs=0.05)

    two_tone = waveform.read(tmp_path / "two_tone.txt")
    iip3 = figures.iip3_dbm(two_tone.scale, two_tone.column("if"), -40.0, 200e6, 210e6)
    assert iip3 == pytest.approx(fit.iip3_from_third(third), abs=0.1)
    assert bench.log_value(log, "model_noise_figure_db") == pytest.approx(
        10 * math.log10(1.6e-18 / figures.noise_density(0.0)), abs=1e-4)
