import os

import pya


class LayoutError(Exception):
    """raised so that klayout exits non-zero, which sys.exit does not make it do"""


KIT_CELLS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds")

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "contact": (6, 0), "metal1": (8, 0), "psd": (14, 0),
    "nwell": (31, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
    "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0),
    "topvia1": (125, 0), "topmetal1": (126, 0),
    "metal3_pin": (30, 2), "metal3_text": (30, 25),
}
# the kit's drawing grid
GRID = 0.005
# each MOS model's PCell and the net that its bulk is drawn on, the substrate or its well's supply
MOS_KINDS = {"sg13_lv_nmos": ("nmos", "vss"), "sg13_lv_pmos": ("pmos", "vdd")}
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5"]
VIA_SIZE = 0.19
VIA_SPACE = 0.22
# M2.b with a margin for the grid
METAL2_SPACE = 0.23
PAD = (0.29, 0.52)
STUB_WIDTH = 0.29
TRACK_WIDTH = 0.3
TRACK_PITCH = 0.7
SUPPLY_WIDTH = 2.0
# the width of the tracks whose resistance matters in a bias branch
BRANCH_WIDTH = 1.5
FAR_PITCH = 1.5
# the wider space that RF nets keep from the tracks beside them, whose coupling loads them at RF
RF_SPACE = 1.5

# gaps between devices in a row and between a row and the channel
DEVICE_GAP = 1.0
MOS_GAP = 0.3
ROW_MARGIN = 1.5


def subckt_ports(path, name):
    with open(path) as netlist:
        for line in netlist:
            words = line.split()
            if words[:2] == [".subckt", name]:
                return words[2:]
    raise LayoutError(f"{path} has no subcircuit {name}")


def count_devices(path, prefix):
    """how many instances of the netlist's names begin with prefix, so that unit counts follow the schematic"""
    with open(path) as netlist:
        count = sum(1 for line in netlist if line.split()[:1] and line.split()[0].startswith(prefix))
    if count == 0:
        raise LayoutError(f"{path} has no instance {prefix}*")
    return count


def micrometres(path, name, key):
    """a size of one instance of the netlist in um, so that the drawing follows the schematic's sizes"""
    with open(path) as netlist:
        for line in netlist:
            words = line.split("$")[0].split()
            if words[:1] == [name]:
                for word in words:
                    if word.startswith(key + "=") and word.endswith("u"):
                        return float(word[len(key) + 1:-1])
                raise LayoutError(f"{path}: {name} has no {key} in um")
    raise LayoutError(f"{path} has no instance {name}")


def resistor_nets(path, prefix):
    """the two nets of each instance whose name begins with prefix, in the netlist's order"""
    with open(path) as netlist:
        nets = [tuple(line.split()[1:3]) for line in netlist if line.split()[:1] and line.split()[0].startswith(prefix)]
    if not nets:
        raise LayoutError(f"{path} has no instance {prefix}*")
    return nets


class Instance:
    """one device of a schematic: its nets in the netlist's order, its model and its parameters"""

    def __init__(self, name, nets, model, parameters):
        self.name = name
        self.nets = nets
        self.model = model
        self.parameters = parameters

    def micrometres(self, key):
        value = self.parameters.get(key, "")
        if not value.endswith("u"):
            raise LayoutError(f"{self.name} has no {key} in um")
        return float(value[:-1])

    def count(self, key):
        value = self.parameters.get(key, "")
        if not value.isdigit():
            raise LayoutError(f"{self.name} has no whole {key}")
        return int(value)


def subckt_devices(path, name):
    """the instances of one subcircuit by name, so that a drawing can place each device as the schematic has it"""
    lines, inside = [], False
    with open(path) as netlist:
        for line in netlist:
            line = line.split("$")[0].rstrip()
            words = line.split()
            if words[:2] == [".subckt", name]:
                inside = True
            elif inside and words[:1] == [".ends"]:
                break
            elif inside and words and words[0].startswith("+"):
                lines[-1] += " " + line.lstrip()[1:]
            elif inside and words and not words[0].startswith("*"):
                lines.append(line)
    if not inside:
        raise LayoutError(f"{path} has no subcircuit {name}")
    devices = {}
    for line in lines:
        words = line.split()
        positional = [word for word in words if "=" not in word]
        if len(positional) < 3:
            raise LayoutError(f"{path}: cannot read the instance line '{line}'")
        parameters = dict(word.split("=", 1) for word in words if "=" in word)
        devices[words[0]] = Instance(words[0], positional[1:-1], positional[-1], parameters)
    return devices


