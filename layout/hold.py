import gdstk

import kit

SIDE = 51.6                     # MIM side, um
PLATE = 0.6                     # Metal5 bottom plate beyond the MIM, as the PCell draws it
TAB = 2.0                       # Metal5 tab below the plate for the VSS stack
GAP = 1.0                       # Metal5 bottom plate to the HOLD island
TOPVIA = 0.42
TOPVIA_SPACE = 0.42
TOPVIA_METAL5 = 0.1
TOPVIA_TOPMETAL = 0.42
CUT_PITCH = 0.41                # Via1 to Via4 cut plus their 0.22 um space


def cut_array(cell, x, y, bottom, top):
    """Two by two stacked cuts centred on (x, y), each metal level one rectangle."""
    offsets = (-CUT_PITCH / 2, CUT_PITCH / 2)
    for dx in offsets:
        for dy in offsets:
            kit.via(cell, x + dx, y + dy, bottom, top)
    half = CUT_PITCH / 2 + kit.PAD / 2
    for level in range(bottom, top + 1):
        kit.rect(cell, kit.METALS[level - 1], x - half, y - half, x + half, y + half)


def draw(labels=True):
    cell = gdstk.Cell("nonslew_hold")
    capacitor = kit.devices({"hold_cap": ("cmim", {"w": f"{SIDE}u", "l": f"{SIDE}u"})})["hold_cap"]

    # CAPACITOR
    # the bottom plate's lower left corner sits at (0, TAB)
    origin_x, origin_y = PLATE, TAB + PLATE
    kit.place(cell, capacitor, origin_x, origin_y)
    plate_right = origin_x + SIDE + PLATE
    plate_bottom = TAB

    # VSS, BOTTOM PLATE
    vss_x = origin_x + SIDE / 2
    vss_y = 0.5
    kit.rect(cell, kit.METAL5, vss_x - 1.0, 0.0, vss_x + 1.0, plate_bottom + 0.5)
    cut_array(cell, vss_x, vss_y, 2, 5)

    # HOLD, TOP PLATE
    # TopVia1 must land outside the MIM, so the top plate is taken out on a
    # TopMetal1 tab to a Metal5 island clear of the bottom plate.
    hold_y = origin_y + SIDE / 2
    span = 2 * TOPVIA + TOPVIA_SPACE
    island_left = plate_right + GAP
    via_left = island_left + TOPVIA_METAL5
    for column in range(2):
        for row in range(2):
            x = via_left + column * (TOPVIA + TOPVIA_SPACE)
            y = hold_y - span / 2 + row * (TOPVIA + TOPVIA_SPACE)
            kit.rect(cell, kit.TOPVIA1, x, y, x + TOPVIA, y + TOPVIA)
    kit.rect(cell, kit.TOPMETAL1, origin_x + SIDE - 2.0, hold_y - span / 2 - TOPVIA_TOPMETAL,
             via_left + span + TOPVIA_TOPMETAL, hold_y + span / 2 + TOPVIA_TOPMETAL)

    hold_x = via_left + span + 0.8
    kit.rect(cell, kit.METAL5, island_left, hold_y - span / 2 - TOPVIA_METAL5,
             hold_x + 0.4, hold_y + span / 2 + TOPVIA_METAL5)
    cut_array(cell, hold_x, hold_y, 2, 5)

    # PORTS
    ports = {"HOLD": (round(hold_x, 3), round(hold_y, 3), kit.METAL2),
             "VSS": (round(vss_x, 3), round(vss_y, 3), kit.METAL2)}
    if labels:
        for name, (x, y, layer) in ports.items():
            kit.label(cell, name, x, y, layer)
    return cell, ports


if __name__ == "__main__":
    kit.write(draw()[0])
