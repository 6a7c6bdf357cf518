# Layout

Every analog block that the macro simulates is drawn, and only the coils stay lumped models. Each block is a cell of its own, drawn by a short klayout.db script from the kit's PCells (nmos, pmos, rppd, cmim, ptap1 and ntap1 of SG13_dev) and the kit's npn13G2 cell from sg13g2_pr.gds, and signed off alone in a configuration of its own.

| cell | block | script | size | configuration |
|---|---|---|---|---|
| ondrx24_core | LNA device, mirror and DAC, quad, IF load | core.py | 630.9 by 147.9 µm (93,316 µm²) | signoff/ondrx24_core.toml |
| vbe_bias_core | V_BE/R generator | vbe_bias_core.py | 148.1 by 71.3 µm (10,563 µm²) | signoff/vbe_bias_core.toml |
| quad_bias | quad gate bias | quad_bias.py | 84.7 by 44.8 µm (3,796 µm²) | signoff/quad_bias.toml |
| comparator | trim comparator | comparator.py | 295.6 by 115.8 µm (34,239 µm²) | signoff/comparator.toml |

![drawn blocks](../doc/layout.png)

The picture shows the core above and the generator, the quad bias and the comparator below it from the left. Every script draws with the class RowLayout of rows.py. Devices stand in two rows that face one wiring channel. Every pin drops straight to its net's Metal3 track in the channel, on Metal2 from the upper row and on Metal4 from the lower row and from the capacitor plates, so the two sets of drops do not meet. A resistor too long for its row is drawn as equal rppd segments in series, which LVS merges into the schematic's one device. The rppd PCell's own bends are not used, since a bent device extracted longer than its schematic (134.52 µm against 125 µm in the quad bias) and failed LVS. Each script reads its cell's ports from the schematic, and the generator's, the quad bias's and the comparator's read every device's nets and sizes from it by instance name, so that an edit of the schematic is drawn at the next `make layout`. A script stops with an error when the schematic holds a device that it does not place or lacks one that it places, and when two nets touch on one metal, because DRC does not see such a short.

## Core

The receive core (the subcircuit ondrx24_core) is drawn by core.py. The emitter resistors in the lower row drop on Metal2 as well, which saves two cuts at each head in the mirror's branches, except where such a drop would come within 0.21 µm of an upper-row drop (M2.b), and there the head rises on Metal4. The collector and the two quad outputs leave on the far side of the upper row instead, on a short strap above their devices, to keep those nets off the channel. Q1's emitters join on a Metal3 strap inside the row, just below their base contacts, and C_in's top plate rises to the middle of that strap on Metal4 from the lower row, where the emitter port sits. The quad's inputs share the channel's first level and keep 1.5 µm from the next track. The script reads the unit counts of Q1 and Q_rep and the size of Q_rep's share from the netlists.

