import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from rows import LayoutError, MOS_GAP, RowLayout, count_devices, micrometres, resistor_nets, subckt_ports  # noqa: E402

OUTPUT = "build/layout/ondrx24_core.gds"

SCHEMATIC = "spice/ondrx24_core.spice"
LNA = "spice/lna.spice"
MIRROR = "spice/mirror_dac.spice"

# the emitter branches' nets carry the mirror currents, and their wires add to R_E
BRANCH_NETS = ["emitter", "choke_end", "emitter_ref", "emitter_rep", "replica_share", "replica_source",
               "reference_string_1", "reference_string_2", "reference_string_3", "reference_string_4",
               "reference_string_5"]
# the emitter's port sits at the middle of Q1's strap, where C_in joins it, so that a choke attached there sees a
# quarter of the strap resistance that an end feed would add to Q1's branch
CENTRE_PORTS = {"emitter"}
# the quad's inputs, which keep a wider space from the tracks beside them
RF_NETS = ["rf_p", "rf_n"]

PORTS = subckt_ports(SCHEMATIC, "ondrx24_core")


# blocks

def quad(core):
    """the four switches in a row with the lo_p gates outside and the lo_n gates inside, so that each LO phase
    has its centre in the middle; the LO coupling caps face them across the channel."""
    switches = [
        ("m1", "mixer_p", "gate_p", "rf_p"),
        ("m2", "mixer_n", "gate_n", "rf_p"),
        ("m3", "mixer_p", "gate_n", "rf_n"),
        ("m4", "mixer_n", "gate_p", "rf_n"),
    ]
    start = core.cursor["upper"]
    core.place("upper", core.tap("quad_tap_left", "vss"))
    for name, drain, gate, source in switches:
        core.place("upper", core.mos(f"quad_{name}", "nmos", drain, gate, source, w=10, l=0.13, ng=5, drain_side="far"))
    core.place("upper", core.tap("quad_tap_right", "vss"))
    core.place("lower", core.capacitor("quad_cc_p", "lo_p", "gate_p", 18), x=start)
    core.place("lower", core.capacitor("quad_cc_n", "lo_n", "gate_n", 18))


def gate_returns(core):
    core.place("upper", core.resistor("quad_rg_p", "gate_p", "bias_p", w=0.5, l=20, turned=True))
    core.place("upper", core.resistor("quad_rg_n", "gate_n", "bias_n", w=0.5, l=20, turned=True))


def if_load(core):
    """R_D, R_X, R_X, R_D side by side so each pair shares its centre, then the two C_IF. Each R_D is drawn as two
    halves in series, since its 61 um would not fit the row's height."""
    core.place("upper", core.resistor("if_rd_p_lower", "if_rd_p_middle", "vss", w=1, l=30.5))
    core.place("upper", core.resistor("if_rd_p_upper", "if_p", "if_rd_p_middle", w=1, l=30.5))
    core.place("upper", core.resistor("if_rx_p", "mixer_p", "if_p", w=1, l=1.4, top_side="far"))
    core.place("upper", core.resistor("if_rx_n", "mixer_n", "if_n", w=1, l=1.4, top_side="far"))
    core.place("upper", core.resistor("if_rd_n_upper", "if_n", "if_rd_n_middle", w=1, l=30.5))
    core.place("upper", core.resistor("if_rd_n_lower", "if_rd_n_middle", "vss", w=1, l=30.5))
    core.place("upper", core.capacitor("if_cif_p", "if_p", "vss", 6))
    core.place("upper", core.capacitor("if_cif_n", "if_n", "vss", 6))
    core.place("upper", core.tap("if_tap", "vss"))


def lna_capacitors(core):
    core.place("lower", core.capacitor("lna_ce", "choke_end", "vss", 36))
    core.place("lower", core.capacitor("lna_cb", "base", "vss", 36))


