import math
from collections import defaultdict

import gdstk

import kit

# TRACKS
PITCH = 0.62        # Metal2 track pitch
FIRST = 0.80        # active edge to the first source/drain track
FIRST_GATE = 1.00   # far active edge to the first gate track
CONTACT_Y = 0.40    # far active edge to the gate contacts
RAIL_GAP = 0.55     # outer track to the tap strip
STUB = 0.16
RISER = 0.30        # Metal3 width
SPAN = 0.38         # via pad
NARROW = 0.3        # finger width below which the PCell draws 0.3 um contact pads


def pitch(length, finger=NARROW):
    """Strip to strip; a narrow finger's pads keep 0.07 um more from the gate on each side."""
    return length + (0.44 if finger < NARROW else 0.38)


def strip_x(length, index, finger=NARROW):
    return 0.15 + index * pitch(length, finger)


def gate_x(length, index, finger=NARROW):
    return 0.34 + (0.03 if finger < NARROW else 0) + length / 2 + index * pitch(length, finger)


def extent(unit):
    _, width, length, fingers = unit
    return 0.3 + fingers * pitch(length, width / fingers)


class Block:
    """The cell, its device placements and its Metal2 tracks and Metal3 risers by net."""

    def __init__(self, name, units, passives=None, prefix=None):
        """units maps a device name to (pcell, total width, length, fingers) in um, and passives a
        name to (pcell, parameters). Tap strips are named from prefix, which must differ between
        cells that end in one GDS."""
        self.cell = gdstk.Cell(name)
        self.units = units
        self.prefix = prefix or name
        self.placements = []
        self.table = {name: (pcell, {"w": f"{w:g}u", "l": f"{l:g}u", "ng": ng})
                      for name, (pcell, w, l, ng) in units.items()}
        self.table.update(passives or {})
        self.points = defaultdict(set)      # track y: {(net, x)}
        self.verticals = []                 # (net, x, y0, y1)
        self.ports = {}

    def place(self, name, x, y, flip=False, rotation=0):
        self.placements.append((name, x, y, flip, rotation))

    def tap(self, kind, length):
        length = round(length, 2)
        name = f"{self.prefix}_{kind}_{round(length * 100)}"
        self.table[name] = (kind, {"w": f"{length:g}u", "l": "1u"})
        return name

    def rect(self, layer, x0, y0, x1, y1):
        kit.rect(self.cell, layer, x0, y0, x1, y1)

    def wire(self, layer, points, width=None):
        kit.wire(self.cell, layer, points, width)

    def via(self, x, y, bottom, top):
        kit.via(self.cell, x, y, bottom, top)

    def track(self, net, x, y):
        self.points[round(y, 3)].add((net, round(x, 3)))

    def riser(self, net, x, pins):
        """Metal3 at x through its pins, each (y, metal): metal 1 for a tap strip or pad, 2 for a track."""
        ys = [y for y, _ in pins]
        self.wire(kit.METAL3, [(x, min(ys)), (x, max(ys))], RISER)
        for y, metal in pins:
            self.via(x, y, metal, 3)
            if metal == 2:
                self.track(net, x, y)
        self.verticals.append((net, x, min(ys), max(ys)))

    def port(self, name, x, y, layer, labels):
        self.ports[name] = (x, y, layer)
        if labels:
            kit.label(self.cell, name, x, y, layer)

    def finish(self):
        self.draw_tracks()
        self.check_risers()
        cells = kit.devices(self.table)
        for name, x, y, flip, rotation in self.placements:
            kit.place(self.cell, cells[name], x, y, rotation, flip)

    def draw_tracks(self):
        """Each net's track runs between its outermost points. Two nets may share a y where they do not meet."""
        for y, points in self.points.items():
            spans = {}
            for net, x in points:
                low, high = spans.get(net, (x, x))
                spans[net] = (min(low, x), max(high, x))
            ordered = sorted(spans.items(), key=lambda item: item[1][0])
            for (net, (_, high)), (other, (low, _)) in zip(ordered, ordered[1:]):
                if low - high < SPAN + 0.25:
                    raise ValueError(f"tracks {net} and {other} meet at y {y}")
            for net, (low, high) in ordered:
                self.wire(kit.METAL2, [(low, y), (high, y)], SPAN)

    def check_risers(self):
        for index, (net, x, y0, y1) in enumerate(self.verticals):
            for other, u, v0, v1 in self.verticals[index + 1:]:
                if net != other and abs(x - u) < SPAN + 0.22 and y0 < v1 + 0.6 and v0 < y1 + 0.6:
                    raise ValueError(f"risers {net} and {other} meet at x {x}")