class Schematic:
    """the devices of a subcircuit, each of which the drawing takes once; check fails on any left over"""

    def __init__(self, path, name):
        self.path = path
        self.devices = subckt_devices(path, name)
        self.taken = set()

    def take(self, name, *models):
        """the device of that name, once, and of one of the models if any are given"""
        if name not in self.devices:
            raise LayoutError(f"{self.path} has no instance {name}, which the drawing places")
        if name in self.taken:
            raise LayoutError(f"{name} is drawn twice")
        device = self.devices[name]
        if models and device.model not in models:
            raise LayoutError(f"{name} is a {device.model} in {self.path}, drawn as a {' or '.join(models)}")
        self.taken.add(name)
        return device

    def names(self, prefix):
        return sorted(name for name in self.devices if name.startswith(prefix))

    def check(self):
        missing = [name for name in self.devices if name not in self.taken]
        if missing:
            raise LayoutError(f"devices of {self.path} that the drawing does not place: {' '.join(missing)}")


def segment_length(length, count):
    """each of count equal segments of length, on the kit's grid, since a step between neighbouring rppd heads
    breaks Sal.d"""
    return round(round(length / count / GRID) * GRID, 3)


def fit(length):
    """how many cuts fit across a wire of this width with the enclosure on both sides"""
    return max(1, int((length - 0.1 + VIA_SPACE) / (VIA_SIZE + VIA_SPACE)))


def span(count):
    return count * VIA_SIZE + (count - 1) * VIA_SPACE


def cut_centres(point, columns, rows):
    return [pya.DPoint(point.x - span(columns) / 2 + VIA_SIZE / 2 + column * (VIA_SIZE + VIA_SPACE),
                       point.y - span(rows) / 2 + VIA_SIZE / 2 + row * (VIA_SIZE + VIA_SPACE))
            for column in range(columns) for row in range(rows)]


class Pin:
    """where a wire leaves a device: its width, and its height along the device's own metal, which sets how
    many rows of cuts the first via gets (one for a narrow head, more along a long strip)"""

    def __init__(self, net, x, y, layer, side="channel", width=STUB_WIDTH, height=STUB_WIDTH, first_rows=None):
        self.net = net
        self.point = pya.DPoint(x, y)
        self.layer = layer
        self.side = side
        self.width = width
        self.height = height
        self.first_rows = fit(height) if first_rows is None else first_rows


class Device:
    """one placed instance: its cell, the shapes added around it and its pins, all in its own frame."""

    def __init__(self, name, cell, pins, shapes=(), frame=pya.DTrans(), far_level=None, near_level=None):
        self.name = name
        self.cell = cell
        self.frame = frame
        self.pins = pins
        for pin in pins:
            pin.point = frame * pin.point
        # a shape may name its net, which check_shorts then sees
        self.shapes = [(layer, frame * box, *net) for layer, box, *net in shapes]
        box = frame * cell.dbbox()
        for _, extra, *_ in self.shapes:
            box += extra
        self.box = box
        # a metal of its own for the wires to the channel, in place of the row's
        self.drop_layer = None
        # the height above the row's base line at which a far side strap crosses this device
        self.far_level = box.height() + ROW_MARGIN if far_level is None else far_level - box.bottom
        # the same for a strap across the row's channel side, inside the row
        self.near_level = None if near_level is None else near_level - box.bottom


