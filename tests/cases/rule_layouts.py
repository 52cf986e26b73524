import gdstk

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
TOPMETAL2 = (134, 0)


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def write(path, *cells):
    library = gdstk.Library()
    library.add(*cells)
    library.write_gds(str(path))


def nplus(cell, x0, y0, x1, y1):
    box(cell, ACTIV, x0, y0, x1, y1)


def tie(cell, x0, y0, x1, y1):
    box(cell, ACTIV, x0, y0, x1, y1)
    box(cell, PSD, x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)


def side_by_side(path, layer, width, gap, run, neighbour_run=None, neighbour_width=0.2):
    """A line of this width with a neighbour beside it, both vertical and bottom aligned."""
    cell = gdstk.Cell("top")
    box(cell, layer, 0, 0, width, run)
    box(cell, layer, width + gap, 0, width + gap + neighbour_width, neighbour_run or run)
    write(path, cell)


# LU.B

def lu_tie_at_19(path):
    cell = gdstk.Cell("top")
    nplus(cell, 0, 0, 2, 1)
    tie(cell, 19, 0, 20, 1)
    write(path, cell)


def lu_tie_at_21(path):
    cell = gdstk.Cell("top")
    nplus(cell, 0, 0, 2, 1)
    tie(cell, 21, 0, 22, 1)
    write(path, cell)


def lu_tie_diagonal(path):
    # 16 um away along each axis, so 22.6 um from the far corner
    cell = gdstk.Cell("top")
    nplus(cell, 0, 0, 1, 1)
    tie(cell, 16, 16, 17, 17)
    write(path, cell)


def lu_long_strip(path):
    # the strip touches the tie's reach at one end and leaves it at the other
    cell = gdstk.Cell("top")
    tie(cell, -1, 0, 0, 1)
    nplus(cell, 0.5, 0, 30.5, 1)
    write(path, cell)


def lu_near_then_far(path):
    cell = gdstk.Cell("top")
    tie(cell, 0, 0, 1, 1)
    nplus(cell, 9, 0, 10, 1)
    nplus(cell, 0, 24, 1, 26)
    write(path, cell)


def lu_far_then_near(path):
    cell = gdstk.Cell("top")
    nplus(cell, 0, 24, 1, 26)
    nplus(cell, 9, 0, 10, 1)
    tie(cell, 0, 0, 1, 1)
    write(path, cell)


def lu_two_far(path, order=1):
    cell = gdstk.Cell("top")
    areas = [(-24, 0, -23, 1), (31, 0, 32, 1)]
    for area in areas[::order]:
        nplus(cell, *area)
    tie(cell, 0, 0, 1, 1)
    write(path, cell)


def lu_two_far_reversed(path):
    lu_two_far(path, order=-1)


def lu_in_well(path):
    # N+ inside an NWell is a well tap, and P+ inside an NWell is no substrate tie
    cell = gdstk.Cell("top")
    box(cell, NWELL, -1, -1, 12, 3)
    nplus(cell, 0, 0, 1, 1)
    tie(cell, 5, 0, 6, 1)
    nplus(cell, 10, 0, 11, 1)
    tie(cell, 45, 0, 46, 1)
    write(path, cell)


def lu_pmos_island(path):
    # the P+ in the well is 5 um away, the only real tie 40 um away
    cell = gdstk.Cell("top")
    box(cell, NWELL, -7, -1, -2, 2)
    tie(cell, -6, 0, -3, 1)
    nplus(cell, 0, 0, 2, 1)
    tie(cell, 42, 0, 43, 1)
    write(path, cell)


def lu_no_tie(path):
    cell = gdstk.Cell("top")
    nplus(cell, 0, 0, 1, 1)
    nplus(cell, 5, 0, 6, 1)
    write(path, cell)


def lu_no_nplus(path):
    cell = gdstk.Cell("top")
    tie(cell, 0, 0, 1, 1)
    box(cell, METAL1, 0, 0, 1, 1)
    write(path, cell)


# WIDE-LINE SPACING, METAL1

def m1_wide_gap_020(path):
    side_by_side(path, METAL1, 0.35, 0.2, 2.0)


def m1_narrow_gap_020(path):
    side_by_side(path, METAL1, 0.25, 0.2, 2.0)


def m1_wide_gap_020_short(path):
    side_by_side(path, METAL1, 0.35, 0.2, 0.8)


def m1_wide_gap_020_short_neighbour(path):
    side_by_side(path, METAL1, 0.35, 0.2, 3.0, neighbour_run=0.8)


def m1_wide_gap_023(path):
    side_by_side(path, METAL1, 0.35, 0.23, 2.0)


def m1_plate_with_tail(path):
    # a wide plate and its own narrow tail, with nothing beside them
    cell = gdstk.Cell("top")
    box(cell, METAL1, 0, 0, 2, 2)
    box(cell, METAL1, 0.9, 2, 1.1, 5)
    box(cell, METAL1, 2, 0.9, 6, 1.1)
    write(path, cell)


