import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from rows import MOS_GAP, DEVICE_GAP, LayoutError, RowLayout, Schematic, subckt_ports  # noqa: E402

OUTPUT = "build/layout/comparator.gds"
SCHEMATIC = "spice/comparator.spice"

# the R_C currents flow along these tracks to the sensing gates, so they take the wide branch tracks
BRANCH_NETS = ["replica", "iref"]
# the preamplifier pair is drawn in segments of this many fingers, two segments between substrate ties (LU.b)
PREAMP_SEGMENT_FINGERS = 4
# the dummies beside the R_C units give the outer units the same poly neighbour as the inner one
DUMMY_WIDTH = 2.0

# set and clear twins of the StrongARM and the NOR latch, from the row's end to the axis
NMOS_TWINS = [("xm_held_n_n_feedback", "xm_held_n_feedback"), ("xm_held_n_n_set", "xm_held_n_clear"),
              ("xm_set_n", "xm_clear_n"), ("xm_latch_n_set", "xm_latch_n_clear"), ("xm_in_set", "xm_in_clear")]
PMOS_TWINS = [("xm_held_n_p_feedback", "xm_held_p_feedback"), ("xm_held_n_p_set", "xm_held_p_clear"),
              ("xm_set_p", "xm_clear_p"), ("xm_reset_drain_set", "xm_reset_drain_clear"),
              ("xm_reset_latch_set", "xm_reset_latch_clear"), ("xm_latch_p_set", "xm_latch_p_clear")]
# Twins' tracks lie at equal distances either side of strobe, so that each latch node couples to the same
# neighbours as its twin. Tracks placed by the default order had left latch_set twice the coupling of
# latch_clear to strobe and drain_set 1.6 fF above drain_clear, which missed +0.5% at ss_hot.
TRACK_ORDER = ["tail", "vss", "held_stack", "held", "clear", "latch_set", "drain_clear", "strobe", "drain_set",
               "latch_clear", "set", "held_n", "held_n_stack", "vdd"]

# devices from the schematic

def transistor(block, instance, segments=1, index=0, mirrored=False):
    """one of the equal segments that draw a schematic MOS"""
    return block.schematic_mos(instance, f"{instance.name}_{index}", segments, mirrored)


def resistor(block, instance):
    if instance.model != "rppd" or instance.nets[2] != "vss":
        raise LayoutError(f"{instance.name} is drawn as an rppd on the substrate (vss)")
    top, bottom, _ = instance.nets
    return block.resistor(instance.name, top, bottom, w=instance.micrometres("w"), l=instance.micrometres("l"))


def capacitor(block, instance):
    size = instance.micrometres("w")
    if instance.model != "cap_cmim" or instance.micrometres("l") != size:
        raise LayoutError(f"{instance.name} is drawn as a square cap_cmim")
    top, bottom = instance.nets
    return block.capacitor(instance.name, top, bottom, size)


# placement

def offset(entries, centre):
    """the distance from a group's left edge to the middle of its device numbered centre"""
    left = sum(device.box.width() + gap for device, gap in entries[:centre])
    return left + entries[centre][0].box.width() / 2


def centred(block, groups):
    """places the group of each row from the left so that the devices named in groups share one axis"""
    offsets = {row: offset(entries, centre) for row, (entries, centre) in groups.items()}
    axis = max(block.cursor[row] + offsets[row] for row in groups)
    for row, (entries, _) in groups.items():
        start = axis - offsets[row]
        for index, (device, gap) in enumerate(entries):
            block.place(row, device, x=start if index == 0 else None, gap=gap)
    return axis


def ptap(block, name):
    return block.tap(name, "vss"), MOS_GAP


def ntap(block, name):
    return block.tap(name, "vdd", "ntap1", 2.0), MOS_GAP


# blocks