class RowLayout:
    """two rows of devices facing one wiring channel, in which every net has a Metal3 track"""

    def __init__(self, name, ports, branch_nets=(), centre_ports=(), rf_nets=(), track_order=()):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.ports = ports
        self.branch_nets = set(branch_nets)
        self.centre_ports = set(centre_ports)
        # listed in the order of their tracks
        self.rf_nets = list(rf_nets)
        # nets whose tracks follow the RF nets in this order, such as the two halves of a matched circuit
        # nested about a net of their axis
        self.track_order = list(track_order)
        self.layer = {name: self.layout.layer(*number) for name, number in LAYERS.items()}
        self.rows = {"upper": [], "lower": []}
        self.cursor = {"upper": 0.0, "lower": 0.0}
        self.wells = []
        self.kit = pya.Layout()
        self.kit.read(KIT_CELLS)
        self.kit_cells = {}
        self.pcells = {}
        self.net_shapes = {}
        self.cuts = {}

    # cells
    def pcell(self, name, **parameters):
        key = (name, tuple(sorted(parameters.items())))
        if key not in self.pcells:
            cell = self.layout.create_cell(name, "SG13_dev", parameters)
            if cell is None:
                raise LayoutError(f"the kit has no PCell {name}")
            self.pcells[key] = cell
        return self.pcells[key]

    def kit_cell(self, name):
        if name not in self.kit_cells:
            cell = self.layout.create_cell(name)
            cell.copy_tree(self.kit.cell(name))
            self.kit_cells[name] = cell
        return self.kit_cells[name]

    # devices
    def mos(self, name, kind, drain, gate, source, w, l, ng=1, drain_side="channel", mirrored=False):
        """sg13_lv nmos or pmos, sources on the even strips, gate fingers joined by a poly bar above; drains
        taken from the strips' far ends when they leave on the far side of the row. A mirrored one has its gate
        contact on the left, as the image of an unmirrored twin across an axis of symmetry."""
        cell = self.pcell(kind, w=f"{w:g}u", l=f"{l:g}u", ng=str(ng))
        finger = round(w / ng, 3)
        pitch = l + 0.38
        right = 0.3 + ng * pitch
        pins, shapes = [], []
        for strip in range(ng + 1):
            x = 0.15 + strip * pitch
            if finger >= 5:
                # a long strip is taken up along its whole length, so that its cuts add little to a switch's
                # few ohms
                y, height = finger / 2, finger - 0.01
            else:
                y, height = (finger - 0.15 if strip % 2 and drain_side == "far" else 0.15), 0.29
                # a square pad on a strip under 0.4 um falls short of the 0.09 um2 of Metal1 that M1.d asks
                if finger < 0.4:
                    height = 0.32
            shapes.append(("metal1", pya.DBox(x - 0.145, y - height / 2, x + 0.145, y + height / 2)))
            if strip % 2:
                pins.append(Pin(drain, x, y, "metal1", drain_side, height=height))
            else:
                pins.append(Pin(source, x, y, "metal1", height=height))
        bar_bottom = finger + 0.18
        shapes.append(("poly", pya.DBox(0.34, bar_bottom, right + 0.53, bar_bottom + 0.3)))
        contact = pya.DPoint(right + 0.38, bar_bottom + 0.15)
        shapes.append(("contact", pya.DBox(contact.x - 0.08, contact.y - 0.08, contact.x + 0.08, contact.y + 0.08)))
        shapes.append(("metal1", pya.DBox(contact.x - 0.145, contact.y - 0.18, contact.x + 0.145, contact.y + 0.18)))
        pins.append(Pin(gate, contact.x, contact.y, "metal1"))
        return Device(name, cell, pins, shapes, frame=pya.DTrans(pya.DTrans.M90) if mirrored else pya.DTrans())

    def schematic_mos(self, device, label=None, segments=1, mirrored=False):
        """a MOS of the schematic with its nets and sizes, or one of its equal segments of fingers"""
        if device.model not in MOS_KINDS:
            raise LayoutError(f"{device.name} is a {device.model}, which the drawing takes for a MOS")
        kind, bulk = MOS_KINDS[device.model]
        drain, gate, source, body = device.nets
        if body != bulk:
            raise LayoutError(f"{device.name} has its bulk on {body}, and the drawing ties every {kind} to {bulk}")
        fingers = device.count("ng")
        if fingers % segments:
            raise LayoutError(f"{device.name}'s {fingers} fingers do not split into {segments} segments")
        width = round(device.micrometres("w") / segments, 3)
        return self.mos(label or device.name, kind, drain, gate, source, w=width, l=device.micrometres("l"),
                        ng=fingers // segments, mirrored=mirrored)

    def resistor(self, name, top, bottom, w, l, turned=False, top_side="channel"):
        """rppd, bottom head at y < 0 and top head above l; turned lays it along x. A wide one takes each head
        on a wide wire with an array of cuts, since the unit's own wiring adds to its 318 ohm."""
        cell = self.pcell("rppd", w=f"{w:g}u", l=f"{l:g}u")
        if turned:
            pins = [Pin(bottom, w / 2, -0.28, "metal1"), Pin(top, w / 2, l + 0.28, "metal1")]
            return Device(name, cell, pins, frame=pya.DTrans(pya.DTrans.R90))
        if w >= 2:
            # each head's Metal1 grows outwards, so that the first cut gets two rows
            width = w / 2 - 0.4
            shapes = [("metal1", pya.DBox(w / 4 - width / 2, -1.25, w / 4 + width / 2, -0.13)),
                      ("metal1", pya.DBox(3 * w / 4 - width / 2, l + 0.13, 3 * w / 4 + width / 2, l + 1.25))]
            pins = [Pin(bottom, w / 4, -0.69, "metal1", width=width, height=1.1),
                    Pin(top, 3 * w / 4, l + 0.69, "metal1", top_side, width, 1.1)]
            return Device(name, cell, pins, shapes)
        else:
            pins = [Pin(bottom, 0.2, -0.28, "metal1"), Pin(top, w - 0.2, l + 0.28, "metal1", top_side)]
        return Device(name, cell, pins)

    def resistor_array(self, name, pattern, chains, w, gap=0.6, dummy="vss"):
        """rppd segments of width w side by side in the order of pattern, one letter a segment. chains maps a
        letter to (l, first net, last net), and D is a dummy with both heads on the dummy net, as long as the
        longer of its neighbours. A letter's segments run in series from left to right, joined alternately at
        their far and their near heads, so that a chain of an even count has both ends at the near heads. The
        first chain of several segments joins on Metal1 beyond the heads and the second on Metal2 over them,
        which lets the two interleave. A chain of one segment has its last net at the far head."""
        pitch = w + 0.4 + gap
        lengths = [chains[letter][0] if letter != "D" else None for letter in pattern]
        for index, letter in enumerate(pattern):
            if letter == "D":
                lengths[index] = max(length for length in lengths[max(index - 1, 0):index + 2] if length)
        places = {}
        for index, letter in enumerate(pattern):
            places.setdefault(letter, []).append(index)
        if set(places) - {"D"} != set(chains):
            raise LayoutError(f"{name}: the pattern {pattern} and the chains {' '.join(chains)} differ")
        joined = [letter for letter in chains if len(places[letter]) > 1]
        if len(joined) > 2 or any(len(places[letter]) % 2 for letter in joined):
            raise LayoutError(f"{name}: at most two chains of several segments interleave, each of an even count")
        cell = self.layout.create_cell(name)
        for index, length in enumerate(lengths):
            segment = self.pcell("rppd", w=f"{w:g}u", l=f"{length:g}u")
            cell.insert(pya.DCellInstArray(segment.cell_index(), pya.DTrans(index * pitch, 0)))

        def head(index, far):
            return lengths[index] + 0.28 if far else -0.28

        pins, shapes = [], []
        for letter, indices in places.items():
            if letter == "D" or len(indices) == 1:
                for index in indices:
                    first, last = (dummy, dummy) if letter == "D" else chains[letter][1:]
                    x = index * pitch
                    pins += [Pin(first, x + 0.2, head(index, False), "metal1"),
                             Pin(last, x + w - 0.2, head(index, True), "metal1")]
                continue
            first, last = chains[letter][1:]
            pins += [Pin(first, indices[0] * pitch + w / 2, head(indices[0], False), "metal1"),
                     Pin(last, indices[-1] * pitch + w / 2, head(indices[-1], False), "metal1")]
            for join, (left, right) in enumerate(zip(indices, indices[1:])):
                net = f"{name}_{letter}{join}"
                far = join % 2 == 0
                y = head(left, far)
                low, high = left * pitch + w / 2, right * pitch + w / 2
                if letter == joined[0]:
                    # beyond the heads, with a stub from each head
                    outer = y + 0.52 if far else y - 0.52
                    shapes.append(("metal1", pya.DBox(low - 0.15, outer - 0.15, high + 0.15, outer + 0.15), net))
                    for x in (low, high):
                        shapes.append(("metal1", pya.DBox(x - 0.15, min(y, outer), x + 0.15, max(y, outer)), net))
                else:
                    shapes.append(("metal2", pya.DBox(low - 0.2, y - 0.15, high + 0.2, y + 0.15), net))
                    for x in (low, high):
                        half = VIA_SIZE / 2
                        shapes.append(("via1", pya.DBox(x - half, y - half, x + half, y + half)))
        return Device(name, cell, pins, shapes)

    def capacitor(self, name, top, bottom, size):
        """cmim with its top plate brought out on TopMetal1 and both plates dropped to Metal5 below it."""
        cell = self.pcell("cmim", w=f"{size:g}u", l=f"{size:g}u")
        island = pya.DPoint(size - 1.48, -2.85)
        shapes = [
            ("metal5", pya.DBox(0.0, -2.0, 1.0, -0.6)),
            ("topmetal1", pya.DBox(size - 2.48, -3.6, size - 0.48, 2.0)),
            ("topvia1", pya.DBox(island.x - 0.21, island.y - 0.21, island.x + 0.21, island.y + 0.21)),
            ("metal5", pya.DBox(island.x - 0.5, island.y - 0.5, island.x + 0.5, island.y + 0.5)),
        ]
        pins = [Pin(bottom, 0.5, -1.5, "metal5"), Pin(top, island.x, island.y, "metal5")]
        return Device(name, cell, pins, shapes)

    def transistor(self, name, collector, base, emitter, collector_side="channel", emitter_side="channel"):
        """one npn13G2 unit from the kit's cells (the generator's output fails the deck); its collector
        may leave on the far side of the row, away from the channel, and its emitter on a strap inside the row."""
        cell = self.kit_cell("npn13G2")
        shapes = [("metal1", pya.DBox(0.9, 1.01, 1.6, 1.25)), ("metal2", pya.DBox(-1.6, -0.785, -0.925, 0.77))]
        pins = [Pin(collector, 1.4, 1.13, "metal1", collector_side), Pin(base, 0.0, -1.14, "metal1"),
                Pin(emitter, -1.4, -0.5, "metal2", emitter_side, width=0.6)]
        # the collector strap runs across the units just above their collector contacts, the emitter strap
        # below their base contacts
        return Device(name, cell, pins, shapes, far_level=2.4, near_level=-2.3)

    def tap(self, name, net, kind="ptap1", length=1.0):
        cell = self.pcell(kind, w="1u", l=f"{length:g}u")
        metal = cell.dbbox_per_layer(self.layer["metal1"])
        return Device(name, cell, [Pin(net, metal.center().x, metal.center().y, "metal1")])

    # rows
    def place(self, row, device, x=None, gap=DEVICE_GAP):
        """puts a device at the row's cursor (or at x if that is free), its side with the pins facing the channel."""
        x = self.cursor[row] if x is None else max(x, self.cursor[row])
        shift = x - device.box.left
        device.row = row
        device.shift = shift
        self.rows[row].append(device)
        self.cursor[row] = max(self.cursor[row], device.box.right + shift + gap)
        return device

    def skip(self, row, length):
        self.cursor[row] += length

    def well(self, row, devices, margin=0.31):
        box = pya.DBox()
        for device in devices:
            box += device.box.moved(device.shift, -device.box.bottom)
        self.wells.append((row, box.enlarged(margin, margin)))

    # drawing
    def row_transform(self, device):
        if device.row == "upper":
            return pya.DTrans(device.shift, self.upper_base - device.box.bottom)
        return pya.DTrans(pya.DTrans.M0, pya.DVector(device.shift, self.lower_base + device.box.bottom))

    def box(self, layer, box, net=None):
        self.top.shapes(self.layer[layer]).insert(box)
        if net is not None:
            self.net_shapes.setdefault((layer, net), pya.Region()).insert(pya.Box.from_dbox(box * (1 / self.layout.dbu)))

    def via(self, point, lower, upper, net, width=STUB_WIDTH, height=STUB_WIDTH, first_rows=None):
        """a stack from metal lower to metal upper, an array of cuts in width by height, with a pad on each
        metal between."""
        first, last = METALS.index(lower), METALS.index(upper)
        pad_width, pad_height = max(PAD[0], width), max(PAD[1], height)
        for level in range(first, last):
            rows = first_rows if level == first and first_rows else fit(height)
            for centre in cut_centres(point, fit(width), rows):
                # a cut closer than the via spacing to one of its own net would merge with it, and one suffices
                near = [other for other, owner in self.cuts.get(level, [])
                        if other.distance(centre) < VIA_SIZE + VIA_SPACE and owner == net]
                if near:
                    continue
                self.cuts.setdefault(level, []).append((centre, net))
                half = VIA_SIZE / 2
                self.box(f"via{level + 1}", pya.DBox(centre.x - half, centre.y - half, centre.x + half, centre.y + half))
        for level in range(first + 1, last):
            pad = pya.DBox(point.x - pad_width / 2, point.y - pad_height / 2, point.x + pad_width / 2, point.y + pad_height / 2)
            self.box(METALS[level], pad, net)

    def stub(self, pin, point, stub_layer, track_y):
        net, width = pin.net, pin.width
        low, high = sorted([METALS.index(pin.layer), METALS.index(stub_layer)])
        self.via(point, METALS[low], METALS[high], net, width, pin.height, pin.first_rows)
        track_width = self.track_width(net)
        self.via(pya.DPoint(point.x, track_y), *sorted([stub_layer, "metal3"], key=METALS.index), net, width, track_width)
        # the stub reaches over every cut at both ends
        pin_reach = span(pin.first_rows if high - low == 1 else fit(pin.height)) / 2 + 0.05
        track_reach = span(fit(track_width)) / 2 + 0.05
        if point.y < track_y:
            bottom, top = point.y - pin_reach, track_y + track_reach
        else:
            bottom, top = track_y - track_reach, point.y + pin_reach
        self.box(stub_layer, pya.DBox(point.x - width / 2, bottom, point.x + width / 2, top), net)

    def draw(self):
        sides = {"channel": [], "near": [], "far": []}
        for row in ("upper", "lower"):
            for device in self.rows[row]:
                for pin in device.pins:
                    sides[pin.side].append((row, device, pin))
        far_pins = sides["far"]
        # a net with a strap inside the upper row takes its other pins there too, and has no channel track
        near_nets = {pin.net for _, _, pin in sides["near"]}
        pins = [entry for entry in sides["channel"] if entry[2].net not in near_nets]
        near_pins = sides["near"] + [entry for entry in sides["channel"] if entry[2].net in near_nets]
        tracks = self.order_tracks(pins)
        span_x = {}
        for _, device, pin in pins:
            x = device.shift + pin.point.x
            low, high = span_x.get(pin.net, (x, x))
            span_x[pin.net] = (min(low, x - pin.width / 2 - 1.0), max(high, x + pin.width / 2 + 1.0))
        # the RF nets lie apart along the channel and share its first level, which keeps their stubs short
        depth = {}
        level = [net for net in tracks if net in self.rf_nets]
        width = max((self.track_width(net) for net in level), default=0.0)
        for net in level:
            if any(span_x[net][0] < span_x[other][1] and span_x[other][0] < span_x[net][1]
                   for other in level if other != net):
                raise LayoutError(f"{net} overlaps another RF net along the channel")
            depth[net] = TRACK_PITCH - TRACK_WIDTH + width / 2
        y = TRACK_PITCH - TRACK_WIDTH + width if level else 0.0
        gap = RF_SPACE if level else TRACK_PITCH - TRACK_WIDTH
        for net in tracks:
            if net in depth:
                continue
            width = self.track_width(net)
            y += gap + width / 2
            depth[net] = y
            y += width / 2
            gap = TRACK_PITCH - TRACK_WIDTH
        self.lower_base = 0.0
        self.upper_base = y + TRACK_PITCH + 2 * ROW_MARGIN
        track_y = {net: self.upper_base - ROW_MARGIN - depth[net] for net in tracks}

        # devices and their own shapes
        for row in ("upper", "lower"):
            for device in self.rows[row]:
                place = self.row_transform(device)
                self.top.insert(pya.DCellInstArray(device.cell.cell_index(), pya.DCplxTrans(place * device.frame)))
                for layer, shape, *net in device.shapes:
                    self.box(layer, place * shape, *net)
        for row, box in self.wells:
            self.box("nwell", self.well_box(row, box))

        # every pin drops to its net's track
        upper_drops = [((self.row_transform(device) * pin.point).x, pin.width) for row, device, pin in pins
                       if row == "upper" and self.stub_layer(row, pin.layer, device) == "metal2"]
        extent = {}
        for row, device, pin in pins:
            point = self.row_transform(device) * pin.point
            layer = self.stub_layer(row, pin.layer, device)
            # A lower pin's Metal2 drop beside an upper pin's breaks M2.b, so such a pin rises on Metal4.
            if row == "lower" and layer == "metal2" and any(
                    abs(point.x - x) < (pin.width + width) / 2 + METAL2_SPACE for x, width in upper_drops):
                layer = "metal4"
            self.stub(pin, point, layer, track_y[pin.net])
            low, high = extent.get(pin.net, (point.x, point.x))
            extent[pin.net] = (min(low, point.x - pin.width / 2), max(high, point.x + pin.width / 2))

        # straps inside the upper row on its channel side
        for net in sorted(near_nets):
            reaching = [(row, device, pin) for row, device, pin in near_pins if pin.net == net]
            levels = {device.near_level for _, device, pin in reaching if pin.side == "near"}
            if len(levels) > 1:
                raise LayoutError(f"the devices on {net} put its strap at different heights")
            y = self.upper_base + levels.pop()
            points = [self.row_transform(device) * pin.point for _, device, pin in reaching]
            for (row, device, pin), point in zip(reaching, points):
                self.stub(pin, point, "metal2" if pin.side == "near" else self.stub_layer(row, pin.layer, device), y)
            track_y[net] = y
            extent[net] = (min(point.x - pin.width / 2 for (_, _, pin), point in zip(reaching, points)),
                           max(point.x + pin.width / 2 for (_, _, pin), point in zip(reaching, points)))

        # far side straps, each over the devices that reach it
        for index, net in enumerate(sorted({pin.net for _, _, pin in far_pins})):
            reaching = [(row, device, pin) for row, device, pin in far_pins if pin.net == net]
            if any(row != "upper" for row, _, _ in reaching):
                raise LayoutError(f"{net} leaves the lower row on its far side, which is not drawn")
            level = max(device.far_level for _, device, _ in reaching)
            y = self.upper_base + level + index * FAR_PITCH
            points = [self.row_transform(device) * pin.point for _, device, pin in reaching]
            for (_, _, pin), point in zip(reaching, points):
                self.stub(pin, point, "metal2", y)
            track_y[net] = y
            extent[net] = (min(point.x - pin.width / 2 for (_, _, pin), point in zip(reaching, points)),
                           max(point.x + pin.width / 2 for (_, _, pin), point in zip(reaching, points)))

        # tracks and port labels
        for net, y in track_y.items():
            low, high = extent[net]
            width = self.track_width(net)
            track = pya.DBox(low - 0.4, y - width / 2, high + 0.4, y + width / 2)
            self.box("metal3", track, net)
            if net in self.ports:
                left = (low + high) / 2 - 0.5 if net in self.centre_ports else low - 0.4
                label = pya.DBox(left, y - width / 2, left + 1.0, y + width / 2)
                self.box("metal3_pin", label)
                self.top.shapes(self.layer["metal3_text"]).insert(pya.DText(net, pya.DTrans(label.center().x, y)))
        missing = [port for port in self.ports if port not in track_y]
        if missing:
            raise LayoutError(f"ports with no device: {' '.join(missing)}")
        self.check_shorts()

    def well_box(self, row, box):
        if row == "upper":
            return box.moved(0, self.upper_base)
        return pya.DBox(box.left, self.lower_base - box.top, box.right, self.lower_base - box.bottom)

    def stub_layer(self, row, layer, device):
        # upper pins drop on Metal2, lower pins and capacitor plates rise on Metal4, so that the two meet only
        # where a device takes a metal of its own
        if device.drop_layer:
            return device.drop_layer
        if layer == "metal5" or row == "lower":
            return "metal4"
        return "metal2"

    def track_width(self, net):
        if net in ("vdd", "vss"):
            return SUPPLY_WIDTH
        return BRANCH_WIDTH if net in self.branch_nets else TRACK_WIDTH

    def order_tracks(self, pins):
        """nets of the upper row take the tracks nearest to it, the lower row's the tracks nearest to it."""
        count = {}
        for row, _, pin in pins:
            net = pin.net
            upper, lower = count.get(net, (0, 0))
            count[net] = (upper + (row == "upper"), lower + (row == "lower"))
        # the RF nets nearest to their devices, for the least capacitance at RF
        first = self.rf_nets + self.track_order
        rest = sorted((net for net in count if net not in first), key=lambda net: (count[net][1] / sum(count[net]), net))
        return [net for net in first if net in count] + rest

    def check_shorts(self):
        """fails when two nets' wires touch on one layer, which DRC cannot see."""
        for layer in METALS:
            nets = [(net, region.merged()) for (name, net), region in self.net_shapes.items() if name == layer]
            for index, (net, region) in enumerate(nets):
                for other, other_region in nets[index + 1:]:
                    if not region.interacting(other_region).is_empty():
                        raise LayoutError(f"{net} touches {other} on {layer}")

    def write(self, path):
        os.makedirs(os.path.dirname(path), exist_ok=True)
        self.layout.write(path)


