import argparse
import sys
from pathlib import Path

import klayout.db as db

# LAYERS
# LEF name: GDS layer, whose datatypes are DRAWING, PIN and TEXT
METALS = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67,
          "TopMetal1": 126, "TopMetal2": 134}
DRAWING = 0
PIN = 2
TEXT = 25
BOUNDARY = (189, 4)
GRID = 0.005                    # um
PIN_CLEARANCE = 0.3             # um of open metal round a pin in a covered abstract

DIRECTIONS = {"INPUT", "OUTPUT", "INOUT"}
USES = {"SIGNAL", "ANALOG", "POWER", "GROUND", "CLOCK"}

# PINS OF NONSLEW
PINS = ("VDD:INOUT:POWER,VSS:INOUT:GROUND,VIN:INPUT:ANALOG,VOUT:OUTPUT:ANALOG,ATB:INOUT:ANALOG,"
        "IREF:INPUT:ANALOG,TRACK:INPUT,CLK:INPUT,RST_N:INPUT,TM0:INPUT,TM1:INPUT,PD:INPUT")


def fail(message):
    sys.exit(f"lef: {message}")


def pin_table(text):
    """NAME:DIRECTION[:USE] entries, comma separated, as {name: (direction, use)}."""
    table = {}
    for entry in filter(None, (item.strip() for item in text.split(","))):
        fields = entry.split(":")
        if len(fields) not in (2, 3):
            fail(f"pin entry {entry} is not NAME:DIRECTION or NAME:DIRECTION:USE")
        name, direction = fields[0], fields[1].upper()
        use = fields[2].upper() if len(fields) == 3 else "SIGNAL"
        if direction not in DIRECTIONS:
            fail(f"pin {name} has direction {fields[1]}, not one of {', '.join(sorted(DIRECTIONS))}")
        if use not in USES:
            fail(f"pin {name} has use {fields[2]}, not one of {', '.join(sorted(USES))}")
        if name in table:
            fail(f"pin {name} is listed twice")
        table[name] = (direction, use)
    return table


def load(path, name):
    if not Path(path).is_file():
        fail(f"no file {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        fail(f"cannot read {path}: {error}")
    cell = layout.cell(name)
    if cell is None:
        fail(f"{path} has no cell {name}")
    if cell.bbox().empty():
        fail(f"cell {name} in {path} is empty")
    return layout, cell


def labels(layout, cell):
    """(name, metal, point) for each text on a metal's text datatype in the cell itself."""
    found = []
    for metal, number in METALS.items():
        index = layout.find_layer(number, TEXT)
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                origin = shape.text.trans.disp
                found.append((shape.text.string, metal, db.Point(origin.x, origin.y)))
    return found


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    return db.Region() if index is None else db.Region(cell.shapes(index))


def snapped(area, grid, outward):
    """The area on the grid, grown or shrunk by under two grid steps where it was off it."""
    on_grid = area.snapped(grid, grid)
    if (on_grid ^ area).is_empty():
        return on_grid
    return area.sized(grid if outward else -grid).snapped(grid, grid)


def pins(layout, cell, found, grid):
    """{name: [(metal, polygons)]}, one port for each label, from the flattened cell."""
    ports = {}
    shapes = {metal: list(region(layout, cell, (number, PIN)).each()) for metal, number in METALS.items()}
    for name, metal, point in found:
        under = [polygon for polygon in shapes[metal] if polygon.inside(point)]
        if not under:
            fail(f"label {name} on {metal} at {point.x * layout.dbu:.3f} {point.y * layout.dbu:.3f} "
                 f"has no {metal} pin rectangle under it")
        port = snapped(db.Region(under).merged(), grid, outward=False)
        if port.is_empty():
            fail(f"the pin rectangle of {name} on {metal} is narrower than the grid")
        known = ports.setdefault(name, [])
        if all(metal != other or not (port ^ area).is_empty() for other, area in known):
            known.append((metal, port))
    return ports


def obstructions(layout, cell, ports, grid, gap, outline=None):
    """{metal: region} of all metal but the pins, with holes and gaps under gap filled. With an
    outline, every metal is obstructed over all of it but the pins and a clearance round them."""
    half = round(gap / 2 / layout.dbu)
    clearance = round(PIN_CLEARANCE / layout.dbu)
    blocked = {}
    for metal, number in METALS.items():
        pins = db.Region()
        for name in ports:
            for other, area in ports[name]:
                if other == metal:
                    pins += area
        if outline is not None:
            covered = db.Region(outline) - snapped(pins.sized(clearance), grid, outward=True)
            if not covered.is_empty():
                blocked[metal] = covered
            continue
        metal_area = (region(layout, cell, (number, DRAWING)) + region(layout, cell, (number, PIN))).merged()
        if metal_area.is_empty():
            continue
        # A hole in one layer's metal is out of that layer's reach, so it is obstructed as well.
        covered = snapped(metal_area.sized(half).sized(-half).hulls().merged(), grid, outward=True)
        covered -= pins
        if not covered.is_empty():
            blocked[metal] = covered
    return blocked


def shapes(area, dbu):
    """RECT and POLYGON lines of a region. LEF has no holes, so a polygon with one is split."""
    lines = []
    for polygon in area.merged().each():
        pieces = polygon.decompose_convex(db.Polygon.PO_any) if polygon.holes() else [polygon]
        for piece in pieces:
            if piece.is_box():
                box = piece.bbox()
                lines.append("RECT " + numbers([box.left, box.bottom, box.right, box.top], dbu))
            else:
                points = [value for point in piece.each_point_hull() for value in (point.x, point.y)]
                lines.append("POLYGON " + numbers(points, dbu))
    return sorted(lines, key=lambda line: (line[0] != "R", [float(value) for value in line.split()[1:-1]]))


def numbers(values, dbu):
    return " ".join(f"{value * dbu:.3f}" for value in values) + " ;"


def write(path, name, box, ports, table, blocked, dbu):
    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             "UNITS", "  DATABASE MICRONS 1000 ;", "END UNITS", "",
             f"MACRO {name}",
             "  CLASS BLOCK ;",
             f"  ORIGIN {numbers([-box.left, -box.bottom], dbu)}",
             f"  FOREIGN {name} 0.000 0.000 ;",
             f"  SIZE {box.width() * dbu:.3f} BY {box.height() * dbu:.3f} ;",
             "  SYMMETRY X Y ;"]

    # PINS
    for pin in sorted(ports):
        direction, use = table[pin]
        lines += [f"  PIN {pin}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        for metal, area in ports[pin]:
            lines += ["    PORT", f"      LAYER {metal} ;"]
            lines += [f"        {line}" for line in shapes(area, dbu)]
            lines.append("    END")
        lines.append(f"  END {pin}")

    # OBSTRUCTIONS
    if blocked:
        lines.append("  OBS")
        for metal, area in blocked.items():
            lines.append(f"    LAYER {metal} ;")
            lines += [f"      {line}" for line in shapes(area, dbu)]
        lines.append("  END")

    lines += [f"END {name}", "", "END LIBRARY", ""]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines))


