import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "layout"))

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
    with pytest.raises(LayoutError):
        subckt_devices(netlist, "block")["xm1"].micrometres("as")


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
