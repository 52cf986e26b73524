import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402

# GRID
X0 = 0.6            # cell x of the table's zero
WIDTH = 21.5
PIN = 0.145         # metal beyond a cut centre, half a cut and an endcap
RAIL_GAP = 0.45     # tap row edge to device row edge
TAP = 1.0

# ROWS
# active edge on the rail side, and +1 where the channel lies above the row
ROWS = {
    "logic_n": (1.45, 1),
    "logic_p": (6.5, -1),
    "analog_n": (10.05, 1),
    "boost_p": (18.05, -1),
}
RAIL_NET = {"logic_n": "VSS", "logic_p": "VDD", "analog_n": "VSS", "boost_p": "TOP"}
CHANNEL = {"logic_n": 1, "logic_p": 1, "analog_n": 2, "boost_p": 2}
TRACK_Y = {1: [3.25 + 0.5 * k for k in range(5)],
           2: [12.9 + 0.5 * k for k in range(9)]}

# TRACKS
# nets that leave a row through a pin, and their track (None: pins only). A few
# channel 2 columns hold an NMOS pin and a PMOS pin of different nets, so every
# net with pins only in the NMOS row runs on a lower track than any net with pins
# only in the PMOS row.
TRACKS = {
    1: {"boost": 0, "thru_n": 1, "BOTTOM": 2, "hold1": 2, "track2": 3, "track4": 3,
        "hold5": 3, "thru_p": 3, "CONNECT": 4, "thru_select": 4, "hold3": 4,
        "CK": None, "THRU": None},
    2: {"VIN": 0, "BOTTOM": 1, "hold3": 1, "MID": 1, "hold5": 2, "thru_p": 3, "GUARD": 3,
        "GATE": 4, "VDD": 5, "thru_gate": 6, "CONNECT": 7, "thru_select": 8},
}