def main():
    parser = argparse.ArgumentParser(description="LEF abstract of a cell in a GDS")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("out")
    parser.add_argument("--pins", default=PINS,
                        help="NAME:DIRECTION[:USE],... for every pin (default: the pins of nonslew)")
    # No wire fits between two spaces in a gap under 0.52 um on Metal1 or 0.62 um above,
    # so filling such gaps makes the OBS smaller without taking a track from the router.
    parser.add_argument("--gap", type=float, default=0.5,
                        help="um; gaps narrower than this inside one layer's metal are obstructed too")
    parser.add_argument("--cover", action="store_true",
                        help="obstruct every metal over the whole outline but the pins, as for an analog block")
    args = parser.parse_args()
    table = pin_table(args.pins)
    layout, cell = load(args.gds, args.cell)
    grid = round(GRID / layout.dbu)
    if abs(grid * layout.dbu - GRID) > 1e-9:
        fail(f"{args.gds} has a database unit of {layout.dbu} um, which does not divide the {GRID} um grid")

    # LABELS AND OUTLINE BEFORE FLATTENING
    # Only the top cell's own labels name pins and its own boundary outlines it, and flattening
    # would bring up those of the subcells.
    boundary = region(layout, cell, BOUNDARY)
    found = labels(layout, cell)
    names = {name for name, _, _ in found}
    unlisted = sorted(names - set(table))
    if unlisted:
        fail(f"{args.cell} labels {', '.join(unlisted)}, which the pin table does not list")
    missing = sorted(set(table) - names)
    if missing:
        fail(f"{args.cell} has no label for {', '.join(missing)}, which the pin table lists")
    cell.flatten(True)

    box = boundary.bbox() if not boundary.is_empty() else cell.bbox()
    box = db.Box(box.left // grid * grid, box.bottom // grid * grid,
                 -(-box.right // grid) * grid, -(-box.top // grid) * grid)

    ports = pins(layout, cell, found, grid)
    blocked = obstructions(layout, cell, ports, grid, args.gap, box if args.cover else None)
    write(args.out, args.cell, box, ports, table, blocked, layout.dbu)


if __name__ == "__main__":
    main()
