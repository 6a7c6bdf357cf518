import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
from reference import ReferenceDeckError, nominal_reference  # noqa: E402


def test_reference_read_from_its_deck(tmp_path):
    deck = tmp_path / "reference.inc"
    deck.write_text("* nominal\n.param other=2m reference_nominal=0.87m\n")
    assert nominal_reference(deck) == pytest.approx(0.87e-3)


def test_reference_of_the_benches_is_a_fraction_of_a_milliampere():
    assert 0.1e-3 < nominal_reference() < 2.0e-3


@pytest.mark.parametrize("text", [".param reference=0.435m\n", ".param reference_nominal=0.4x35m\n",
                                  ".param reference_nominal=-0.435m\n", ""])
def test_reference_missing_garbled_or_negative_fails(tmp_path, text):
    deck = tmp_path / "reference.inc"
    deck.write_text(text)
    with pytest.raises(ReferenceDeckError):
        nominal_reference(deck)


def test_command_prints_amperes_and_fails_without_a_deck(tmp_path):
    deck = tmp_path / "reference.inc"
    deck.write_text(".param reference_nominal=250u\n")
    printed = subprocess.run([sys.executable, str(ROOT / "tools" / "reference.py"), str(deck)],
                             capture_output=True, text=True)
    assert printed.returncode == 0
    assert float(printed.stdout) == pytest.approx(250e-6)
    missing = subprocess.run([sys.executable, str(ROOT / "tools" / "reference.py"), str(tmp_path / "absent")],
                             capture_output=True, text=True)
    assert missing.returncode == 1
    assert missing.stdout == ""