def m1_notch(path):
    # a U in one wide polygon, 0.2 um across over 2 um
    cell = gdstk.Cell("top")
    cell.add(gdstk.Polygon([(0, 0), (1.0, 0), (1.0, 3), (0.6, 3), (0.6, 1),
                            (0.4, 1), (0.4, 3), (0, 3)], layer=8, datatype=0))
    write(path, cell)


# WIDE-LINE SPACING, METAL2 TO METAL5

def m2_wide_gap_023(path):
    side_by_side(path, METAL2, 0.42, 0.23, 2.0)


def m2_narrow_gap_023(path):
    side_by_side(path, METAL2, 0.35, 0.23, 2.0)


def m4_wide_gap_023(path):
    side_by_side(path, METAL4, 0.42, 0.23, 2.0)


def m2_wide_gap_024(path):
    side_by_side(path, METAL2, 0.42, 0.24, 2.0)


# WIDE-LINE SPACING, 10 UM

def m3_plates_gap_05(path):
    side_by_side(path, METAL3, 12, 0.5, 12, neighbour_width=12)


def m3_plates_gap_06(path):
    side_by_side(path, METAL3, 12, 0.6, 12, neighbour_width=12)


def m3_plates_offset_run_9(path):
    cell = gdstk.Cell("top")
    box(cell, METAL3, 0, 0, 12, 12)
    box(cell, METAL3, 12.5, 3, 24.5, 15)
    write(path, cell)


def m1_plates_gap_05(path):
    side_by_side(path, METAL1, 12, 0.5, 12, neighbour_width=12)


# WIDE-LINE SPACING, TOPMETAL2

def tm2_gap_4(path):
    side_by_side(path, TOPMETAL2, 6, 4, 60, neighbour_width=2)


def tm2_gap_5(path):
    side_by_side(path, TOPMETAL2, 6, 5, 60, neighbour_width=2)


def tm2_narrow_gap_4(path):
    side_by_side(path, TOPMETAL2, 4.5, 4, 60, neighbour_width=2)


def tm2_gap_4_run_40(path):
    side_by_side(path, TOPMETAL2, 6, 4, 40, neighbour_width=2)


# HIERARCHY AND CELL CHOICE

def hierarchy(path):
    # the wide line is in a placed child and its neighbour in the top, so only a flattened check sees them
    child = gdstk.Cell("wide_line")
    box(child, METAL1, 0, 0, 0.35, 2)
    top = gdstk.Cell("top")
    top.add(gdstk.Reference(child, (10, 0)))
    box(top, METAL1, 10.55, 0, 10.75, 2)
    write(path, top, child)


def two_tops(path):
    first = gdstk.Cell("first")
    box(first, METAL1, 0, 0, 0.35, 2)
    second = gdstk.Cell("second")
    box(second, METAL1, 0, 0, 0.35, 2)
    box(second, METAL1, 0.55, 0, 0.75, 2)
    write(path, first, second)


# BROKEN FILES

def garbled(path):
    path.write_bytes(bytes(range(256)) * 4)


def truncated(path):
    lu_tie_at_21(path)
    data = path.read_bytes()
    path.write_bytes(data[: len(data) // 2])


# PORT LABELS

def labelled(path):
    """A cell named top whose ports IN and OUT are labelled on Metal1."""
    cell = gdstk.Cell("top")
    box(cell, METAL1, 0, 0, 1, 0.2)
    box(cell, METAL1, 0, 1, 1, 1.2)
    cell.add(gdstk.Label("IN", (0.5, 0.1), layer=8, texttype=25))
    cell.add(gdstk.Label("out", (0.5, 1.1), layer=8, texttype=25))
    write(path, cell)


# ANTENNAS
# one 0.3 x 0.13 um gate whose poly reaches a 20 um Metal1 plate through one contact

GATPOLY = (5, 0)
CONT = (6, 0)


def antenna_gate(cell):
    box(cell, ACTIV, 0, 0, 0.9, 0.3)
    box(cell, GATPOLY, 0.385, -0.18, 0.515, 1.2)
    box(cell, GATPOLY, 0.3, 0.9, 0.6, 1.2)
    box(cell, CONT, 0.37, 0.97, 0.53, 1.13)
    box(cell, METAL1, 0.3, 0.9, 20.3, 20.9)


def antenna_plate(path):
    cell = gdstk.Cell("top")
    antenna_gate(cell)
    write(path, cell)


def antenna_plate_with_diffusion(path):
    """The same gate, with 1 um2 of contacted N+ on the plate."""
    cell = gdstk.Cell("top")
    antenna_gate(cell)
    box(cell, ACTIV, 5, 5, 6, 6)
    box(cell, CONT, 5.42, 5.42, 5.58, 5.58)
    write(path, cell)