| block | row | arrangement |
|---|---|---|
| quad | upper | m1 m2 m3 m4 in a row, so that the lo_p gates (m1, m4) and the lo_n gates (m2, m3) share one centre, drains to the far-side straps |
| LO coupling caps | lower | across the channel from the quad |
| IF load | upper | R_D, R_X, R_X, R_D around one centre, each R_D as two halves of 30.5 µm in series, then the two C_IF |
| gate returns | upper | the two 20 µm rppd laid along the row |
| transistor array | upper | D R R R R A A A A F A A A A R R R R D: Q1's eight units (A) beside Q_ref (F) in the middle, Q_rep's eight (R) outside them, a dummy (D) at each end |
| C_in and R_in | lower | C_in across the channel from the middle of the array, its bottom plate on the match's 14 Ω series rppd (w = 20 µm, l = 0.8 µm) beside it, whose other end is rf_in |
| emitter resistors | lower | 29 R_E units of w = 4 µm, l = 4.63 µm (Q1's three, Q_ref's twelve in six steps of two, Q_rep's four and its share of eight), the branches interdigitated and mirror-symmetric with Q_rep's units beside Q1's, Q1's third unit in the middle, each step of Q_ref's pair across the centre, a dummy at each end, then the 250 Ω base resistor |
| C_E, C_B | lower | beside the LO coupling caps, below the gate returns |
| DAC | upper | 31 unit PMOS (half units included) mirror-symmetric about bit 0, every gate on pbias and each switched group on a drain net of its own, a dummy at each end, well ties every eight units, the pull-up beside them |
| follower | upper | its own well tied to its source |
| steering | upper | per code bit the inverter's PMOS and the steering pair in one well on vdd, then the five inverter NMOS and the sink switch |
| replica switch | lower | 480 µm in 48 fingers, beside the emitter resistors that it closes, then the PMOS that holds Q_rep's emitter at vdd in mission mode, in its own well tied to vdd |
| base capacitor | lower | 20 pF as four cmim of 57.5 µm, since one MIM may not exceed 5625 µm² (MIM.g) |

Tracks of the emitter branches are 1.5 µm wide and the supplies 2 µm, and the wide rppd heads and the long switch strips take arrays of cuts, because their wiring adds to the degeneration. Ports are labelled on their tracks with the names of the ondrx24_core subcircuit, which the script reads from its netlist.

The configuration signoff/ondrx24_core.toml checks the drawn core alone. DRC (the kit's KLayout deck, one thread) finds no error, and Magic's extraction matches the schematic in netgen (lvs). The table gives the core's own row from the extracted netlist with capacitance only, from `signoff run signoff/ondrx24_core.toml`.

| figure | tt | ss_cold | ss_hot | ff_cold | limit |
|---|---|---|---|---|---|
| Q1 collector capacitance at 24 GHz, extracted (fF) | 29.8 | 32.0 | 32.9 | 26.8 | at most 35 |

The extracted netlist of the drawing before the linearity change gave the RF nets the wiring capacitance below, which was not read again after it. Of the emitter's 24.2 fF, 2.4 fF lies across C_in and 1.9 fF reaches the collector, so about 20 fF loads the input.

| net | wiring capacitance (fF) |
|---|---|
| emitter | 24.2 |
| collector | 7.1 |
| rf_p, rf_n | 4.1, 4.1 |
| quad outputs (mixer_p, mixer_n) | 7.0, 6.4 |

The planted fault fault_layout (tests/faults/layout_quad_gates_swapped.patch) wires the gates of m3 and m4 to the opposite LO phases. Its drawing stays DRC-clean and the lvs check fails on it.

Wire resistance is not extracted in the sign-off of any block, and the kit's antenna and density rules were not run.

## Generator

The V_BE/R generator (the subcircuit vbe_bias_core) is drawn by vbe_bias_core.py. The upper row holds the HBTs as S D B B B B A B B B B D, with Q_a (A) in the middle of Q_b's eight units (B), a dummy (D) at each end and the start-up's sensing HBT (S) beyond one dummy, where it leaves the pair's centre alone. The amplifier's NMOS follow: the input pair as R D D R, each device's two fingers drawn apart and placed about one centre, then the tail's mirror side by side, the start-up's kick and hold and the standby inverter's NMOS. The lower row holds the 2.4 pF compensation capacitor, the PMOS in one well on vdd (the tail's copy beside the mirror pair, the load pair, the start-up's 20 µm pull-up between two well ties for LU.a, the standby inverter and the switch that takes pbias to vdd) and the resistor array D P D (A B B A) × 5 D Q D. Each R_1 is ten series segments of 45.4 µm, A for the diode's branch and B for the resistor's, so that the two share one centre. Each chain joins its segments at alternate heads, A on Metal1 beyond the heads and B on Metal2 over them, which lets the two interleave with both ends of each chain at the channel. R_0's two halves of 28.5 µm (P and Q) stand one each side of the array and join through the channel, and the dummies match the length of their longer neighbour.

LVS merges the series segments into the schematic's single resistors. The rppd's bends were not used, since the kit's model adds about 1.26 µm of length for each bend (about 325 Ω at w = 1 µm) against the 35 Ω of each extra head of a segment, and a bent device would need the schematic to give the length of one stripe and the count of bends. The 18 extra heads of each R_1 lower I_B by about 0.5% against the schematic.

The configuration signoff/vbe_bias_core.toml checks the drawing alone. DRC finds no error, and the extraction matches the schematic. Its row is the current of the contract's copy (w = 10 µm, l = 1 µm) into a diode-connected HBT from an operating point of the generator with its starting point (bench bias_current). Its limits are the span of I_B that keeps the trimmed code within 1 to 14 with the reference at 0.85 and 1.15, and the configuration gives their derivation.

| figure | tt | ss_cold | ss_hot | ff_cold | limit |
|---|---|---|---|---|---|
| copy of I_B, extracted (µA) | 19.27 | 17.19 | 17.65 | 21.14 | 16.7 to 23.4 |
| copy of I_B, schematic (µA) | 19.37 | 17.28 | 17.72 | 21.27 | |

The extraction holds 415 fF of wiring capacitance, of which 183 fF are the 26 resistor bodies, which Magic leaves as pieces of their own that load no net. Among the nets, pbias carries 37 fF beside its 2.4 pF, diode 36 fF and resistor 27 fF.

## Quad bias

The quad bias (the subcircuit quad_bias) is drawn by quad_bias.py. The replica is one finger of 2 µm by 0.13 µm, upright in the upper row as the quad's fingers are, between two dummy fingers of its size whose terminals are all on vss, which LVS drops. The NMOS of the transmission gates, the pull-downs and the hold inverters follow it, and one well on vdd holds the two copy PMOS side by side and then the PMOS of the gates and inverters. The lower row holds r_drop, r_on and the four cmim. A resistor longer than 18 µm is drawn as an even number of equal segments on the kit's 5 nm grid, joined on Metal1 beyond alternate heads, so that both its ends face the channel. r_on is eight segments of 15.625 µm.

The configuration signoff/quad_bias.toml checks the drawn block alone. DRC finds no error, LVS matches 33 devices and 8 ports, and the extraction adds 242.4 fF of wiring capacitance. Its row reads V_G above the threshold of a quad finger (a bench-side NMOS of 2 µm by 0.13 µm with drain and source at 0 V), in mission mode with pbias from a unit of the generator's mirror at its nominal 10 µA.

| figure | tt | ss_cold | ss_hot | ff_cold | limit |
|---|---|---|---|---|---|
| V_G above a quad finger's threshold, extracted (mV) | 20.1 | 37.8 | 12.1 | 38.6 | 0 to 50 |

The planted fault fault_drop_length (tests/faults/quad_bias_drop_length.patch, the drop resistor typed as 85 µm) is drawn as six segments of 14.165 µm, stays DRC-clean, and reads 139 to 192 mV below threshold at the four corners, which fails the row.

## Comparator

The comparator (the subcircuit comparator) is drawn by comparator.py. The preamplifier pair stands in the upper row in twelve segments of four fingers in the common centroid ABBA ABBA ABBA (A on replica, B on iref), the right half mirrored and a substrate tie after every two segments for LU.b. Across the channel and about the same centre stand the R_C units as replica, iref, replica between two narrow dummies, so each unit has the same poly neighbour on both sides, with the two preamplifier loads and then the two kickback capacitors mirrored outside them. The StrongARM and the NOR latch are mirrored about the tail, each set device the image of its clear twin, the NMOS in the upper row and the PMOS across the channel in one well. The output inverter and the latch's clearing PMOS stand at the left end, outside the mirrored part. The twins' tracks lie at equal distances either side of strobe's, so that each latch node couples to the same neighbours as its twin. The replica and iref tracks are 1.5 µm wide, since they carry the R_C currents to the sensing gates.

| arrangement | row |
|---|---|
| tail resistor | lower, left end |
| tail switch, then the preamplifier pair in ABBA ABBA ABBA | upper |
| kickback capacitor, load, dummy, R_C replica, iref, replica, dummy, load, kickback capacitor | lower, centred under the pair |
| output NMOS, NOR latch NMOS, buffer NMOS, latch NMOS, input pair, tail, mirrored | upper |
| output PMOS, clearing PMOS, NOR latch PMOS, buffer PMOS, reset PMOS, latch PMOS, mirrored | lower, centred under the tail |

The configuration signoff/comparator.toml checks the drawn comparator alone. DRC (the kit's KLayout deck) finds no error, Magic's extraction matches the schematic in netgen, and its row holds at every corner on the extracted netlist with capacitance only. The row asks for what the trim needs of the comparator (Design notes, Trim logic and comparator): woken by replica_on, it resolves 0.5% of I_REF both ways from the strobe 160 ns later, read 39 ns after each strobe. The decision delay of the bench's resolved cases is given beside it.

| figure | tt | ss_cold | ss_hot | ff_cold | limit |
|---|---|---|---|---|---|
| resolves 0.5% of I_REF both ways after a wake (wake_resolves) | 1 | 1 | 1 | 1 | at least 1 |
| decision delay, extracted (ns) | 6.23 | 7.18 | 10.72 | 3.73 | |
| decision delay, schematic (ns) | 4.25 | 4.63 | 7.02 | 2.60 | |

The drawn comparator also resolves 0.2% of I_REF both ways at every corner, and at ss_hot it misses 0.15% in the high direction, where the schematic resolves 0.05%. Magic reports 1536 fF of wiring capacitance, about half of it on the floating nets of the rppd bodies. The planted fault fault_layout_comparator (tests/faults/layout_comparator_inputs_crossed.patch) wires each preamplifier segment's gate to the other input. Its drawing stays DRC-clean and the lvs check fails on it.

## Commands

    make layout              # the four GDS and the four merged netlists under build/layout
    make layout-picture      # doc/layout.png
    signoff run signoff/ondrx24_core.toml
    signoff run signoff/vbe_bias_core.toml
    signoff run signoff/quad_bias.toml
    signoff run signoff/comparator.toml

The four configurations take their kit, simulator options and the specification's four corners from signoff/drawn_block.toml. The macro's configuration simulates every block from Magic's extraction as `signoff extract` writes it, with the MOS fingers that share every net and the length merged into one device by tools/merge_fingers.py (build/layout/CELL.merged.spice). Every capacitor stays. The quad's fingers are not merged, because the merged quad moved the droop at ff_cold from 2.49 to 3.01 dB against Magic's separate fingers, for a reason not found. The merged comparator has 39 devices in place of 111. In the trim bench at tt, run while the generator and the quad bias were still schematics, it took 12.7 s a run against 15.8 s unmerged and 11.4 s with the comparator's schematic. In the generator and the quad bias, which hold bias nets, each capacitor between two of the cell's own nets goes to vss with its value kept on both nets. Their couplings slowed Sparse's factorisation of the macro's matrix threefold, and moving them changed the conversion gain at tt by 0.0001 dB (Design notes, Sign-off time with the blocks drawn).
