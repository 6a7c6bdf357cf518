import dataclasses
import importlib.util
import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "design" / "icr.py"

spec = importlib.util.spec_from_file_location("icr", SCRIPT)
icr = importlib.util.module_from_spec(spec)
spec.loader.exec_module(icr)


def run(*arguments):
    return subprocess.run(
        [sys.executable, str(SCRIPT), *arguments], capture_output=True, text=True, cwd=ROOT
    )


def peaks(frequency, magnitude):
    inner = (magnitude[1:-1] > magnitude[:-2]) & (magnitude[1:-1] > magnitude[2:])
    return frequency[1:-1][inner]


def refined_peaks(network, start, stop):
    frequency = np.linspace(start, stop, 20001)
    found = []
    for peak in peaks(frequency, np.abs(icr.network_gain(frequency, network))):
        step = frequency[1] - frequency[0]
        for _ in range(3):
            local = np.linspace(peak - 2 * step, peak + 2 * step, 2001)
            peak = local[np.argmax(np.abs(icr.network_gain(local, network)))]
            step = local[1] - local[0]
        found.append(peak)
    return found


def test_ripple_is_zero_at_critical_kq():
    assert icr.ripple_db(0.25, 4.0) == pytest.approx(0.0, abs=1e-12)


def test_ripple_of_the_three_db_row_of_table_one():
    assert icr.ripple_db(0.3, 7.98) == pytest.approx(2.96, abs=0.02)


def test_minimum_ratio_matches_the_worked_example():
    # Li, Kuo and Kuo, Section III-C: omega_min at 25 GHz puts omega_o at 25.34 GHz
    assert 25e9 / icr.minimum_ratio(0.3, 7.98) == pytest.approx(25.34e9, abs=0.01e9)


def test_lossless_network_peaks_at_the_coupled_modes():
    design = icr.design_icr(collector_cap=25e-15)
    lossless = dataclasses.replace(
        design.network, r_coil1=0.0, r_coil2=0.0, r_damp=math.inf, r_quad=math.inf
    )
    omega_u = 1 / math.sqrt(design.l1 * design.c1)
    expected = [omega_u / math.sqrt(1 + design.k) / (2 * math.pi),
                omega_u / math.sqrt(1 - design.k) / (2 * math.pi)]
    assert icr.lossless_modes(design.l1, design.c1, design.k) == pytest.approx(expected, rel=1e-12)
    found = refined_peaks(lossless, 15e9, 40e9)
    assert found == pytest.approx(expected, rel=1e-5)


def test_lossy_network_against_hand_solution():
    network = icr.Network(l1=1.3e-9, l2=0.7e-9, k=0.33, c1=33e-15, c2=60e-15,
                          r_damp=1700.0, r_quad=900.0, r_coil1=20.0, r_coil2=11.0)
    z11, z21 = icr.network_impedances(25e9, network)
    # floating secondary, reflected impedance (omega M)^2 / (R2 + j omega L2 + Z_load)
    # into the primary, then the primary node equation, all at 25 GHz by calculator
    assert z11[0] == pytest.approx(270.4803 - 116.4636j, rel=1e-6)
    assert z21[0] == pytest.approx(20.5591 - 294.1744j, rel=1e-6)
    assert icr.network_gain(25e9, network)[0] == pytest.approx(z21[0] / 50, rel=1e-12)


def test_design_follows_the_conventions():
    design = icr.design_icr(collector_cap=25e-15)
    assert design.c1 == pytest.approx(33e-15)
    assert design.l1 * design.c1 == pytest.approx(design.l2 * design.c2, rel=1e-12)
    assert design.turns_ratio**2 == pytest.approx(design.r_source / design.load, rel=1e-12)
    omega_o = 1 / math.sqrt(design.l1 * design.c1 * (1 - design.k**2))
    assert design.r_source == pytest.approx(design.q / (omega_o * design.c1), rel=1e-12)
    primary = 1 / design.r_damp + 1 / icr.parallel_loss(design.l1)
    assert 1 / primary == pytest.approx(design.r_source, rel=1e-12)


def test_ideal_peak_gain_is_the_matched_transfer():
    design = icr.design_icr(collector_cap=25e-15)
    ideal = dataclasses.replace(
        design.network, r_coil1=0.0, r_coil2=0.0,
        r_damp=design.r_source, r_quad=design.load,
    )
    frequency = np.linspace(18e9, 32e9, 14001)
    peak = np.abs(icr.network_gain(frequency, ideal)).max()
    assert peak == pytest.approx(math.sqrt(design.r_source * design.load) / 100, rel=1e-3)


def test_cli_prints_every_figure():
    result = run("--collector-cap", "25e-15")
    assert result.returncode == 0, result.stderr
    values = dict(line.split(" = ") for line in result.stdout.splitlines())
    names = ["l1_nh", "l2_nh", "c1_ff", "c2_ff", "r_damp_ohm", "r_source_ohm", "turns_ratio",
             "gain_24ghz_db", "gain_24ghz_db_worst", "droop_db", "droop_db_worst",
             "ripple_db_ideal"]
    for name in names:
        assert math.isfinite(float(values[name])), name
    assert float(values["c1_ff"]) == pytest.approx(33.0)
    assert float(values["gain_24ghz_db_worst"]) < float(values["gain_24ghz_db"])
    assert float(values["droop_db_worst"]) > float(values["droop_db"])


@pytest.mark.parametrize(
    "arguments",
    [
        ["--collector-cap", "25e-15", "--k", "0.2", "--q", "5"],
        ["--collector-cap", "25e-15", "--k", "0.25", "--q", "4"],
        ["--collector-cap", "25e-15", "--c1", "29e-15"],
        [],
        ["--collector-cap"],
        ["--collector-cap", "25f"],
        ["--collector-cap", "nan"],
        ["--collector-cap=-25e-15"],
        ["--collector-cap", "0"],
        ["--collector-cap", "25e-15", "--load", "0"],
    ],
)
def test_cli_refuses(arguments):
    result = run(*arguments)
    assert result.returncode != 0
    assert result.stdout == ""


def test_design_refuses_low_c1():
    with pytest.raises(icr.DesignError):
        icr.design_icr(collector_cap=25e-15, c1=29.9e-15)


def test_design_refuses_single_peak():
    with pytest.raises(icr.DesignError):
        icr.design_icr(collector_cap=25e-15, k=0.2, q=5.0)