def bipolar_array(core):
    """Q1's units (A), Q_rep's (R) and Q_ref (F) in one row, mirror-symmetric about Q_ref, dummies at the ends.
    Q1's units sit together so that the collector strap above them stays short."""
    lna_units = count_devices(LNA, "xq1_")
    replica_units = count_devices(MIRROR, "xqrep_")
    if lna_units % 2 or replica_units % 2:
        raise LayoutError("the array is mirror-symmetric only for even counts of Q1 and Q_rep units")
    half = "R" * (replica_units // 2) + "A" * (lna_units // 2)
    pattern = "D" + half + "F" + half[::-1] + "D"
    branches = {
        "A": ("collector", "base", "emitter", "far", "near"),
        "R": ("replica", "base", "emitter_rep"),
        "F": ("reference", "reference_base", "emitter_ref"),
        "D": ("vss", "vss", "vss"),
    }
    core.place("upper", core.tap("array_tap_left", "vss"))
    for index, unit in enumerate(pattern):
        device = core.place("upper", core.transistor(f"array_{index}", *branches[unit]), gap=0.4)
        if unit == "F":
            centre = device
    core.place("upper", core.tap("array_tap_right", "vss"))
    core.array_centre = centre.shift + centre.box.center().x


def input_capacitor(core):
    """C_in across the channel from the middle of Q1's units, so that the emitter strap spans only those units;
    its bottom plate is on the pad side, where the match's series resistance joins rf_in beside it."""
    capacitor = core.capacitor("lna_cin", "emitter", "input", micrometres(LNA, "xcin", "w"))
    plate = next(pin for pin in capacitor.pins if pin.net == "emitter")
    core.place("lower", capacitor, x=core.array_centre - (plate.point.x - capacitor.box.left))
    core.place("lower", core.resistor("lna_rin", "input", "rf_in", w=micrometres(LNA, "xrin", "w"),
                                      l=micrometres(LNA, "xrin", "l")))


def spread(counts):
    """a sequence that holds each branch's units as evenly spread as the counts allow"""
    total = sum(counts.values())
    placed = dict.fromkeys(counts, 0)
    sequence = []
    for position in range(total):
        branch = max(counts, key=lambda name: (counts[name] * (position + 0.5) / total - placed[name], counts[name]))
        placed[branch] += 1
        sequence.append(branch)
    return sequence


def emitter_resistors(core):
    """the R_E units of Q1 (L), Q_rep (T for its own, S for its share) and Q_ref (F) interdigitated and
    mirror-symmetric, dummies at the ends, across the channel from the transistor array. Q_rep's units stand
    beside Q1's, since the replica stands for Q1 in the trim."""
    lna = resistor_nets(LNA, "xre_")
    share = resistor_nets(MIRROR, "xrerep_share_")
    replica = [nets for nets in resistor_nets(MIRROR, "xrerep_") if nets not in share]
    # Q_ref's string is steps of two units in parallel, and each step's pair sits across the centre, so that a
    # gradient along the row cancels
    reference = resistor_nets(MIRROR, "xreref_")
    odd = [name for name, units in (("S", share), ("T", replica), ("F", reference)) if len(units) % 2]
    if odd or len(reference) != 2 * len(set(reference)):
        raise LayoutError(f"the emitter row is mirror-symmetric only with even counts and paired steps ({odd})")
    # X is the pair of one Q1 and one Q_rep unit, and an odd Q1 count puts its last unit in the middle
    pairs = min(len(lna), len(replica)) // 2
    left = spread({"S": len(share) // 2, "F": len(reference) // 2, "X": pairs,
                   "T": len(replica) // 2 - pairs, "L": len(lna) // 2 - pairs})
    left = [unit for branch in left for unit in ("LT" if branch == "X" else branch)]
    pattern = "D" + "".join(left) + "L" * (len(lna) % 2) + "".join(left[::-1]) + "D"
    steps = list(dict.fromkeys(reference))
    units = {
        "L": iter(lna),
        "T": iter(replica),
        "S": iter(share),
        "F": iter(steps + steps[::-1]),
        "D": iter([("vss", "vss")] * 2),
    }
    for index, unit in enumerate(pattern):
        top, bottom = next(units[unit])
        unit = core.resistor(f"emitter_r{index}", top, bottom, w=4, l=4.63)
        # Metal2 saves two cuts at each head of the mirror's branches; check_shorts finds any crossing
        unit.drop_layer = "metal2"
        core.place("lower", unit)
    core.place("lower", core.resistor("base_r", "reference_base", "base", w=2, l=1.66))
    core.place("lower", core.tap("resistor_tap", "vss"))


def base_capacitor(core):
    """20 pF in four units of 57.5 um, since one MIM may not exceed 5625 um2 (MIM.g)."""
    for index in range(4):
        core.place("lower", core.capacitor(f"base_c_{index}", "base", "vss", 57.5))


def dac(core):
    """unit PMOS of the DAC in one well, each group mirror-symmetric about bit 0, and the pull-up beside them.
    Every unit's gate is on pbias, and each switched group has a drain net of its own for its steering pair."""
    left = "B3B2B3hB13B2B3B"
    pattern = "D" + left + "0" + left[::-1].replace("h", "b") + "D"
    drains = {"B": "reference", "b": "reference", "h": "drain_half_on", "0": "drain_code0", "1": "drain_code1",
              "2": "drain_code2", "3": "drain_code3", "D": "vdd"}
    whole = micrometres(MIRROR, "xmbit0", "w")
    half = micrometres(MIRROR, "xmhalf", "w")
    devices = [core.place("upper", core.tap("dac_tap", "vdd", "ntap1", 2.0))]
    for index, unit in enumerate(pattern):
        # well ties every eight units keep each unit within the 20 um of LU.a
        if index and index % 8 == 0:
            devices.append(core.place("upper", core.tap(f"dac_tap_{index}", "vdd", "ntap1", 2.0)))
        width = half if unit in "hb" else whole
        gate = "vdd" if unit == "D" else "pbias"
        devices.append(core.place("upper", core.mos(f"dac_{index}", "pmos", drains[unit], gate, "vdd", w=width, l=1), gap=MOS_GAP))
    devices.append(core.place("upper", core.mos("pullup", "pmos", "reference_base", "pbias", "vdd", w=10, l=1, ng=2)))
    devices.append(core.place("upper", core.tap("pullup_tap", "vdd", "ntap1", 2.0)))
    core.well("upper", devices)
    core.skip("upper", 2.0)


def follower(core):
    devices = [core.place("upper", core.tap("follower_tap", "reference_base", "ntap1", 2.0)),
               core.place("upper", core.mos("follower", "pmos", "vss", "reference", "reference_base", w=20, l=0.5, ng=4))]
    core.well("upper", devices)
    core.skip("upper", 2.0)


def steering(core):
    """per code bit an inverter and the PMOS pair that steers the group to the DAC node or to the sink, all in one
    well on vdd, then the inverters' NMOS, the sink switch and the base line's standby switch."""
    bits = [(bit, micrometres(MIRROR, f"xon_{bit}", "w")) for bit in ("code3", "code2", "code1", "code0", "half_on")]
    pmos = [core.place("upper", core.tap("steer_tap_n", "vdd", "ntap1", 2.0))]
    for bit, width in bits:
        drain = f"drain_{bit}"
        if bit == "code1":
            pmos.append(core.place("upper", core.tap("steer_tap_n_middle", "vdd", "ntap1", 2.0)))
        pmos.append(core.place("upper", core.mos(f"{bit}_inverter_p", "pmos", f"{bit}_b", bit, "vdd", w=1, l=0.13), gap=MOS_GAP))
        pmos.append(core.place("upper", core.mos(f"{bit}_on", "pmos", "reference", f"{bit}_b", drain, w=width, l=0.13), gap=MOS_GAP))
        pmos.append(core.place("upper", core.mos(f"{bit}_off", "pmos", "sink", bit, drain, w=width, l=0.13), gap=MOS_GAP))
    pmos.append(core.place("upper", core.tap("steer_tap_n_end", "vdd", "ntap1", 2.0)))
    core.well("upper", pmos)
    core.skip("upper", 1.5)
    core.place("upper", core.tap("steer_tap_p", "vss"))
    for bit, _ in bits:
        core.place("upper", core.mos(f"{bit}_inverter_n", "nmos", f"{bit}_b", bit, "vss", w=0.5, l=0.13), gap=MOS_GAP)
    core.place("upper", core.mos("sink", "nmos", "sink", "replica_on", "vss", w=micrometres(MIRROR, "xmsink", "w"), l=0.13),
               gap=MOS_GAP)
    core.place("upper", core.mos("base_off", "nmos", "reference_base", "standby", "vss", w=micrometres(MIRROR, "xbase_off", "w"),
                                 l=0.13), gap=MOS_GAP)


def replica_switch(core):
    """Q_rep's emitter switch beside the resistors that it closes, then the PMOS that holds the emitter at vdd
    in mission mode and its series switch that opens in standby, in a well of its own."""
    core.place("lower", core.mos("replica_switch", "nmos", "replica_source", "replica_on", "vss", w=480, l=0.13, ng=48))
    core.place("lower", core.tap("replica_tap", "vss"))
    core.skip("lower", 1.5)
    devices = [core.place("lower", core.tap("replica_hold_tap", "vdd", "ntap1", 2.0)),
               core.place("lower", core.mos("replica_hold", "pmos", "replica_source", "replica_on", "hold_feed", w=1, l=0.13), gap=MOS_GAP),
               core.place("lower", core.mos("replica_hold_standby", "pmos", "hold_feed", "standby", "vdd", w=1, l=0.13), gap=MOS_GAP)]
    core.well("lower", devices)
    core.skip("lower", 2.0)


def main():
    core = RowLayout("ondrx24_core", PORTS, BRANCH_NETS, CENTRE_PORTS, RF_NETS)
    quad(core)
    if_load(core)
    gate_returns(core)
    bipolar_array(core)
    dac(core)
    follower(core)
    steering(core)
    lna_capacitors(core)
    input_capacitor(core)
    emitter_resistors(core)
    replica_switch(core)
    base_capacitor(core)
    core.draw()
    core.write(OUTPUT)
    print(f"wrote {OUTPUT}, {core.top.dbbox().width():.1f} by {core.top.dbbox().height():.1f} um")


main()
