import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from rows import MOS_GAP, MOS_KINDS, LayoutError, RowLayout, Schematic, segment_length, subckt_ports  # noqa: E402

OUTPUT = "build/layout/quad_bias.gds"
SCHEMATIC = "spice/quad_bias.spice"

PORTS = subckt_ports(SCHEMATIC, "quad_bias")
SCHEMATIC_DEVICES = Schematic(SCHEMATIC, "quad_bias")

# the longest resistor segment, about the height of the row's capacitors
SEGMENT_LENGTH = 18.0



class Block(RowLayout):
    """the row layout that takes each device's nets and sizes from the schematic by instance name"""

    def __init__(self):
        super().__init__("quad_bias", PORTS)

    def transistor_from(self, name, gap=MOS_GAP):
        """an upright sg13_lv MOS in the upper row, its bulk the substrate or the well's supply"""
        device = SCHEMATIC_DEVICES.take(name, *MOS_KINDS)
        return self.place("upper", self.schematic_mos(device), gap=gap)

    def resistor_from(self, name):
        """an rppd upright in the lower row, in series segments where it is longer than the row is high"""
        device = SCHEMATIC_DEVICES.take(name, "rppd")
        top, bottom, body = device.nets
        if body != "vss":
            raise LayoutError(f"{name} has its bulk on {body}, and the drawing puts it over the substrate")
        width, length = device.micrometres("w"), device.micrometres("l")
        if length <= SEGMENT_LENGTH:
            return self.place("lower", self.resistor(name, top, bottom, w=width, l=length))
        # an even count puts both heads on the channel side
        segments = int(2 * -(-length // (2 * SEGMENT_LENGTH)))
        # LVS merges the segments into one device, and the rounding leaves the total within a few nm
        segment = segment_length(length, segments)
        return self.place("lower", self.resistor_array(name, "A" * segments, {"A": (segment, bottom, top)}, width))

    def capacitor_from(self, name):
        device = SCHEMATIC_DEVICES.take(name, "cap_cmim")
        if device.micrometres("w") != device.micrometres("l"):
            raise LayoutError(f"{name} is not square, which the drawing assumes")
        top, bottom = device.nets
        return self.place("lower", self.capacitor(name, top, bottom, device.micrometres("w")))

    def dummy(self, name, w, l):
        """a MOS with every terminal on vss, which LVS drops"""
        return self.place("upper", self.mos(name, "nmos", "vss", "vss", "vss", w=w, l=l), gap=MOS_GAP)


def replica(block):
    """the replica, one finger of the quad's size, between two dummy fingers of its size and upright as the
    quad's fingers are"""
    device = SCHEMATIC_DEVICES.devices.get("xreplica")
    if device is None or device.count("ng") != 1:
        raise LayoutError(f"{SCHEMATIC} has no replica of one finger")
    size = (device.micrometres("w"), device.micrometres("l"))
    block.place("upper", block.tap("replica_tap", "vss"))
    block.dummy("replica_dummy_left", *size)
    block.transistor_from("xreplica")
    block.dummy("replica_dummy_right", *size)


def switches(block):
    """the NMOS of the transmission gates, the pull-downs and the hold inverters, each phase together"""
    for phase in ("p", "n"):
        for name in (f"xselect_level_{phase}_nmos", f"xselect_on_{phase}_nmos", f"xpass_{phase}_nmos",
                     f"xoff_{phase}", f"xstandby_{phase}"):
            block.transistor_from(name)
    for hold in ("hold0", "hold1"):
        block.transistor_from(f"xinvert_{hold}_nmos")
        block.transistor_from(f"xbuffer_{hold}_nmos")
    block.place("upper", block.tap("switch_tap", "vss"))
    block.skip("upper", 1.5)


def pmos(block):
    """the two copies side by side, then the PMOS of the gates and inverters, in one well on vdd"""
    devices = [block.place("upper", block.tap("copy_tap", "vdd", "ntap1", 2.0))]
    devices.append(block.transistor_from("xcopy_level"))
    devices.append(block.transistor_from("xcopy_on"))
    devices.append(block.place("upper", block.tap("gate_tap", "vdd", "ntap1", 2.0)))
    for phase in ("p", "n"):
        for name in (f"xselect_level_{phase}_pmos", f"xselect_on_{phase}_pmos", f"xpass_{phase}_pmos"):
            devices.append(block.transistor_from(name))
    for hold in ("hold0", "hold1"):
        devices.append(block.transistor_from(f"xinvert_{hold}_pmos"))
        devices.append(block.transistor_from(f"xbuffer_{hold}_pmos"))
    devices.append(block.place("upper", block.tap("inverter_tap", "vdd", "ntap1", 2.0)))
    block.well("upper", devices)


def passives(block):
    """the two resistors across the channel from the replica, then the level and output capacitors"""
    block.place("lower", block.tap("resistor_tap", "vss"))
    block.resistor_from("xr_drop")
    block.resistor_from("xr_on")
    for name in ("xc_level", "xc_on", "xc_p", "xc_n"):
        block.capacitor_from(name)


def main():
    block = Block()
    replica(block)
    switches(block)
    pmos(block)
    passives(block)
    SCHEMATIC_DEVICES.check()
    block.draw()
    block.write(OUTPUT)
    print(f"wrote {OUTPUT}, {block.top.dbbox().width():.1f} by {block.top.dbbox().height():.1f} um")


main()
