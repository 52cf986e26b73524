import subprocess
import sys
from pathlib import Path

import gdstk
import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "lef.py"
PINS = "IN:INPUT:ANALOG,VDD:INOUT:POWER"
METAL1 = 8
METAL2 = 10


def box(cell, layer, datatype, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))


def tiny(path, stray_label=False):
    """Metal1 and Metal2 boxes off the origin, IN on Metal1 and VDD on Metal2."""
    cell = gdstk.Cell("tiny")
    box(cell, METAL1, 0, 1, 2, 5, 5)
    box(cell, METAL2, 0, 2, 3, 7, 4)
    box(cell, METAL1, 2, 1, 2, 1.4, 2.4)
    box(cell, METAL2, 2, 6.6, 3, 7, 4)
    cell.add(gdstk.Label("IN", (1.2, 2.2), layer=METAL1, texttype=25))
    cell.add(gdstk.Label("VDD", (6.8, 3.5), layer=METAL2, texttype=25))

    # a subcell's label names no pin
    inner = gdstk.Cell("inner")
    box(inner, METAL2, 0, 0, 0, 0.4, 0.4)
    inner.add(gdstk.Label("PROBE", (0.2, 0.2), layer=METAL2, texttype=25))
    cell.add(gdstk.Reference(inner, (3, 4.4)))

    if stray_label:
        cell.add(gdstk.Label("VDD", (3, 4.5), layer=METAL1, texttype=25))
    library = gdstk.Library()
    library.add(cell, inner)
    library.write_gds(str(path))
    return path


def run(gds, cell, out, pins=PINS, *options):
    return subprocess.run([sys.executable, str(SCRIPT), str(gds), cell, str(out), "--pins", pins, *options],
                          capture_output=True, text=True)


def parse(path):
    """SIZE, ORIGIN, {pin: {"DIRECTION", "USE", layer: region}} and {layer: region} of OBS."""
    size = origin = None
    pins, obstructions = {}, {}
    target = layer = None
    for line in Path(path).read_text().splitlines():
        words = line.replace(";", "").split()
        if not words:
            continue
        if words[0] == "SIZE":
            size = (float(words[1]), float(words[3]))
        elif words[0] == "ORIGIN":
            origin = (float(words[1]), float(words[2]))
        elif words[0] == "PIN":
            target = pins.setdefault(words[1], {})
        elif words[0] in ("DIRECTION", "USE"):
            target[words[0]] = words[1]
        elif words[0] == "OBS":
            target = obstructions
        elif words[0] == "LAYER":
            layer = words[1]
        elif words[0] in ("RECT", "POLYGON"):
            points = [round(float(value) * 1000) for value in words[1:]]
            if words[0] == "RECT":
                shape = db.Polygon(db.Box(*points))
            else:
                shape = db.Polygon([db.Point(x, y) for x, y in zip(points[::2], points[1::2])])
            target.setdefault(layer, db.Region()).insert(shape)
    return size, origin, pins, obstructions


def same(region, box):
    return (region ^ db.Region(box)).is_empty()


# ABSTRACT

def test_abstract(tmp_path):
    gds = tiny(tmp_path / "tiny.gds")
    result = run(gds, "tiny", tmp_path / "tiny.lef")
    assert result.returncode == 0, result.stderr
    size, origin, pins, obstructions = parse(tmp_path / "tiny.lef")

    assert size == (6.0, 3.0)
    assert origin == (-1.0, -2.0)

    assert set(pins) == {"IN", "VDD"}
    assert pins["IN"].keys() == {"DIRECTION", "USE", "Metal1"}
    assert pins["VDD"].keys() == {"DIRECTION", "USE", "Metal2"}
    assert (pins["IN"]["DIRECTION"], pins["IN"]["USE"]) == ("INPUT", "ANALOG")
    assert (pins["VDD"]["DIRECTION"], pins["VDD"]["USE"]) == ("INOUT", "POWER")
    assert same(pins["IN"]["Metal1"], db.Box(1000, 2000, 1400, 2400))
    assert same(pins["VDD"]["Metal2"], db.Box(6600, 3000, 7000, 4000))

    # every piece of metal is covered, and no OBS lies over a pin on its layer
    metal = {"Metal1": db.Region(db.Box(1000, 2000, 5000, 5000)),
             "Metal2": db.Region(db.Box(2000, 3000, 7000, 4000)) + db.Region(db.Box(3000, 4400, 3400, 4800))}
    for layer, area in metal.items():
        pin_area = pins["IN"].get(layer, db.Region()) + pins["VDD"].get(layer, db.Region())
        assert (area - obstructions[layer] - pin_area).is_empty(), layer
        assert (obstructions[layer] & pin_area).is_empty(), layer


def test_covered_abstract(tmp_path):
    gds = tiny(tmp_path / "tiny.gds")
    result = run(gds, "tiny", tmp_path / "tiny.lef", PINS, "--cover")
    assert result.returncode == 0, result.stderr
    _, _, pins, obstructions = parse(tmp_path / "tiny.lef")
    outline = db.Region(db.Box(1000, 2000, 7000, 5000))

    # every metal is obstructed over the outline but a clearance round its own pins
    assert set(obstructions) == {"Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"}
    assert (obstructions["Metal3"] ^ outline).is_empty()
    for pin, layer in (("IN", "Metal1"), ("VDD", "Metal2")):
        assert (obstructions[layer] & pins[pin][layer]).is_empty()
        assert (outline - obstructions[layer] - pins[pin][layer].sized(300)).is_empty()


# ERRORS

def test_label_without_pin_metal(tmp_path):
    gds = tiny(tmp_path / "stray.gds", stray_label=True)
    result = run(gds, "tiny", tmp_path / "stray.lef")
    assert result.returncode != 0
    assert "label VDD on Metal1 at 3.000 4.500 has no Metal1 pin rectangle" in result.stderr
    assert not (tmp_path / "stray.lef").exists()


def test_unlisted_pin(tmp_path):
    gds = tiny(tmp_path / "tiny.gds")
    result = run(gds, "tiny", tmp_path / "tiny.lef", pins="IN:INPUT")
    assert result.returncode != 0
    assert "VDD, which the pin table does not list" in result.stderr


@pytest.mark.parametrize("cell, message", [
    ("absent", "has no cell absent"),
    ("inner_empty", "is empty"),
])
def test_wrong_cell(tmp_path, cell, message):
    path = tmp_path / "tiny.gds"
    library = gdstk.Library()
    library.add(gdstk.Cell("inner_empty"))
    library.write_gds(str(path))
    result = run(path, cell, tmp_path / "tiny.lef")
    assert result.returncode != 0
    assert message in result.stderr


def test_missing_file(tmp_path):
    result = run(tmp_path / "absent.gds", "tiny", tmp_path / "tiny.lef")
    assert result.returncode != 0
    assert "no file" in result.stderr
