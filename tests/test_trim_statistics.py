import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "trim_statistics"
sys.path.insert(0, str(ROOT / "tools"))
from trim_statistics import signed_error, statistics  # noqa: E402


def run(*logs):
    return subprocess.run(
        [sys.executable, str(ROOT / "tools" / "trim_statistics.py"), *map(str, logs)],
        capture_output=True, text=True,
    )


def test_known_mean_and_sigma():
    figures = statistics([3.0, -5.0, 1.0])
    assert figures["mean_pct"] == pytest.approx(-1 / 3)
    assert figures["sigma_pct"] == pytest.approx(4.163332, rel=1e-6)
    assert figures["mean_3sigma_pct"] == pytest.approx(1 / 3 + 3 * 4.163332, rel=1e-6)


def test_worst_keeps_its_sign_in_either_order():
    assert statistics([3.0, -5.0, 1.0])["worst_pct"] == -5.0
    assert statistics([-5.0, 3.0, 6.0])["worst_pct"] == 6.0
    assert statistics([6.0, -5.0])["worst_pct"] == 6.0


def test_negative_mean_counts_as_a_magnitude():
    assert statistics([-4.0, -6.0])["mean_3sigma_pct"] == pytest.approx(5 + 3 * 2 ** 0.5)
    assert statistics([4.0, 6.0])["mean_3sigma_pct"] == pytest.approx(5 + 3 * 2 ** 0.5)


def test_reads_the_one_figure_of_a_log():
    assert signed_error(CASES / "high.log") == 3.0


@pytest.mark.parametrize("name", ["garbled.log", "missing.log", "absent.log"])
def test_refuses_a_bad_log(name):
    with pytest.raises((ValueError, OSError)):
        signed_error(CASES / name)


def test_command_prints_figures():
    result = run(CASES / "high.log", CASES / "low.log", CASES / "middle.log")
    assert result.returncode == 0, result.stderr
    assert "samples = 3" in result.stdout
    assert "worst_pct = -5" in result.stdout


def test_command_fails_on_one_sample_or_a_bad_log():
    assert run(CASES / "high.log").returncode == 1
    assert run(CASES / "high.log", CASES / "garbled.log").returncode == 1


from trim_contributors import deck_for  # noqa: E402

TEMPLATE = """* run at tt
.lib /kit/models/cornerMOSlv.lib mos_tt
.lib /kit/models/cornerMOShv.lib mos_tt
.lib /kit/models/cornerRES.lib res_typ
.lib /kit/models/cornerHBT.lib hbt_typ
.option seed=1 reltol=1e-4
"""


def test_deck_turns_on_one_kind_and_sets_the_seed():
    deck = deck_for(TEMPLATE, "hbt", 7)
    assert ".lib /kit/models/cornerHBT.lib hbt_typ_mismatch" in deck
    assert ".lib /kit/models/cornerRES.lib res_typ\n" in deck
    assert "mos_tt_mismatch" not in deck
    assert ".option seed=7 reltol=1e-4" in deck


def test_deck_turns_on_both_mos_libraries():
    deck = deck_for(TEMPLATE, "mos", 2)
    assert deck.count("mos_tt_mismatch") == 2
    assert "hbt_typ_mismatch" not in deck


@pytest.mark.parametrize("text, kind", [
    (TEMPLATE, "nokind"),
    (TEMPLATE.replace("hbt_typ", "hbt_typ_mismatch"), "res"),
    (TEMPLATE.replace(".option seed=1 reltol=1e-4\n", ""), "res"),
    (TEMPLATE.replace(".lib /kit/models/cornerHBT.lib hbt_typ\n", ""), "hbt"),
])
def test_deck_refuses_a_template_it_cannot_use(text, kind):
    with pytest.raises(ValueError):
        deck_for(text, kind, 1)