# DEVICES
# kind, w, l, row, left strip x, gate pin x (None: over the contact), left, gate, right net
DEVICES = {
    "XCONDN": ("nmos", "0.15u", "0.13u", "logic_n", 0.51, 0.0, "BOTTOM", "boost", "CONNECT"),
    "XSELDN": ("nmos", "0.3u", "0.13u", "logic_n", 2.10, 1.59, "BOTTOM", "thru_n", "thru_select"),
    "XCKN1": ("nmos", "0.3u", "0.13u", "logic_n", 3.63, 3.12, "VSS", "CK", "hold1"),
    "XCKN2": ("nmos", "0.3u", "0.13u", "logic_n", 5.16, 4.65, "VSS", "hold1", "track2"),
    "XCKN3": ("nmos", "0.6u", "0.13u", "logic_n", 6.69, 6.18, "VSS", "track2", "hold3"),
    "XCKN4": ("nmos", "0.6u", "0.13u", "logic_n", 8.22, 7.71, "VSS", "hold3", "track4"),
    "XCKLOAD": ("nmos", "1u", "1u", "logic_n", 9.75, None, "VSS", "track4", "VSS"),
    "XCKN5": ("nmos", "0.3u", "0.13u", "logic_n", 12.15, 11.64, "VSS", "track4", "hold5"),
    "XTHN1": ("nmos", "0.3u", "0.13u", "logic_n", 13.68, 13.17, "VSS", "THRU", "thru_n"),
    "XTHN2": ("nmos", "0.3u", "0.13u", "logic_n", 15.21, 14.70, "VSS", "thru_n", "thru_p"),
    "XENN1": ("nmos", "0.3u", "0.13u", "logic_n", 16.74, 16.23, "VSS", "hold1", "boost"),
    "XENN2": ("nmos", "0.3u", "0.13u", "logic_n", 18.27, 17.76, "VSS", "hold3", "boost"),
    "XENN3": ("nmos", "0.3u", "0.13u", "logic_n", 19.80, 19.29, "VSS", "thru_p", "boost"),

    "XCONUP": ("pmos", "0.15u", "0.13u", "logic_p", 0.51, 0.0, "VDD", "boost", "CONNECT"),
    "XSELUP": ("pmos", "0.15u", "0.13u", "logic_p", 2.04, 1.59, "VDD", "thru_n", "thru_select"),
    "XCKP1": ("pmos", "0.45u", "0.13u", "logic_p", 3.63, 3.12, "VDD", "CK", "hold1"),
    "XCKP2": ("pmos", "0.45u", "0.13u", "logic_p", 5.16, 4.65, "VDD", "hold1", "track2"),
    "XCKP3": ("pmos", "0.9u", "0.13u", "logic_p", 6.69, 6.18, "VDD", "track2", "hold3"),
    "XCKP4": ("pmos", "0.15u", "0.4u", "logic_p", 7.89, 7.71, "VDD", "hold3", "track4"),
    "XCKP5": ("pmos", "0.45u", "0.13u", "logic_p", 12.15, 11.64, "VDD", "track4", "hold5"),
    "XTHP1": ("pmos", "0.45u", "0.13u", "logic_p", 13.68, 13.17, "VDD", "THRU", "thru_n"),
    "XTHP2": ("pmos", "0.45u", "0.13u", "logic_p", 15.21, 14.70, "VDD", "thru_n", "thru_p"),
    "XENP1": ("pmos", "0.6u", "0.13u", "logic_p", 16.74, 16.23, "VDD", "hold1", "enable1"),
    "XENP2": ("pmos", "0.6u", "0.13u", "logic_p", 18.27, 17.76, "enable1", "hold3", "enable2"),
    "XENP3": ("pmos", "0.6u", "0.13u", "logic_p", 19.80, 19.29, "enable2", "thru_p", "boost"),

    "XBOTTOM": ("nmos", "1u", "0.13u", "analog_n", 4.50, 3.99, "VSS", "hold5", "BOTTOM"),
    "XINPUT": ("nmos", "0.5u", "0.13u", "analog_n", 6.03, 5.52, "BOTTOM", "GATE", "VIN"),
    "XTIED2": ("nmos", "0.3u", "0.13u", "analog_n", 7.56, 7.05, "VSS", "thru_p", "tie2"),
    "XTIED1": ("nmos", "0.3u", "0.13u", "analog_n", 9.09, 8.58, "tie2", "thru_p", "tie"),
    "XTIEC": ("nmos", "0.3u", "0.13u", "analog_n", 10.62, 10.11, "tie", "VDD", "thru_gate"),
    "XDISD2": ("nmos", "1u", "0.13u", "analog_n", 12.15, 11.64, "VSS", "hold3", "discharge2"),
    "XDISD1": ("nmos", "1u", "0.13u", "analog_n", 13.68, 13.17, "discharge2", "hold3", "discharge"),
    "XDISC": ("nmos", "1u", "0.13u", "analog_n", 15.21, 14.70, "discharge", "VDD", "GATE"),
    "XGUARD": ("nmos", "0.3u", "0.13u", "analog_n", 16.74, 16.23, "GUARD", "hold5", "MID"),
    "XOUTER": ("nmos", "2u", "0.13u", "analog_n", 18.27, 17.76, "VIN", "GATE", "MID"),
    "XINNER": ("nmos", "0.5u", "0.13u", "analog_n", 19.80, 19.29, "MID", "GATE", "HOLD"),

    "XCHARGE": ("pmos", "0.3u", "0.5u", "boost_p", 0.51, None, "VDD", "GATE", "TOP"),
    "XTHRUTOP": ("pmos", "0.15u", "0.5u", "boost_p", 2.20, 4.50, "TOP", "thru_gate", "VDD"),
    "XTHRU": ("pmos", "0.15u", "0.5u", "boost_p", 4.58, 4.50, "VDD", "thru_gate", "GATE"),
    "XCONNECT": ("pmos", "0.15u", "0.13u", "boost_p", 6.25, None, "GATE", "CONNECT", "TOP"),
    "XFOLLOW": ("pmos", "0.3u", "0.13u", "boost_p", 7.50, 8.52, "TOP", "thru_select", "thru_gate"),
}

# series nodes joined on Metal1, right strip of the first to left strip of the second
BRIDGES = [("XENP1", "XENP2"), ("XENP2", "XENP3"), ("XTIED2", "XTIED1"), ("XTIED1", "XTIEC"),
           ("XDISD2", "XDISD1"), ("XDISD1", "XDISC"), ("XOUTER", "XINNER"),
           ("XTHRUTOP", "XTHRU"), ("XTHRU", "XCONNECT")]

