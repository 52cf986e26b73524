import os
import re
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "flow"))
import bias  # noqa: E402
import kit  # noqa: E402
import netlist  # noqa: E402
import nonslew_core  # noqa: E402
import testmux  # noqa: E402

CONTROLLER_GDS = Path("build/gds/nonslew_ctrl.gds")
CONTROLLER_DEF = Path("build/flow/results/ihp-sg13g2/nonslew_ctrl/base/6_final.def")
KIT_CELLS = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")

# FLOORPLAN
# The core is drawn at its own origin and the whole is moved to the origin at the
# end. Below the core runs a channel of Metal2 tracks, and below that a strip holds
# the controller with its five drivers on top, the bias under the buffer's bias
# inputs and the test mux beside it. Every vertical in the channel is Metal3 and
# every track Metal2, so that crossings need no care.
#
# Sensitive lines, in the core's coordinates. HOLD stays inside the core: the hold
# capacitor spans x 23.5 to 79.9 and y 0 to 54.8, and the hold node runs up the
# channel at x 79.5 to 82 into the buffer's input pair, whose row lies near y 60
# from x 101. IB2 rises straight from the bias at x 89.3 through the channel. The
# switch clock CK leaves its driver (near x 26, y -13) on the lowest track at
# y -11.2, runs left to x 3.7 and rises into the switch's own CK node at y -1,
# 11 um below the capacitor's edge, behind both Metal4 rails and 63 um from IB2.
# The controller's CLK enters at the bottom edge near x 11.5 and its tree stays
# in the controller, which ends 10 um below the core's edge.
SITE = 0.48                     # the kit's cell site, which the controller keeps
TRACK_PITCH = 0.6
CONTROLLER_X = 8 * SITE         # right of the two supply straps
DRIVER_GAP = 1.0                # controller's top rail to the drivers' bottom rail
STRIP_GAP = 0.2                 # drivers' well to the channel
MUX_X = 158.6                   # the test mux's origin, turned half a turn
STRAP_WIDTH = 2.2               # TopMetal1 supply straps, as the controller's
JUMPER_WIDTH = 2.0              # TopMetal2 jumpers across the controller's straps
TAP_WIDTH = 0.38                # supply risers, under the wide-line width

# CHANNEL TRACKS
# from the core downwards, with nets that never meet sharing a track
TRACKS = [["WEN", "IMON"], ["SOUT"], ["SMON"], ["VOUT"], ["PD"], ["IBW", "IREF", "THRU"],
          ["IBPK", "CK"]]

# PINS
# the controller's own names on the flow's pins
CONTROLLER_PINS = {"track": "TRACK", "clk": "CLK", "rst_n": "RST_N", "tm[0]": "TM0", "tm[1]": "TM1",
                   "ck": "CK", "thru": "THRU", "wen": "WEN", "smon": "SMON", "sout": "SOUT"}
DRIVEN = ["CK", "THRU", "WEN", "SMON", "SOUT"]

TOPVIA1, TOPVIA2, TOPMETAL2 = (125, 0), (133, 0), (134, 0)
PIN = 2                         # datatype of a pin shape
BOUNDARY = (189, 4)