class Row:
    """Devices on one baseline, placed left to right.

    The source and drain strips run in Metal1 to tracks on one side or to the tap strip beyond them, and the
    gates to tracks on the other side. y is the active edge on the strip side, and a flipped row has its
    strips above the devices.
    """

    def __init__(self, block, y, height, strips=(), gates=(), flip=False, rail=None, x=0.0):
        self.block, self.y, self.height, self.flip = block, y, height, flip
        self.direction = -1 if flip else 1
        self.x = self.start = x
        self.gap = 0.0
        self.tracks = {}
        for index, group in enumerate(strips):
            for net in group.split():
                self.tracks["strip", net] = self.at(-FIRST - index * PITCH)
        for index, group in enumerate(gates):
            for net in group.split():
                self.tracks["gate", net] = self.at(height + FIRST_GATE + index * PITCH)
        self.outer = -FIRST - (len(strips) - 1) * PITCH
        self.kind, self.rail_net = rail
        self.rail_y = self.at(self.outer - RAIL_GAP - 0.5)

    def at(self, offset):
        return self.y + self.direction * offset

    def strip(self, net):
        return (self.tracks["strip", net], 2)

    def gate(self, net):
        return (self.tracks["gate", net], 2)

    def rail(self):
        return (self.rail_y, 1)

    def close(self, begin=None, end=None):
        """The tap strip along the devices placed so far, and for PMOS their NWell and pSD."""
        first, last = self.start, self.x - self.gap
        x0 = first - 0.3 if begin is None else begin
        x1 = last + 0.3 if end is None else end
        near = self.outer - RAIL_GAP
        self.block.place(self.block.tap(self.kind, x1 - x0), x0, self.at(near if self.flip else near - 1.0))
        if self.kind == "ntap1":
            ys = [self.at(near - 1.24), self.at(self.height + 0.31)]
            self.block.rect(kit.NWELL, x0 - 0.24, min(ys), x1 + 0.24, max(ys))
            # The PCells' own pSD leaves 0.24 um gaps between neighbours, under the 0.31 um pSD space.
            self.block.rect(kit.PSD, first - 0.18, self.at(-0.3), last + 0.18, self.at(self.height + 0.3))

    def device(self, name, strips, gate=None, tie=(), gap=0.6):
        """One device at the cursor, with its strips and gate wired. tie joins those strips to the gate."""
        _, width, length, fingers = self.block.units[name]
        block, x, finger = self.block, self.x, width / fingers
        pad = max(finger, NARROW)       # far edge of the active, contact pads included
        block.place(name, x, self.y, self.flip)

        # SOURCES AND DRAINS
        for index, net in enumerate(strips):
            if net is None:
                continue
            x_strip = x + strip_x(length, index, finger)
            if net == self.rail_net:
                block.wire(kit.METAL1, [(x_strip, self.y), (x_strip, self.rail_y)], STUB)
                continue
            end = self.tracks["strip", net]
            block.wire(kit.METAL1, [(x_strip, self.y), (x_strip, end)], STUB)
            block.via(x_strip, end, 1, 2)
            block.track(net, x_strip, end)

        # GATE
        if gate is None and not tie:
            raise ValueError(f"{name} at x {x} has a floating gate")
        first, last = x + gate_x(length, 0, finger), x + gate_x(length, fingers - 1, finger)
        y_contact = self.at(pad + CONTACT_Y)
        for index in range(fingers):
            x_gate = x + gate_x(length, index, finger)
            block.rect(kit.GATPOLY, x_gate - length / 2, self.at(finger),
                       x_gate + length / 2, self.at(pad + 0.55))
            kit.poly_contact(block.cell, x_gate, y_contact)
        if fingers > 1:
            block.rect(kit.GATPOLY, first, self.at(pad + 0.25), last, self.at(pad + 0.55))
            block.rect(kit.METAL1, first - 0.155, self.at(pad + 0.245), last + 0.155, self.at(pad + 0.555))
        for index in tie:
            x_strip = x + strip_x(length, index, finger)
            nearest = min(range(fingers),
                          key=lambda one: abs(gate_x(length, one, finger) - strip_x(length, index, finger)))
            block.rect(kit.METAL1, x_strip - 0.08, self.at(pad), x_strip + 0.08, self.at(pad + 0.555))
            block.rect(kit.METAL1, x_strip, self.at(pad + 0.245), x + gate_x(length, nearest, finger),
                       self.at(pad + 0.555))
        if gate is not None:
            end = self.tracks["gate", gate]
            block.wire(kit.METAL1, [(first, y_contact), (first, end)], STUB)
            block.via(first, end, 1, 2)
            block.track(gate, first, end)

        self.x, self.gap = x + extent(self.block.units[name]) + gap, gap