# RISERS
# Metal4 from the channel 1 track to the channel 2 track of the same net
RISERS = {"CONNECT": 1.7, "thru_select": 2.3, "BOTTOM": 3.3, "hold3": 12.4, "hold5": 13.2,
          "thru_p": 14.4}
VDD_RISER = 5.0
VSS_RISER = 6.5

# TAP ROWS
# bottom edge, x span and net
TAP_ROWS = {
    "ground": (0.0, 0.25, 21.25, "VSS"),
    "supply": (6.95, 0.3, 21.1, "VDD"),
    "upper_ground": (8.6, 0.25, 21.25, "VSS"),
    "boost": (18.5, 0.4, 9.4, "TOP"),
}
TAP_CELLS = {"VSS": "sw_ptap", "VDD": "sw_ntap_vdd", "TOP": "sw_ntap_top"}

# PMOS ROWS
# NWell box, and the y span of the pSD that covers the row and its gate contacts
WELLS = {
    "logic_p": ((0.1, 4.8, 21.4, 8.19), (4.95, 6.8)),
    "boost_p": ((0.2, 17.0, 10.0, 19.74), (17.05, 18.35)),
}

# BOOST CAPACITOR
CAP = (0.6, 20.2)       # lower left corner of the MIM
TOP_VIA = (7.0, 19.0)   # TopVia1 down to the TOP rail


def size_name(kind, w, l):
    return f"sw_{kind}_{w[:-1]}_{l[:-1]}".replace(".", "p")


def boxes(device, layer):
    return [polygon.bounding_box() for polygon in device.polygons
            if (polygon.layer, polygon.datatype) == layer]


class Outline:
    """Strips, active and gate of a one-finger PCell in its own coordinates."""

    def __init__(self, device):
        strips = sorted({(round((low[0] + high[0]) / 2, 3), round(low[1], 3), round(high[1], 3))
                         for low, high in boxes(device, kit.METAL1)})
        assert len(strips) == 2, strips
        self.left, self.right = strips
        self.active_top = max(high[1] for _, high in boxes(device, kit.ACTIV))
        self.active_right = max(high[0] for _, high in boxes(device, kit.ACTIV))
        polys = {(round(low[0], 3), round(high[0], 3)) for low, high in boxes(device, kit.GATPOLY)}
        assert len(polys) == 1, polys
        self.poly, = polys


def draw_device(cell, spec, device):
    """Places one transistor, its gate contact and rail straps; returns its terminals."""
    kind, w, l, row, left_x, gate_x, left_net, gate_net, right_net = spec
    base, sign = ROWS[row]
    outline = Outline(device)
    x0 = X0 + left_x - outline.left[0]
    kit.place(cell, device, x0, base, x_reflection=sign < 0)

    def y(v):
        return base + sign * v

    # gate contact beyond the active, on the channel side
    contact_v = max(outline.active_top, 0.3) + 0.34
    poly_x0, poly_x1 = x0 + outline.poly[0], x0 + outline.poly[1]
    contact_x = (poly_x0 + poly_x1) / 2
    kit.rect(cell, kit.GATPOLY, poly_x0, y(outline.active_top), poly_x1, y(contact_v))
    kit.poly_contact(cell, contact_x, y(contact_v))
    pin_x = contact_x if gate_x is None else X0 + gate_x
    kit.rect(cell, kit.METAL1, min(pin_x, contact_x) - PIN, y(contact_v) - 0.105,
             max(pin_x, contact_x) + PIN, y(contact_v) + 0.105)

    terminals = {"gate": (gate_net, pin_x, y(contact_v))}
    for side, net, (u, bottom, top) in (("left", left_net, outline.left),
                                        ("right", right_net, outline.right)):
        if net == RAIL_NET[row]:
            kit.rect(cell, kit.METAL1, x0 + u - 0.08, y(-RAIL_GAP), x0 + u + 0.08, y(bottom + 0.1))
        terminals[side] = (net, x0 + u, y(top - PIN))
    return terminals, (x0, x0 + outline.active_right)


