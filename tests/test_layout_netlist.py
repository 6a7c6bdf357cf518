import os
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

from rows import LayoutError, Schematic, subckt_devices  # noqa: E402

NETLIST = """* two blocks
.subckt other a b
xr9 a b b rppd w=2u l=9u
.ends other
.subckt block out in vdd vss
* pair
xm1 out in vss vss sg13_lv_nmos w=8u l=2u ng=2 as=2p $ w=1u in a comment
xm2 out in vdd vdd sg13_lv_pmos w=3u
+ l=1u ng=1
xr1 out vss vss rppd w=1u l=454u
.ends block
"""


@pytest.fixture
def netlist(tmp_path):
    path = tmp_path / "block.spice"
    path.write_text(NETLIST)
    return str(path)


def test_reads_nets_model_and_sizes(netlist):
    devices = subckt_devices(netlist, "block")
    assert list(devices) == ["xm1", "xm2", "xr1"]
    assert devices["xm1"].nets == ["out", "in", "vss", "vss"]
    assert devices["xm1"].model == "sg13_lv_nmos"
    assert devices["xm1"].micrometres("w") == 8.0
    assert devices["xm1"].count("ng") == 2
    # a continuation line belongs to its device
    assert devices["xm2"].micrometres("l") == 1.0
    assert devices["xr1"].nets == ["out", "vss", "vss"]
    assert devices["xr1"].micrometres("l") == 454.0


def test_reads_only_its_subcircuit(netlist):
    assert "xr9" not in subckt_devices(netlist, "block")
    assert list(subckt_devices(netlist, "other")) == ["xr9"]


def test_missing_subcircuit_fails(netlist):
    with pytest.raises(LayoutError):
        subckt_devices(netlist, "nokit_block")


def test_garbled_line_fails(tmp_path):
    path = tmp_path / "garbled.spice"
    path.write_text(".subckt block a\nxm1 a\n.ends\n")
    with pytest.raises(LayoutError):
        subckt_devices(str(path), "block")


def test_size_without_unit_fails(netlist):
    devices = subckt_devices(netlist, "block")
    with pytest.raises(LayoutError):
        devices["xm1"].micrometres("as")
    with pytest.raises(LayoutError, match="no whole w"):
        devices["xm1"].count("w")
    with pytest.raises(LayoutError, match="no whole ng"):
        devices["xr1"].count("ng")


def test_every_device_taken_once(netlist):
    schematic = Schematic(netlist, "block")
    schematic.take("xm1", "sg13_lv_nmos")
    schematic.take("xr1", "rppd")
    with pytest.raises(LayoutError, match="xm2"):
        schematic.check()
    schematic.take("xm2", "sg13_lv_pmos")
    schematic.check()
    with pytest.raises(LayoutError):
        schematic.take("xm1", "sg13_lv_nmos")


def test_wrong_or_unknown_device_fails(netlist):
    schematic = Schematic(netlist, "block")
    with pytest.raises(LayoutError):
        schematic.take("xm1", "sg13_lv_pmos")
    with pytest.raises(LayoutError):
        schematic.take("xm3", "sg13_lv_nmos")


def test_any_model_when_none_is_named(netlist):
    schematic = Schematic(netlist, "block")
    assert schematic.take("xr1").model == "rppd"
    with pytest.raises(LayoutError):
        schematic.take("xr1")


def draw_comparator(tmp_path, edit):
    """runs the comparator's drawing in a copy whose schematic the edit has changed"""
    (tmp_path / "layout").mkdir()
    (tmp_path / "spice").mkdir()
    for name in ("comparator.py", "rows.py"):
        shutil.copy(ROOT / "layout" / name, tmp_path / "layout" / name)
    text = (ROOT / "spice" / "comparator.spice").read_text()
    (tmp_path / "spice" / "comparator.spice").write_text(edit(text))
    klayout = shutil.which("klayout")
    assert klayout, "klayout is not on the path"
    # a temporary folder of its own, where the kit's PCell loader writes its code
    environment = dict(os.environ, KLAYOUT_PATH=os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout"),
                       TMPDIR=str(tmp_path))
    return subprocess.run([klayout, "-zz", "-r", "layout/comparator.py"], cwd=tmp_path, env=environment,
                          capture_output=True, text=True)


def test_comparator_drawn_from_its_schematic(tmp_path):
    result = draw_comparator(tmp_path, lambda text: text)
    assert result.returncode == 0, result.stdout + result.stderr
    assert (tmp_path / "build/layout/comparator.gds").stat().st_size > 0


def test_comparator_stops_on_a_device_it_does_not_place(tmp_path):
    extra = "xm_spare spare strobe vss vss sg13_lv_nmos w=1u l=0.13u ng=1\n.ends comparator"
    result = draw_comparator(tmp_path, lambda text: text.replace(".ends comparator", extra))
    assert result.returncode != 0
    assert "does not place: xm_spare" in result.stdout + result.stderr


def test_comparator_stops_on_a_device_the_schematic_lacks(tmp_path):
    def drop(text):
        return "\n".join(line for line in text.splitlines() if not line.startswith("xm_tail "))
    result = draw_comparator(tmp_path, drop)
    assert result.returncode != 0
    assert "has no instance xm_tail" in result.stdout + result.stderr