# TURNED DEVICES
TAP_GAP = 0.60      # active end to the tap strip below
SIDE_PAD = 0.26     # active edge to the gate contact, where its via pad clears the strips
END_PAD = 0.49      # active end to the nearest gate contact centre


class TurnedRow:
    """Single-finger NMOS turned by 90 degrees and centred on one pitch, so that a long channel runs across
    the row. The source strip is at the bottom and runs down in Metal1 to its track or to the tap strip, the
    drain strip runs up to its track, and the gate is contacted beside the active, where a gate track crosses
    the devices in Metal2. y is the lower active edge, height the active's length and x the first centre.
    Two rows may share the tracks between them."""

    def __init__(self, block, y, height, below=(), above=(), gates=None, rail=None, x=0.0, pitch=1.2):
        self.block, self.y, self.height, self.pitch = block, y, height, pitch
        self.x = x
        self.edges = []
        self.tracks = {}
        for index, group in enumerate(below):
            for net in group.split():
                self.tracks["below", net] = y - FIRST - index * PITCH
        for index, group in enumerate(above):
            for net in group.split():
                self.tracks["above", net] = y + height + FIRST + index * PITCH
        for net, offset in (gates or {}).items():
            self.tracks["gate", net] = y + offset
        self.outer = y + height + FIRST + (len(above) - 1) * PITCH
        self.kind, self.rail_net = rail or (None, None)
        low = y - FIRST - (len(below) - 1) * PITCH - RAIL_GAP if below else y - TAP_GAP
        self.rail_y = low - 0.5

    def strip(self, net):
        side = "above" if ("above", net) in self.tracks else "below"
        return (self.tracks[side, net], 2)

    def gate(self, net):
        return (self.tracks["gate", net], 2)

    def rail(self):
        return (self.rail_y, 1)

    def beyond(self):
        """Baseline of a row above whose lower tracks are this row's upper tracks."""
        return self.outer + FIRST

    def close(self, begin=None, end=None):
        """The tap strip below the devices placed so far."""
        if self.kind != "ptap1":
            raise ValueError("a turned row holds NMOS on a ptap1 strip")
        x0 = self.edges[0][0] - 0.3 if begin is None else begin
        x1 = self.edges[-1][1] + 0.3 if end is None else end
        self.block.place(self.block.tap(self.kind, x1 - x0), x0, self.rail_y - 0.5)

    def device(self, name, strips, gate=None, tie=()):
        """One device centred at the cursor, its source strip first. tie joins those strips to the gate."""
        _, width, length, fingers = self.block.units[name]
        if fingers != 1:
            raise ValueError(f"{name} has {fingers} fingers, and a turned device has one")
        block, x = self.block, self.x
        left = x - width / 2
        block.place(name, left + width, self.y, rotation=math.pi / 2)
        ends = [self.y + 0.15, self.y + self.height - 0.15]

        # SOURCE AND DRAIN
        for side, net, y_strip in zip(("below", "above"), strips, ends):
            if net is None:
                continue
            if side == "below" and net == self.rail_net:
                block.wire(kit.METAL1, [(x, y_strip), (x, self.rail_y)], STUB)
                continue
            end = self.tracks[side, net]
            block.wire(kit.METAL1, [(x, y_strip), (x, end)], STUB)
            block.via(x, end, 1, 2)
            block.track(net, x, end)

        # GATE
        # A tied gate is contacted at the end nearest its strip, or midway when both strips are tied.
        if gate is None and not tie:
            raise ValueError(f"{name} at x {x} has a floating gate")
        low, high = self.y + END_PAD, self.y + self.height - END_PAD
        if gate is not None:
            y_gate = self.tracks["gate", gate]
            if not low <= y_gate <= high:
                raise ValueError(f"gate track {gate} misses the poly of {name}")
        else:
            y_gate = {(0,): low, (1,): high}.get(tuple(sorted(tie)), (low + high) / 2)
        x_gate = left + width + SIDE_PAD
        kit.poly_contact(block.cell, x_gate, y_gate)
        for index in tie:
            block.rect(kit.METAL1, x, ends[index], x_gate + 0.155, y_gate)
        if gate is not None:
            block.via(x_gate, y_gate, 1, 2)
            block.track(gate, x_gate, y_gate)

        self.edges.append((left - 0.18, x_gate + 0.19))
        self.x = x + self.pitch