def pin(cell, x, y, inward=0):
    """Via1 at a terminal; on a strip the Metal1 pad grows inward to meet the area rule."""
    cut(cell, kit.VIA1, x, y)
    if inward:
        edge = y + inward * PIN
        kit.rect(cell, kit.METAL1, x - 0.13, edge, x + 0.13, edge - inward * 0.36)


def cut(cell, layer, x, y):
    kit.rect(cell, layer, x - kit.VIA / 2, y - kit.VIA / 2, x + kit.VIA / 2, y + kit.VIA / 2)


def vertical(cell, layer, x, y0, y1):
    kit.rect(cell, layer, x - 0.1, min(y0, y1) - PIN, x + 0.1, max(y0, y1) + PIN)


def horizontal(cell, layer, y, x0, x1):
    """A track between two cut centres, lengthened where it would miss the area rule."""
    grow = max(0.0, 0.43 - abs(x1 - x0)) / 2
    kit.rect(cell, layer, min(x0, x1) - PIN - grow, y - 0.1, max(x0, x1) + PIN + grow, y + 0.1)


def draw(labels=True):
    library = kit.devices({
        **{size_name(kind, w, l): (kind, {"w": w, "l": l, "ng": 1})
           for kind, w, l, *_ in DEVICES.values()},
        "sw_ptap": ("ptap1", {"w": "21u", "l": "1u"}),
        "sw_ntap_vdd": ("ntap1", {"w": "20.8u", "l": "1u"}),
        "sw_ntap_top": ("ntap1", {"w": "9u", "l": "1u"}),
        "sw_cmim": ("cmim", {"w": "11.5u", "l": "11.5u"}),
    })
    cell = gdstk.Cell("nonslew_switch")
    ports = {}

    # TAPS AND RAILS
    for bottom, left, right, net in TAP_ROWS.values():
        kit.place(cell, library[TAP_CELLS[net]], left, bottom)
        rail_left, rail_right = (0.0, WIDTH) if net != "TOP" else (left - 0.1, right + 0.3)
        kit.rect(cell, kit.METAL1, rail_left, bottom, rail_right, bottom + TAP)

    # DEVICES
    terminals, actives = {}, {}
    for name, spec in DEVICES.items():
        terminals[name], actives[name] = draw_device(cell, spec, library[size_name(*spec[:3])])

    # WELLS AND IMPLANT
    for row, (well, (implant_y0, implant_y1)) in WELLS.items():
        kit.rect(cell, kit.NWELL, *well)
        extents = [actives[name] for name, spec in DEVICES.items() if spec[3] == row]
        kit.rect(cell, kit.PSD, min(left for left, _ in extents) - 0.18, implant_y0,
                 max(right for _, right in extents) + 0.18, implant_y1)

    # SERIES BRIDGES
    hidden = set()
    for first, second in BRIDGES:
        row = DEVICES[first][3]
        base, sign = ROWS[row]
        _, x_from, _ = terminals[first]["right"]
        _, x_to, _ = terminals[second]["left"]
        kit.rect(cell, kit.METAL1, x_from, base + sign * 0.1, x_to, base + sign * 0.26)
        hidden.add((second, "left"))

    # PINS AND STUBS
    columns = {1: {}, 2: {}}
    for name, ends in terminals.items():
        channel = CHANNEL[DEVICES[name][3]]
        for side, (net, x, y) in ends.items():
            if net not in TRACKS[channel] or (name, side) in hidden:
                continue
            pin(cell, x, y, 0 if side == "gate" else ROWS[DEVICES[name][3]][1])
            columns[channel].setdefault(net, []).append((x, y))

    # Metal2 stubs from the pins to Metal3 tracks
    spans = {1: {}, 2: {}}
    for channel, nets in columns.items():
        for net, points in nets.items():
            track = TRACKS[channel][net]
            if track is None:
                for x in {x for x, _ in points}:
                    heights = [y for px, y in points if px == x]
                    vertical(cell, kit.METAL2, x, min(heights), max(heights))
                continue
            track_y = TRACK_Y[channel][track]
            for x, y in points:
                vertical(cell, kit.METAL2, x, y, track_y)
            for x in {x for x, _ in points}:
                cut(cell, kit.VIA2, x, track_y)
            spans[channel][net] = [x for x, _ in points]

    # RISERS BETWEEN CHANNELS
    for net, x in RISERS.items():
        x += X0
        low = TRACK_Y[1][TRACKS[1][net]]
        high = TRACK_Y[2][TRACKS[2][net]]
        if net == "BOTTOM":  # on to the plate ring around the MIM
            high_end = CAP[1] - 0.3
            cut(cell, kit.VIA4, x, high_end)
        else:
            high_end = high
        vertical(cell, kit.METAL4, x, low, high_end)
        for channel, track_y in ((1, low), (2, high)):
            cut(cell, kit.VIA3, x, track_y)
            spans[channel][net].append(x)

    # SUPPLY RISERS
    vdd_x = X0 + VDD_RISER
    vdd_track = TRACK_Y[2][TRACKS[2]["VDD"]]
    vertical(cell, kit.METAL4, vdd_x, 0.19, vdd_track)
    kit.via(cell, vdd_x, 0.19, 3, 4)
    kit.via(cell, vdd_x, TAP_ROWS["supply"][0] + TAP / 2, 1, 4)
    cut(cell, kit.VIA3, vdd_x, vdd_track)
    spans[2]["VDD"].append(vdd_x)
    vss_x = X0 + VSS_RISER
    vss_ys = [TAP_ROWS[row][0] + TAP / 2 for row in ("ground", "upper_ground")]
    for vss_y in vss_ys:
        kit.via(cell, vss_x, vss_y, 1, 4)
    vertical(cell, kit.METAL4, vss_x, *vss_ys)

    # EDGE PORTS
    vin_y = TRACK_Y[2][TRACKS[2]["VIN"]]
    kit.via(cell, 0.19, vin_y, 2, 3)
    spans[2]["VIN"].append(0.19)
    guard_y = TRACK_Y[2][TRACKS[2]["GUARD"]]
    kit.via(cell, WIDTH - 0.19, guard_y, 2, 3)
    spans[2]["GUARD"].append(WIDTH - 0.19)
    for net in ("CK", "THRU"):
        x = min(x for x, _ in columns[1][net])
        top = max(y for _, y in columns[1][net])
        vertical(cell, kit.METAL2, x, 0.19, top)
        kit.via(cell, x, 0.19, 2, 3)
        ports[net] = (x, 0.19, kit.METAL2)
    _, hold_x, hold_y = terminals["XINNER"]["right"]
    pin(cell, hold_x, hold_y, 1)
    kit.rect(cell, kit.METAL2, hold_x - 0.19, hold_y - 0.19, hold_x + 0.19, hold_y + 0.19)
    ports["HOLD"] = (hold_x, hold_y, kit.METAL2)
    ports["VIN"] = (0.19, vin_y, kit.METAL3)
    ports["GUARD"] = (WIDTH - 0.19, guard_y, kit.METAL3)
    ports["VDD"] = (vdd_x, 0.19, kit.METAL3)
    ports["VSS"] = (vss_x, TAP / 2, kit.METAL2)

    for channel, nets in spans.items():
        for net, xs in nets.items():
            horizontal(cell, kit.METAL3, TRACK_Y[channel][TRACKS[channel][net]], min(xs), max(xs))

    # BOOST CAPACITOR
    # The Metal5 bottom plate fills the MIM area, so TopMetal1 leaves the top plate
    # downward and drops through TopVia1 outside the plate onto the TOP rail.
    kit.place(cell, library["sw_cmim"], *CAP)
    x, y = TOP_VIA
    kit.via(cell, x, y, 1, 5)
    kit.rect(cell, kit.METAL5, x - 0.31, y - 0.31, x + 0.31, y + 0.31)
    kit.rect(cell, kit.TOPVIA1, x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    kit.rect(cell, kit.TOPMETAL1, x - 0.82, y - 0.63, x + 0.82, CAP[1] + 0.6)

    if labels:
        for net, (x, y, layer) in ports.items():
            kit.label(cell, net, x, y, layer)
    return cell, ports


def main():
    cell, _ = draw()
    kit.write(cell)


if __name__ == "__main__":
    main()
