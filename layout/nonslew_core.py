import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import buffer  # noqa: E402
import hold  # noqa: E402
import kit  # noqa: E402
import switch  # noqa: E402

# FLOORPLAN
# The hold capacitor sits between the switch and the buffer. HOLD and GUARD pass
# under its grounded bottom plate, which shields them from the switch's clocks.
GAP = 2.0               # between cells
SUPPLY_WIDTH = 2.0
VSS_RAIL = -3.0         # Metal4 rail centres below the cells
VDD_RAIL = -6.0


def connect(cell, start, end, layer, through=None):
    """A wire on one metal from start to end, across at the start's height and then along
    x = through (default: the end's x), with via stacks to each end's own metal."""
    (x0, y0, start_layer), (x1, y1, end_layer) = start, end
    level = kit.METALS.index(layer) + 1
    for x, y, own in ((x0, y0, start_layer), (x1, y1, end_layer)):
        own_level = kit.METALS.index(own) + 1
        if own_level != level:
            kit.via(cell, x, y, min(level, own_level), max(level, own_level))
    through = x1 if through is None else through
    kit.wire(cell, layer, [(x0, y0), (through, y0), (through, y1), (x1, y1)])


def moved(ports, dx, dy):
    return {name: (x + dx, y + dy, layer) for name, (x, y, layer) in ports.items()}


def draw():
    cell = gdstk.Cell("nonslew_core")

    # PLACEMENT
    switch_cell, switch_ports = switch.draw(labels=False)
    hold_cell, hold_ports = hold.draw(labels=False)
    buffer_cell, buffer_ports = buffer.draw(labels=False)
    switch_box = switch_cell.bounding_box()
    hold_box = hold_cell.bounding_box()
    buffer_box = buffer_cell.bounding_box()

    hold_x = switch_box[1][0] + GAP - hold_box[0][0]
    buffer_x = hold_x + hold_box[1][0] + 3 * GAP - buffer_box[0][0]
    # every cell's lowest shape on y = 0, above the supply rails
    switch_y, hold_y, buffer_y = (-box[0][1] for box in (switch_box, hold_box, buffer_box))
    kit.place(cell, switch_cell, 0, switch_y)
    kit.place(cell, hold_cell, hold_x, hold_y)
    kit.place(cell, buffer_cell, buffer_x, buffer_y)
    switch_ports = moved(switch_ports, 0, switch_y)
    hold_ports = moved(hold_ports, hold_x, hold_y)
    buffer_ports = moved(buffer_ports, buffer_x, buffer_y)
    channel = hold_x + hold_box[1][0] + GAP    # between the capacitor and the buffer

    # HOLD NODE
    hold_pin = hold_ports["HOLD"]
    connect(cell, switch_ports["HOLD"], hold_pin, kit.METAL2)
    connect(cell, hold_pin, buffer_ports["INP"], kit.METAL2, through=channel)

    # GUARD ON THE OUTPUT
    # down to Metal2 outside the buffer, clear of its Metal3 columns
    out = buffer_ports["OUT"]
    turn = (channel + GAP, out[1], kit.METAL2)
    connect(cell, switch_ports["GUARD"], turn, kit.METAL3, through=turn[0])
    connect(cell, turn, out, kit.METAL2)

    # SWITCH CLOCK TO THE PAIR WELL'S SWITCH
    # CK drops from the switch's bottom edge to Metal4 between the cells and the VSS rail, runs under
    # the hold capacitor's grounded plate and rises into the buffer's bottom edge, far from HOLD.
    ck_y = -1.0
    ck_start, ck_end = switch_ports["CK"], buffer_ports["CK"]
    connect(cell, ck_start, (ck_start[0], ck_y, kit.METAL4), kit.METAL2)
    connect(cell, (ck_start[0], ck_y, kit.METAL4), ck_end, kit.METAL4)

    # SUPPLY RAILS
    left = -GAP
    right = buffer_x + buffer_box[1][0] + GAP
    for rail_y in (VSS_RAIL, VDD_RAIL):
        kit.rect(cell, kit.METAL4, left, rail_y - SUPPLY_WIDTH / 2, right, rail_y + SUPPLY_WIDTH / 2)
    for ports, net, rail_y in ((switch_ports, "VSS", VSS_RAIL), (hold_ports, "VSS", VSS_RAIL),
                               (buffer_ports, "VSS", VSS_RAIL), (switch_ports, "VDD", VDD_RAIL),
                               (buffer_ports, "VDD", VDD_RAIL)):
        x, y, layer = ports[net]
        drop = kit.METAL3 if net == "VDD" else kit.METAL2
        connect(cell, (x, y, layer), (x, rail_y, kit.METAL4), drop)

    # PORT LABELS
    labels = {"VDD": switch_ports["VDD"], "VSS": hold_ports["VSS"], "VIN": switch_ports["VIN"],
              "VOUT": buffer_ports["OUT"], "CK": switch_ports["CK"], "THRU": switch_ports["THRU"]}
    for name in ("VDDT", "FB", "IBT", "IB2", "IBW", "IBPK", "WEN", "WFORCE", "WFORCEFB", "PD",
                 "IMON"):
        labels[name] = buffer_ports[name]

    # probed by the benches
    labels["HOLD"] = hold_pin
    gate_x = switch.X0 + switch.DEVICES["XOUTER"][5]
    gate_y = switch.TRACK_Y[2][switch.TRACKS[2]["GATE"]] + switch_y
    labels["xswitch_gate"] = (gate_x, gate_y, kit.METAL3)

    for name, (x, y, layer) in labels.items():
        kit.label(cell, name, x, y, layer)

    # where the macro takes VOUT out (the guard's corner, clear of Metal4 and Metal5) and joins
    # FB to VOUT (the guard's top)
    ports = dict(labels, VOUT_EXIT=(turn[0], switch_ports["GUARD"][1], kit.METAL3), VOUT_TOP=turn)
    return cell, ports


def main():
    cell, _ = draw()
    kit.write(cell)


if __name__ == "__main__":
    main()