def preamplifier(block, schematic):
    """the preamplifier pair in segments, A for the replica's side and B for the reference's, in the common
    centroid ABBA ABBA ABBA with the right half mirrored, a substrate tie after every two segments; the R_C units
    across the channel share its centre, replica, reference, replica, with the loads and kickback capacitors
    mirrored outside them."""
    pair = {"A": schematic.take("xm_pre_replica"), "B": schematic.take("xm_pre_iref")}
    fingers = {instance.count("ng") for instance in pair.values()}
    if len(fingers) != 1 or fingers.pop() % (2 * PREAMP_SEGMENT_FINGERS):
        raise LayoutError("the preamplifier pair needs equal finger counts in an even number of segments")
    segments = pair["A"].count("ng") // PREAMP_SEGMENT_FINGERS
    pattern = "ABBA" * (segments // 2)
    taken = {"A": 0, "B": 0}
    upper = [ptap(block, "preamp_tap_0")]
    for position, letter in enumerate(pattern):
        instance = pair[letter]
        device = transistor(block, instance, segments, taken[letter], mirrored=position >= len(pattern) // 2)
        taken[letter] += 1
        upper.append((device, MOS_GAP))
        if position % 2:
            upper.append(ptap(block, f"preamp_tap_{position // 2 + 1}"))
    # the StrongARM's own tie may follow the last one, which needs the wider pSD space
    upper[-1] = (upper[-1][0], DEVICE_GAP)
    upper_centre = len(upper) // 2

    units = [name for name in schematic.devices if name.startswith("xrc_")]
    replica = [name for name in units if schematic.devices[name].nets[1] == "replica"]
    reference = [name for name in units if schematic.devices[name].nets[1] == "iref"]
    if len(replica) % 2 or len(replica) + len(reference) != len(units):
        raise LayoutError("the R_C units are drawn as an even count on replica around those on iref")
    order = replica[:len(replica) // 2] + reference + replica[len(replica) // 2:]
    length = schematic.devices[order[0]].micrometres("l")
    lower = [(capacitor(block, schematic.take("xc_pre_replica")), DEVICE_GAP),
             (resistor(block, schematic.take("xr_load_replica")), DEVICE_GAP),
             (block.resistor("rc_dummy_left", "vss", "vss", w=DUMMY_WIDTH, l=length), DEVICE_GAP)]
    lower += [(resistor(block, schematic.take(name)), DEVICE_GAP) for name in order]
    lower += [(block.resistor("rc_dummy_right", "vss", "vss", w=DUMMY_WIDTH, l=length), DEVICE_GAP),
              (resistor(block, schematic.take("xr_load_iref")), DEVICE_GAP),
              (capacitor(block, schematic.take("xc_pre_iref")), DEVICE_GAP)]
    lower_centre = 3 + order.index(reference[len(reference) // 2])
    centred(block, {"upper": (upper, upper_centre), "lower": (lower, lower_centre)})


def preamplifier_tail(block, schematic):
    """the tail resistor and its switch, ahead of the pair"""
    block.place("upper", block.tap("switch_tap", "vss"), gap=MOS_GAP)
    block.place("upper", transistor(block, schematic.take("xm_pre_switch")))
    block.place("lower", resistor(block, schematic.take("xr_pre_tail")))


def strongarm(block, schematic):
    """the StrongARM and the NOR latch mirrored about the tail, each set device on the left as the image of its
    clear twin: NMOS in the upper row and, across the channel in one well, PMOS. The output inverter and the
    latch's clearing PMOS stand at the left end, outside the mirrored part."""
    upper = [ptap(block, "strongarm_tap_left"), (transistor(block, schematic.take("xm_out_n")), MOS_GAP)]
    upper += [(transistor(block, schematic.take(name), mirrored=True), MOS_GAP) for name, _ in NMOS_TWINS]
    upper += [ptap(block, "strongarm_tap_set"), (transistor(block, schematic.take("xm_tail")), MOS_GAP),
              ptap(block, "strongarm_tap_clear")]
    upper += [(transistor(block, schematic.take(name)), MOS_GAP) for _, name in reversed(NMOS_TWINS)]
    upper.append(ptap(block, "strongarm_tap_right"))
    lower = [ntap(block, "strongarm_well_tap_left"), (transistor(block, schematic.take("xm_out_p")), MOS_GAP),
             (transistor(block, schematic.take("xm_reset_held_n")), MOS_GAP)]
    lower += [(transistor(block, schematic.take(name), mirrored=True), MOS_GAP) for name, _ in PMOS_TWINS]
    centre = len(lower)
    lower.append(ntap(block, "strongarm_well_tap_middle"))
    lower += [(transistor(block, schematic.take(name)), MOS_GAP) for _, name in reversed(PMOS_TWINS)]
    lower.append(ntap(block, "strongarm_well_tap_right"))
    centred(block, {"upper": (upper, len(upper) // 2), "lower": (lower, centre)})
    block.well("lower", [device for device, _ in lower])


def main():
    schematic = Schematic(SCHEMATIC, "comparator")
    block = RowLayout("comparator", subckt_ports(SCHEMATIC, "comparator"), BRANCH_NETS, track_order=TRACK_ORDER)
    preamplifier_tail(block, schematic)
    preamplifier(block, schematic)
    strongarm(block, schematic)
    schematic.check()
    block.draw()
    block.write(OUTPUT)
    print(f"wrote {OUTPUT}, {block.top.dbbox().width():.1f} by {block.top.dbbox().height():.1f} um")


main()