def flow_pins(path):
    """Signal pin centres and TopMetal1 strap boxes of the routed controller, from its DEF, read
    by the flow's own DEF reader."""
    try:
        pins_section = netlist.read_sections(path)["PINS"]
    except netlist.NetlistError as error:
        sys.exit(f"nonslew: {error}")
    units = re.search(r"UNITS DISTANCE MICRONS (\d+)", path.read_text())
    if not units:
        sys.exit(f"nonslew: {path} gives no UNITS DISTANCE MICRONS")
    scale = float(units.group(1))
    pins, straps = {}, {"VDD": [], "VSS": []}
    for words in pins_section:
        net = words[1]
        # each PORT holds its LAYER boxes, relative to its own PLACED or FIXED point
        for port in " ".join(words).split("+ PORT"):
            boxes = re.findall(r"\+ LAYER (\S+) \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \)", port)
            origin = re.search(r"\+ (?:PLACED|FIXED) \( (-?\d+) (-?\d+) \) N\b", port)
            if not boxes and not origin:
                continue
            if not boxes or not origin:
                sys.exit(f"nonslew: pin {net} in {path} has a port without placement or shape")
            ox, oy = (int(value) / scale for value in origin.groups())
            if net in straps:
                for layer, *box in boxes:
                    x0, y0, x1, y1 = (int(value) / scale for value in box)
                    if layer == "TopMetal1" and y1 - y0 > 10:
                        straps[net].append((ox + x0, oy + y0, ox + x1, oy + y1))
            elif net in CONTROLLER_PINS:
                pins[CONTROLLER_PINS[net]] = (ox, oy)
            else:
                sys.exit(f"nonslew: {path} has a pin {net} that the macro does not know")
    missing = sorted(set(CONTROLLER_PINS.values()) - set(pins)) + [net for net in straps if not straps[net]]
    if missing:
        sys.exit(f"nonslew: {path} lacks {', '.join(missing)}")
    return pins, straps


def controller_cells():
    if not CONTROLLER_GDS.is_file():
        sys.exit(f"nonslew: {CONTROLLER_GDS} is missing: run make gds")
    library = gdstk.read_gds(str(CONTROLLER_GDS))
    cells = {cell.name: cell for cell in library.cells}
    for name in ("nonslew_ctrl", "sg13g2_buf_1", "sg13g2_fill_1", "sg13g2_fill_2"):
        if name not in cells:
            sys.exit(f"nonslew: {CONTROLLER_GDS} has no cell {name}")
    return cells


