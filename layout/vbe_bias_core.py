import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from rows import LayoutError, MOS_GAP, RowLayout, Schematic, segment_length, subckt_ports  # noqa: E402

OUTPUT = "build/layout/vbe_bias_core.gds"
SCHEMATIC = "spice/vbe_bias_core.spice"
CELL = "vbe_bias_core"

# each R_1 stands as ten segments, so that the two interleave within the height of the compensation capacitor
R1_SEGMENTS = 10

PORTS = subckt_ports(SCHEMATIC, CELL)


def mos(block, schematic, name, model, label=None, fingers=None):
    """one MOS as the schematic has it, or one of its fingers when fingers gives their count"""
    device = schematic.take(name, model) if fingers is None else schematic.devices[name]
    return block.schematic_mos(device, label, segments=fingers or 1)


# blocks

def transistor_array(block, schematic):
    """Q_a (A) in the middle of the eight units of Q_b (B), a dummy (D) at each end, and the start-up's sensing
    HBT (S) beyond one dummy, where it leaves the pair's centre alone"""
    units = schematic.names("xq_b")
    if len(units) % 2:
        raise LayoutError("the pair is common-centroid only with an even count of Q_b units")
    half = "B" * (len(units) // 2)
    pattern = "SD" + half + "A" + half + "D"
    names = {"A": iter(["xq_a"]), "B": iter(units), "S": iter(["xstart_sense"])}
    block.place("upper", block.tap("array_tap_left", "vss"))
    for index, unit in enumerate(pattern):
        if unit == "D":
            nets = ("vss", "vss", "vss")
        else:
            device = schematic.take(next(names[unit]), "npn13G2")
            if device.nets[3] != "vss":
                raise LayoutError(f"{device.name} has its substrate on {device.nets[3]}")
            nets = device.nets[:3]
        block.place("upper", block.transistor(f"array_{index}", *nets), gap=0.4)
    block.place("upper", block.tap("array_tap_right", "vss"))


def amplifier(block, schematic):
    """the input pair's fingers in common centroid (R D D R), the tail's mirror side by side, then the start-up's
    kick and hold and the standby inverter's NMOS"""
    pair = {"R": "xinput_resistor", "D": "xinput_diode"}
    counts = {schematic.take(name, "sg13_lv_nmos").count("ng") for name in pair.values()}
    if len(counts) != 1 or counts.pop() % 2:
        raise LayoutError("the input pair is common-centroid only with one even finger count for both devices")
    count = schematic.devices["xinput_resistor"].count("ng")
    pattern = "RDDR" * (count // 2)
    for index, side in enumerate(pattern):
        block.place("upper", mos(block, schematic, pair[side], "sg13_lv_nmos", f"input_{index}", fingers=count),
                    gap=MOS_GAP)
    block.place("upper", block.tap("amplifier_tap", "vss"))
    for name in ("xtail_diode", "xtail", "xstart_kick", "xstart_hold", "xstandby_inverter_n"):
        block.place("upper", mos(block, schematic, name, "sg13_lv_nmos"), gap=MOS_GAP)
    block.place("upper", block.tap("amplifier_tap_right", "vss"))


def compensation(block, schematic):
    device = schematic.take("xc_compensation", "cap_cmim")
    width, length = device.micrometres("w"), device.micrometres("l")
    if width != length:
        raise LayoutError("the compensation capacitor is drawn square")
    top, bottom = device.nets
    block.place("lower", block.capacitor("compensation", top, bottom, width))


def pmos_group(block, schematic):
    """the tail's copy beside the mirror pair, the amplifier's load pair, the start-up's pull-up and the standby
    switches, in one well on vdd"""
    devices = [block.place("lower", block.tap("pmos_tap_left", "vdd", "ntap1", 2.0))]
    for name in ("xtail_copy", "xmirror_resistor", "xmirror_diode", "xload_diode", "xload_output"):
        devices.append(block.place("lower", mos(block, schematic, name, "sg13_lv_pmos"), gap=MOS_GAP))
    # a tie each side of the pull-up's 20 um channel keeps all of it within the 20 um of LU.a
    devices.append(block.place("lower", block.tap("pmos_tap_pullup", "vdd", "ntap1", 2.0)))
    devices.append(block.place("lower", mos(block, schematic, "xstart_pullup", "sg13_lv_pmos")))
    devices.append(block.place("lower", block.tap("pmos_tap_standby", "vdd", "ntap1", 2.0)))
    for name in ("xstandby_inverter_p", "xpbias_off"):
        devices.append(block.place("lower", mos(block, schematic, name, "sg13_lv_pmos"), gap=MOS_GAP))
    devices.append(block.place("lower", block.tap("pmos_tap_right", "vdd", "ntap1", 2.0)))
    block.well("lower", devices)
    block.skip("lower", 2.0)


def resistors(block, schematic):
    """the two R_1 (A for the diode's branch, B for the resistor's) interleaved in common centroid, R_0's two
    halves (P, Q) outside them, each side of the centre, and dummies beside every end"""
    r1 = {letter: schematic.take(name, "rppd") for letter, name in (("A", "xr1_diode"), ("B", "xr1_resistor"))}
    r0 = schematic.take("xr0", "rppd")
    widths = {device.micrometres("w") for device in (*r1.values(), r0)}
    if len(widths) != 1:
        raise LayoutError("R_1 and R_0 are drawn at one width")
    for device in (*r1.values(), r0):
        if device.nets[2] != "vss":
            raise LayoutError(f"{device.name} has its body on {device.nets[2]}")
    chains = {letter: (segment_length(device.micrometres("l"), R1_SEGMENTS), *device.nets[:2])
              for letter, device in r1.items()}
    half = segment_length(r0.micrometres("l"), 2)
    chains["P"] = (half, r0.nets[0], "r0_middle")
    chains["Q"] = (half, "r0_middle", r0.nets[1])
    pattern = "DPD" + "ABBA" * (R1_SEGMENTS // 2) + "DQD"
    block.place("lower", block.resistor_array("resistors", pattern, chains, widths.pop()))
    block.place("lower", block.tap("resistor_tap", "vss"))


def main():
    schematic = Schematic(SCHEMATIC, CELL)
    block = RowLayout(CELL, PORTS)
    transistor_array(block, schematic)
    amplifier(block, schematic)
    compensation(block, schematic)
    pmos_group(block, schematic)
    resistors(block, schematic)
    schematic.check()
    block.draw()
    block.write(OUTPUT)
    print(f"wrote {OUTPUT}, {block.top.dbbox().width():.1f} by {block.top.dbbox().height():.1f} um")


main()
