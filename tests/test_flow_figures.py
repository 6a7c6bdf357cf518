import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"
sys.path.insert(0, str(ROOT / "tools"))
from flow_figures import FigureError, route_violations, worst_slacks  # noqa: E402


def case(name):
    return (CASES / name).read_text()


def run(*arguments):
    return subprocess.run(
        [sys.executable, str(ROOT / "tools" / "flow_figures.py"), *map(str, arguments)],
        capture_output=True, text=True,
    )


def test_route_violations_last_count():
    assert route_violations(case("route_clean.log"), "") == 0
    assert route_violations(case("route_seven.log"), case("route_seven_drc.rpt")) == 7


def test_route_violations_disagree_with_report():
    with pytest.raises(FigureError):
        route_violations(case("route_clean.log"), case("route_seven_drc.rpt"))


@pytest.mark.parametrize("name", ["route_unfinished.log", "route_garbled.log", "timing_known.rpt"])
def test_route_violations_fail(name):
    with pytest.raises(FigureError):
        route_violations(case(name))


def test_worst_slacks_known_answer_in_both_orders():
    text = case("timing_known.rpt")
    reversed_text = "\n\n\n".join(reversed(text.strip().split("\n\n\n")))
    assert reversed_text.index("0.2872") < reversed_text.index("0.4446")
    for report in (text, reversed_text):
        assert worst_slacks(report) == {"setup": 11.3614, "hold": 0.2872}


def test_worst_slacks_negative_keeps_sign():
    assert worst_slacks(case("timing_violated.rpt")) == {"setup": 11.3614, "hold": -0.0421}


@pytest.mark.parametrize("text", [
    case("timing_no_hold.rpt"),
    case("timing_garbled.rpt"),
    case("timing_known.rpt").replace("11.3614   slack", "   slack"),
    case("route_clean.log"),
    "",
])
def test_worst_slacks_fail(text):
    with pytest.raises(FigureError):
        worst_slacks(text)


def test_command_prints_figures():
    result = run("slack", CASES / "timing_violated.rpt", "--corner", "fast")
    assert result.returncode == 0
    assert result.stdout.splitlines() == ["setup_slack_fast_ns = 11.3614", "hold_slack_fast_ns = -0.0421"]
    result = run("route", CASES / "route_seven.log", CASES / "route_seven_drc.rpt")
    assert result.returncode == 0
    assert result.stdout == "route_violations = 7\n"


@pytest.mark.parametrize("arguments", [
    ["slack", CASES / "timing_garbled.rpt", "--corner", "slow"],
    ["slack", CASES / "missing.rpt", "--corner", "slow"],
    ["route", CASES / "route_garbled.log"],
])
def test_command_fails(arguments):
    result = run(*arguments)
    assert result.returncode != 0
    assert result.stdout == ""
