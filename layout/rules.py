import argparse
import math
import os
import subprocess
import sys
import tempfile
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METALS = {"metal1": (8, 0), "metal2": (10, 0), "metal3": (30, 0), "metal4": (50, 0),
          "metal5": (67, 0)}
TOPMETAL2 = (134, 0)

KIT_DRC = Path("ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py")
LU_B_REACH = 20.0               # um from any N+ outside a well to a substrate tie
DISK_POINTS = 256               # circumscribed, so a point at exactly the reach still passes

# name: (layers, wider than, run above, space), in um
WIDE_SPACE = {
    "m1": (["metal1"], 0.3, 1.0, 0.22),
    "mx": (["metal2", "metal3", "metal4", "metal5"], 0.39, 1.0, 0.24),
    "10um": (list(METALS), 10.0, 10.0, 0.6),
    "tm2": ([TOPMETAL2], 5.0, 50.0, 5.0),
}


def load(path, name=None):
    """The flattened top cell, or exit with a message."""
    if not Path(path).is_file():
        sys.exit(f"rules: no file {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        sys.exit(f"rules: cannot read {path}: {error}")
    if name is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            sys.exit(f"rules: {path} has {len(tops)} top cells, name one")
        cell = tops[0]
    else:
        cell = layout.cell(name)
        if cell is None:
            sys.exit(f"rules: {path} has no cell {name}")
    cell.flatten(True)
    return layout, cell


def region(layout, cell, layer):
    layer = METALS.get(layer, layer)
    return db.Region(cell.shapes(layout.layer(*layer))).merged()


def disk(radius):
    """A polygon around a circle of this radius in database units."""
    outer = radius / math.cos(math.pi / DISK_POINTS)
    return db.Polygon([db.Point(round(outer * math.cos(2 * math.pi * k / DISK_POINTS)),
                                round(outer * math.sin(2 * math.pi * k / DISK_POINTS)))
                       for k in range(DISK_POINTS)])


def latchup(layout, cell):
    """LU.b violating N+ areas and the largest distance from N+ to a tie, in um."""
    activ, psd, nwell = (region(layout, cell, layer) for layer in (ACTIV, PSD, NWELL))
    nplus = activ - psd - nwell
    ties = (activ & psd) - nwell
    if nplus.is_empty():
        return 0, 0.0
    if ties.is_empty():
        return nplus.count(), math.inf

    def beyond(reach):
        return nplus - ties.minkowski_sum(disk(reach / layout.dbu))

    violations = nplus.interacting(beyond(LU_B_REACH)).count()

    # BISECT THE WORST DISTANCE
    box = (nplus + ties).bbox()
    low, high = 0.0, math.hypot(box.width(), box.height()) * layout.dbu
    while high - low > layout.dbu:
        middle = (low + high) / 2
        if beyond(middle).is_empty():
            high = middle
        else:
            low = middle
    return violations, high


def wide_space(layout, cell, layers, wide, run, space):
    """Separate places where a part wider than wide is closer than space over a run above run."""
    half = round(wide / 2 / layout.dbu)
    markers = db.Region()
    for layer in layers:
        metal = region(layout, cell, layer)
        wide_parts = metal.sized(-half).sized(half)
        # Shielding is off because the wide parts overlap the metal they came from,
        # and with it on a wide part hides its own edges from its wide neighbours.
        pairs = metal.separation_check(wide_parts, round(space / layout.dbu), False,
                                       db.Metrics.Projection, None,
                                       round(run / layout.dbu) + 1, None, False)
        markers += pairs.polygons()
    return markers.merged().count()


def ports(netlist, name):
    """Port names of the subcircuit in a SPICE netlist, continuation lines included."""
    if not Path(netlist).is_file():
        sys.exit(f"rules: no netlist {netlist}")
    lines = Path(netlist).read_text().replace("\n+", " ").splitlines()
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    sys.exit(f"rules: {netlist} has no subcircuit {name}")


def unlabelled(layout, cell, names):
    """Names with no text label in the cell, case aside."""
    texts = {shape.text.string.lower() for layer in layout.layer_indexes()
             for shape in cell.shapes(layer).each() if shape.is_text()}
    return [name for name in names if name.lower() not in texts]


def antenna(path, name):
    """Items that the kit's own antenna runset reports on the cell, which the sign-off's DRC leaves out."""
    if not os.environ.get("PDK_ROOT"):
        sys.exit("rules: PDK_ROOT is not set, so the kit's antenna runset cannot be found")
    script = Path(os.environ["PDK_ROOT"]) / KIT_DRC
    if not script.is_file():
        sys.exit(f"rules: no kit runset {script}")
    if not os.environ.get("SIGNOFF_DIR"):
        with tempfile.TemporaryDirectory(prefix="antenna-") as scratch:
            return antenna_in(script, path, name, Path(scratch))
    return antenna_in(script, path, name, Path(os.environ["SIGNOFF_DIR"]) / "antenna")


def antenna_in(script, path, name, folder):
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*.lyrdb"):
        old.unlink()
    result = subprocess.run([sys.executable, str(script), f"--path={Path(path).resolve()}", f"--topcell={name}",
                             f"--run_dir={folder}", "--antenna_only"], capture_output=True, text=True)
    # the runset exits non-zero when it finds violations, and its report counts them
    output = result.stdout + result.stderr
    if result.returncode != 0 and "Violations were detected" not in output:
        tail = "\n".join(output.splitlines()[-10:])
        sys.exit(f"rules: the kit's antenna runset failed:\n{tail}")
    reports = list(folder.glob("*antenna*.lyrdb"))
    if len(reports) != 1:
        sys.exit(f"rules: the kit's antenna runset left {len(reports)} reports in {folder}")
    try:
        items = ElementTree.parse(reports[0]).getroot().find("items")
    except ElementTree.ParseError as error:
        sys.exit(f"rules: cannot read {reports[0]}: {error}")
    if items is None:
        sys.exit(f"rules: {reports[0]} has no items section")
    return len(items.findall("item"))


def main():
    parser = argparse.ArgumentParser(description="LU.b, wide-line spacing and antennas on a GDS")
    parser.add_argument("gds")
    parser.add_argument("cell", nargs="?")
    parser.add_argument("--netlist", help="SPICE netlist whose ports the GDS must label")
    parser.add_argument("--antenna", action="store_true", help="run the kit's antenna runset as well")
    args = parser.parse_args()
    layout, cell = load(args.gds, args.cell)

    # the GDS must be the layout of the circuit being judged
    if args.netlist:
        missing = unlabelled(layout, cell, ports(args.netlist, cell.name))
        if missing:
            sys.exit(f"rules: {args.gds} labels no {', '.join(missing)} of {cell.name}")

    violations, worst = latchup(layout, cell)
    print(f"lu_b_violations = {violations}")
    print(f"lu_b_worst_um = {worst:.3f}")

    total = 0
    for name, rule in WIDE_SPACE.items():
        count = wide_space(layout, cell, *rule)
        total += count
        print(f"wide_space_{name}_violations = {count}")
    print(f"wide_space_violations = {total}")

    if args.antenna:
        print(f"antenna_violations = {antenna(args.gds, cell.name)}")


if __name__ == "__main__":
    main()
