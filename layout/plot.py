import argparse
import sys
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402
from matplotlib.patches import Patch  # noqa: E402

WIDTH_INCHES = 8
DPI = 100

# name: (layer, colour, filled), drawn bottom up
LAYERS = [
    ("NWell", (31, 0), "#2e7d32", False),
    ("Activ", (1, 0), "#43a047", True),
    ("GatPoly", (5, 0), "#d32f2f", True),
    ("Metal1", (8, 0), "#1e88e5", True),
    ("Metal2", (10, 0), "#8e24aa", True),
    ("Metal3", (30, 0), "#fb8c00", True),
    ("Metal5", (67, 0), "#90a4ae", True),
    ("MIM", (36, 0), "#6d4c41", True),
    ("TopMetal1", (126, 0), "#fdd835", True),
]


def main():
    parser = argparse.ArgumentParser(description="Plot a GDS top cell.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--title")
    parser.add_argument("--bands", type=int, default=1, help="x ranges of a long cell, stacked")
    args = parser.parse_args()

    if not Path(args.gds).is_file():
        sys.exit(f"plot: no file {args.gds}")
    try:
        library = gdstk.read_gds(args.gds)
    except Exception as error:  # gdstk raises plain errors for a damaged stream
        sys.exit(f"plot: cannot read {args.gds}: {error}")
    tops = library.top_level()
    if len(tops) != 1:
        sys.exit(f"plot: {args.gds} has {len(tops)} top cells")
    top = tops[0]
    box = top.bounding_box()
    if box is None:
        sys.exit(f"plot: {top.name} is empty")

    # merged per layer, so overlapping device shapes do not stack their shading
    pieces = {}
    for polygon in top.get_polygons():
        pieces.setdefault((polygon.layer, polygon.datatype), []).append(polygon)
    shapes = {layer: [merged.points for merged in gdstk.boolean(polygons, [], "or")]
              for layer, polygons in pieces.items()}

    (x0, y0), (x1, y1) = box
    span = (x1 - x0) / args.bands
    margin = 0.03 * max(span, y1 - y0)
    height = WIDTH_INCHES * min(max((y1 - y0) / (x1 - x0), 0.4), 1.6)
    if args.bands > 1:
        # every band as wide as the page, with room for its axis and the legend below
        height = args.bands * (WIDTH_INCHES * (y1 - y0 + 2 * margin) / (span + 2 * margin) + 0.5) + 0.9
    figure, panels = plt.subplots(args.bands, 1, figsize=(WIDTH_INCHES, height), dpi=DPI, squeeze=False)

    for band, axes in enumerate(panels[:, 0]):
        # LAYERS
        legend = []
        for name, layer, colour, filled in LAYERS:
            if layer not in shapes:
                continue
            if filled:
                collection = PolyCollection(shapes[layer], facecolor=colour, edgecolor=colour,
                                            alpha=0.45, linewidth=0.3)
            else:
                collection = PolyCollection(shapes[layer], facecolor="none", edgecolor=colour,
                                            linewidth=1.0, linestyle="--")
            axes.add_collection(collection)
            legend.append(Patch(facecolor=colour if filled else "none", edgecolor=colour,
                                alpha=0.6 if filled else 1.0, label=name))

        # FRAME
        axes.set_xlim(x0 + band * span - margin, x0 + (band + 1) * span + margin)
        axes.set_ylim(y0 - margin, y1 + margin)
        axes.set_aspect("equal")
        axes.set_ylabel("y (um)")
        axes.grid(True, linewidth=0.3, alpha=0.5)
    axes.set_xlabel("x (um)")
    panels[0, 0].set_title(args.title or top.name)
    if args.bands > 1:
        figure.legend(handles=legend, loc="lower center", ncol=len(legend), fontsize=8, frameon=False)
        figure.tight_layout(rect=(0, 0.06, 1, 1))
    else:
        axes.legend(handles=legend, loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=8,
                    frameon=False)
        figure.tight_layout()

    Path(args.png).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.png, dpi=DPI)


if __name__ == "__main__":
    main()