def top_via(cell, x, y, bottom):
    """A via stack centred on (x, y) from metal bottom (1 to 5) to TopMetal1."""
    if bottom < 5:
        kit.via(cell, x, y, bottom, 5)
    kit.rect(cell, TOPVIA1, x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    kit.rect(cell, kit.METAL5, x - 0.31, y - 0.31, x + 0.31, y + 0.31)
    kit.rect(cell, kit.TOPMETAL1, x - 0.95, y - 0.95, x + 0.95, y + 0.95)


def cell_via(cell, x, y, top):
    """Via1 onto a kit cell's own Metal1 pin, with pads from Metal2 to metal top."""
    kit.rect(cell, kit.VIA1, x - kit.VIA / 2, y - kit.VIA / 2, x + kit.VIA / 2, y + kit.VIA / 2)
    kit.via(cell, x, y, 2, top)


def supply_tap(cell, port, rail_y):
    """A 0.38 um Metal3 riser from a block's supply port down or up to a Metal4 rail, with two
    Via3 cuts, so that no block hangs on one cut."""
    x, y, layer = port
    if layer != kit.METAL3:
        sys.exit(f"nonslew: a supply port at ({x}, {y}) is not on Metal3")
    end = rail_y - 0.35 if y > rail_y else rail_y + 0.35
    kit.wire(cell, kit.METAL3, [(x, y), (x, end)], TAP_WIDTH)
    for cut_y in (rail_y - 0.205, rail_y + 0.205):
        kit.rect(cell, kit.VIA3, x - kit.VIA / 2, cut_y - kit.VIA / 2, x + kit.VIA / 2, cut_y + kit.VIA / 2)


def pin(cell, name, layer, x0, y0, x1, y1):
    """A pin shape on the macro's edge with its label at its centre."""
    kit.rect(cell, (layer[0], PIN), x0, y0, x1, y1)
    kit.label(cell, name, (x0 + x1) / 2, (y0 + y1) / 2, layer)


def draw():
    cell = gdstk.Cell("nonslew")

    # BLOCKS
    core_cell, core = nonslew_core.draw()
    bias_cell, bias_ports = bias.draw()
    mux_cell, mux_ports = testmux.draw()
    flow = controller_cells()
    pins, straps = flow_pins(CONTROLLER_DEF)
    core_box = core_cell.bounding_box()
    (left, core_bottom), (right, top) = core_box

    # channel and strip heights
    track_y = {}
    for index, nets in enumerate(TRACKS):
        for net in nets:
            track_y[net] = core_bottom - TRACK_PITCH * (index + 1)
    strip_top = core_bottom - TRACK_PITCH * (len(TRACKS) + 1)
    driver_y = strip_top - STRIP_GAP - 4.0
    controller_box = flow["nonslew_ctrl"].bounding_box()
    controller_height = controller_box[1][1] - controller_box[0][1]
    controller_y = driver_y - DRIVER_GAP - controller_height
    bottom = controller_y
    edge = bottom + 0.1                         # a 0.2 um wire's end that meets the bottom edge

    kit.place(cell, core_cell, 0, 0)

    # the bias's IBT and IB2 stand under the core's, so IB2 runs straight up, under the Metal4 rails
    bias_x = core["IBT"][0] - bias_ports["IBT"][0]
    bias_y = strip_top - bias_cell.bounding_box()[1][1]
    kit.place(cell, bias_cell, bias_x, bias_y)
    bias_ports = nonslew_core.moved(bias_ports, bias_x, bias_y)
    if abs(bias_ports["IB2"][0] - core["IB2"][0]) > 1e-6:
        sys.exit("nonslew: the bias's IB2 no longer stands under the core's")

    # the test mux turned half a turn, so its supply and select ports face the channel
    mux_y = strip_top
    kit.place(cell, mux_cell, MUX_X, mux_y, rotation=3.141592653589793)
    mux = {name: (MUX_X - x, mux_y - y, layer) for name, (x, y, layer) in mux_ports.items()}

    kit.place(cell, flow["nonslew_ctrl"], CONTROLLER_X, controller_y)
    pins = {name: (CONTROLLER_X + x, controller_y + y) for name, (x, y) in pins.items()}
    straps = {net: [(CONTROLLER_X + x0, controller_y + y0, CONTROLLER_X + x1, controller_y + y1)
                    for x0, y0, x1, y1 in boxes] for net, boxes in straps.items()}

    # DRIVERS
    # One kit buffer over each controller output, its input straight above the pin, and fill
    # between them, in a row of the controller's own grid.
    outputs = sorted(DRIVEN, key=lambda net: pins[net][0])
    driver_x = {net: pins[net][0] - SITE for net in outputs}
    row_left, row_right = driver_x[outputs[0]], driver_x[outputs[-1]] + 4 * SITE
    for net in outputs:
        kit.place(cell, flow["sg13g2_buf_1"], driver_x[net], driver_y)
    for net, following in zip(outputs, outputs[1:]):
        gap = round((driver_x[following] - driver_x[net] - 4 * SITE) / SITE)
        if gap < 0:
            sys.exit(f"nonslew: the controller's pins {net} and {following} are too close for two drivers")
        x = driver_x[net] + 4 * SITE
        for width in [2] * (gap // 2) + [1] * (gap % 2):
            kit.place(cell, flow[f"sg13g2_fill_{width}"], x, driver_y)
            x += width * SITE

    # controller pin to driver input, and driver output up into the channel on Metal3
    driver_out = {}
    for net in outputs:
        x, y = pins[net]
        a = (driver_x[net] + 0.48, driver_y + 2.095)
        kit.wire(cell, kit.METAL2, [(x, y), (x, a[1])])
        cell_via(cell, a[0], a[1], 2)
        out = (driver_x[net] + 1.445, driver_y + 2.7)
        cell_via(cell, out[0], out[1], 3)
        driver_out[net] = out

    # drivers' rails out to the controller's nearest straps on either side of the row
    rails = {"VSS": driver_y, "VDD": driver_y + 3.78}
    for net, rail_y in rails.items():
        outside = [box for box in straps[net] if box[2] < row_left - 1 or box[0] > row_right + 1]
        if not outside:
            sys.exit(f"nonslew: no {net} strap of the controller clears the drivers")
        x0, _, x1, _ = min(outside, key=lambda box: min(abs(box[0] - row_right), abs(box[2] - row_left)))
        centre = (x0 + x1) / 2
        kit.rect(cell, kit.METAL1, min(centre, row_left), rail_y - 0.22, max(centre, row_right), rail_y + 0.22)
        kit.rect(cell, kit.TOPMETAL1, x0, controller_y + controller_height, x1, rail_y + 0.95)
        top_via(cell, centre, rail_y, 1)

    # CHANNEL
    def track(net, x0, x1):
        kit.wire(cell, kit.METAL2, [(x0, track_y[net]), (x1, track_y[net])])

    def drop(net, x, y, layer=kit.METAL3):
        """Metal3 from (x, y) on metal layer to the net's track."""
        nonslew_core.connect(cell, (x, y, layer), (x, track_y[net], kit.METAL2), kit.METAL3)

    # switch clock and through mode: left, then up into the switch's own CK node and THRU
    ck_node = (core["CK"][0], -1.0)             # the core's CK via under the switch
    for net, (x, y) in (("CK", ck_node), ("THRU", core["THRU"][:2])):
        out = driver_out[net]
        drop(net, out[0], out[1])
        track(net, x, out[0])
        drop(net, x, y, kit.METAL2 if net == "THRU" else kit.METAL3)

    # test-mode lines: right, to the core's WEN and the mux's selects
    for net, (x, y, layer) in (("WEN", core["WEN"]), ("SOUT", mux["SOUT"]), ("SMON", mux["SMON"])):
        out = driver_out[net]
        drop(net, out[0], out[1])
        track(net, out[0], x)
        drop(net, x, y, layer)

    # bias lines: IBT and IB2 straight up, IBW and IBPK across to the core's
    for net in ("IBT", "IB2"):
        kit.wire(cell, kit.METAL3, [bias_ports[net][:2], core[net][:2]])
    for net in ("IBW", "IBPK"):
        drop(net, *bias_ports[net])
        drop(net, *core[net])
        track(net, bias_ports[net][0], core[net][0])

    # VOUT leaves the core at the guard's corner on Metal5, clear of HOLD by the width of the
    # channel between the capacitor and the buffer, then runs to the mux and down to its pin
    exit_x, exit_y, _ = core["VOUT_EXIT"]
    kit.via(cell, exit_x, exit_y, 3, 5)
    kit.wire(cell, kit.METAL5, [(exit_x, exit_y), (exit_x, track_y["VOUT"])])
    kit.via(cell, exit_x, track_y["VOUT"], 2, 5)
    out_x, out_y, _ = mux["OUT"]
    kit.via(cell, out_x, out_y, 3, 4)
    kit.wire(cell, kit.METAL4, [(out_x, track_y["VOUT"]), (out_x, edge)])
    kit.via(cell, out_x, track_y["VOUT"], 2, 4)
    track("VOUT", exit_x, out_x)
    pin(cell, "VOUT", kit.METAL4, out_x - 0.1, bottom, out_x + 0.1, bottom + 0.5)

    # FB joins VOUT over the channel between the capacitor and the buffer, on Metal4, where it
    # crosses the hold node's Metal2 once at a right angle
    top_x, top_y, _ = core["VOUT_TOP"]
    fb_x, fb_y, _ = core["FB"]
    kit.via(cell, top_x, top_y, 3, 4)
    kit.wire(cell, kit.METAL4, [(top_x, top_y), (top_x, fb_y), (fb_x, fb_y)])
    kit.via(cell, fb_x, fb_y, 2, 4)

    # monitor current from the core to the mux, and ATB down to its pin
    drop("IMON", *core["IMON"])
    imon_x, imon_y, _ = mux["IMON"]
    kit.via(cell, imon_x, imon_y, 3, 4)
    kit.wire(cell, kit.METAL4, [(imon_x, imon_y), (imon_x, track_y["IMON"])])
    kit.via(cell, imon_x, track_y["IMON"], 2, 4)
    track("IMON", core["IMON"][0], imon_x)
    atb_x, atb_y, _ = mux["ATB"]
    kit.via(cell, atb_x, atb_y, 3, 4)
    kit.wire(cell, kit.METAL4, [(atb_x, atb_y), (atb_x, edge)])
    pin(cell, "ATB", kit.METAL4, atb_x - 0.1, bottom, atb_x + 0.1, bottom + 0.5)

    # IREF from the bias's top edge round its right side to the pin, and PD from its pin to
    # the bias and the core
    bias_right = bias_x + bias_cell.bounding_box()[1][0]
    iref_x, pd_x = bias_right + 1.5, bias_right + 2.9
    drop("IREF", *bias_ports["IREF"])
    track("IREF", bias_ports["IREF"][0], iref_x)
    drop("IREF", iref_x, edge)
    pin(cell, "IREF", kit.METAL3, iref_x - 0.1, bottom, iref_x + 0.1, bottom + 0.5)
    drop("PD", *core["PD"])
    drop("PD", *bias_ports["PD"])
    drop("PD", pd_x, edge)
    track("PD", core["PD"][0], pd_x)
    pin(cell, "PD", kit.METAL3, pd_x - 0.1, bottom, pd_x + 0.1, bottom + 0.5)

    # VIN out to the left edge
    vin_x, vin_y, _ = core["VIN"]
    kit.wire(cell, kit.METAL3, [(left + 0.1, vin_y), (vin_x, vin_y)])
    pin(cell, "VIN", kit.METAL3, left, vin_y - 0.1, left + 0.5, vin_y + 0.1)

    # controller inputs: the flow's pins lie on the macro's bottom edge
    for net in ("TRACK", "CLK", "RST_N", "TM0", "TM1"):
        x, _ = pins[net]
        pin(cell, net, kit.METAL2, x - 0.1, bottom, x + 0.1, bottom + 0.5)

    # SUPPLY
    # The core's rails reach the pins through two straps at the left edge of their own. The
    # controller's straps meet them only just above the pins, on TopMetal2, so its switching
    # current shares no rail with the core. VDDT, the bias and the mux join the core's rails.
    rail = {"VSS": (core_bottom + 3.0, core_bottom + 5.0), "VDD": (core_bottom, core_bottom + 2.0)}
    core_strap = {"VSS": (left, left + STRAP_WIDTH)}
    core_strap["VDD"] = (left + STRAP_WIDTH + 1.64, left + 2 * STRAP_WIDTH + 1.64)
    for net, (x0, x1) in core_strap.items():
        y0, y1 = rail[net]
        kit.rect(cell, kit.TOPMETAL1, x0, bottom, x1, y1)
        kit.rect(cell, kit.METAL5, x0, y0, x1, y1)
        for y in (y0 + 0.55, y1 - 0.55):
            for x in (x0 + 0.55, x1 - 0.55):
                kit.rect(cell, kit.VIA4, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        for x in (x0 + 0.63, x1 - 0.63):
            kit.rect(cell, TOPVIA1, x - 0.21, (y0 + y1) / 2 - 0.21, x + 0.21, (y0 + y1) / 2 + 0.21)
        pin(cell, net, kit.TOPMETAL1, x0, bottom, x1, bottom + 1.0)
    for index, net in enumerate(("VSS", "VDD")):
        y0 = bottom + 1.5 + index * 4.0
        x0 = core_strap[net][0]
        x1 = max(box[2] for box in straps[net])
        kit.rect(cell, TOPMETAL2, x0, y0, x1, y0 + JUMPER_WIDTH)
        for bx0, _, bx1, _ in [(x0, 0, core_strap[net][1], 0)] + straps[net]:
            x = (bx0 + bx1) / 2
            kit.rect(cell, TOPVIA2, x - 0.45, y0 + 0.55, x + 0.45, y0 + 1.45)

    rail_y = {net: sum(span) / 2 for net, span in rail.items()}
    for net, port in (("VDD", bias_ports["VDD"]), ("VSS", bias_ports["VSS"]), ("VDD", mux["VDD"]),
                      ("VSS", mux["VSS"]), ("VDD", core["VDDT"]), ("VSS", core["WFORCE"]),
                      ("VSS", core["WFORCEFB"])):
        supply_tap(cell, port, rail_y[net])

    # OUTLINE
    # the lower-left corner on the origin, where the abstract has it
    (x0, y0), (x1, y1) = cell.bounding_box()
    for polygon in cell.polygons:
        polygon.translate(-x0, -y0)
    for item in cell.labels + cell.references:
        item.origin = (item.origin[0] - x0, item.origin[1] - y0)
    kit.rect(cell, BOUNDARY, 0, 0, x1 - x0, y1 - y0)
    return cell


def differs(cell, other):
    """Whether two cells differ on any layer (by an exclusive or of their shapes) or in a label."""
    layers = {(polygon.layer, polygon.datatype) for polygon in cell.get_polygons() + other.get_polygons()}
    for layer, datatype in layers:
        mine = cell.get_polygons(layer=layer, datatype=datatype)
        theirs = other.get_polygons(layer=layer, datatype=datatype)
        if gdstk.boolean(mine, theirs, "xor", precision=1e-4):
            return True
    labels = [sorted((label.text, label.layer, label.texttype, tuple(label.origin)) for label in item.get_labels())
              for item in (cell, other)]
    return labels[0] != labels[1]


def same_as_kit(cells):
    """The kit cells that the flow merged into its GDS, drawn as in the kit's own library, so that
    the macro can hold one copy of each."""
    if not os.environ.get("PDK_ROOT"):
        sys.exit("nonslew: PDK_ROOT is not set, so the kit's cells cannot be compared")
    path = Path(os.environ["PDK_ROOT"]) / KIT_CELLS
    if not path.is_file():
        sys.exit(f"nonslew: no kit library {path}")
    library = {cell.name: cell for cell in gdstk.read_gds(str(path)).cells}
    for name, cell in cells.items():
        if name.startswith("sg13g2_") and (name not in library or differs(cell, library[name])):
            sys.exit(f"nonslew: {name} in {CONTROLLER_GDS} differs from the kit's library")


def write(cell):
    """The macro with one copy of every cell, failing on two different cells of one name. Cells of
    our own get the macro's prefix, so that the chip's other blocks cannot collide with them."""
    cells = {}
    for child in [cell] + cell.dependencies(True):
        if child.name in cells and cells[child.name] is not child:
            sys.exit(f"nonslew: two cells are named {child.name}")
        cells[child.name] = child
    same_as_kit(cells)
    for name, child in cells.items():
        if not name.startswith(("nonslew", "sg13g2_")):
            child.name = f"nonslew_{name}"
    library = gdstk.Library("nonslew")
    library.add(*cells.values())
    kit.BUILD.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(kit.BUILD / "nonslew.gds"))


def report(cell):
    """The macro's size and the share of it that no block's outline or drawn wire covers."""
    (x0, y0), (x1, y1) = cell.bounding_box()
    area = (x1 - x0) * (y1 - y0)
    outlines = [gdstk.rectangle(*reference.bounding_box()) for reference in cell.references]
    wires = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) != BOUNDARY]
    used = sum(polygon.area() for polygon in gdstk.boolean(outlines, wires, "or"))
    print(f"nonslew: {x1 - x0:.2f} x {y1 - y0:.2f} um, {area:,.0f} um2, "
          f"{100 * (1 - used / area):.0f}% under no block or wire")


def main():
    cell = draw()
    write(cell)
    report(cell)


if __name__ == "__main__":
    main()
